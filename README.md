# KAZDEL

KAZDEL is a 4-bit programmable delay channel for the transmitter of an ultra-wideband timed-array radio, built on IHP SG13G2 with sg13_lv devices at 1.2 V. A rising trigger edge goes in, is delayed by a static 4-bit code, and leaves as one positive impulse into a 50 ohm antenna feed. A full-scale delay of at least 80 ps at the outer element of a four-element, half-wave-spaced array at 4 GHz steers the beam about 12 degrees off broadside.

The delay element is a switched-capacitor shunt-load line carried from a 0.18 um, 2 V design ("A CMOS 0.18 um 4-bit Programmable Delay Control for UWB Timed Array Beamforming Radar Application", de Oliveira et al., Section II). INV1 pulls the line down through a kit rppd resistor, and 15 identical slices, each a complementary transmission gate and a 121 fF cmim unit, hang on the line. Bit k switches 2^k slices. INV2 turns the falling line edge into the rising edge (dly) that the former makes into the impulse.

The line is not a pure R x C discharge. The gates' NMOS conducts well only once the line is below about 0.45 V, and their PMOS loses its drive as the plate nears its threshold, so the plates lag the line. When dly crosses mid-supply at code 15, the plate of b0's slice is 0.19 V above the line at tt and 0.34 V (0.32 vdd) at ss_cold (``delay_block``, in the whole run named under Results). About two thirds of that gap at ss_cold is the gates' dead band and not their size (design notes, Line stage, plate lag and jitter). The delay therefore follows the transistors and the supply as well as the resistor and the units.

## Signal path

```
trig --50R--> receiver --rx--> delay element --dly--> former --pulse--> driver --> out (50 ohm || 0.3 pF)
              4 inverters      INV1 (106 um pull-up    inverter, RC      4 inverters,
                               over 32 ohm, 176 um     delay, NOR        104 um pull-up
                               pull-down over 63
                               ohm), line, 15 slices,
                               INV2, dly reset
                                     ^ b0..b3 (static, b3 is the MSB)
```

| Block | Ports | File |
|---|---|---|
| kazdel_receiver | in out vdd vss | cells/kazdel_receiver.spice |
| kazdel_delay | in out line b0 b1 b2 b3 vdd vss | cells/kazdel_delay.spice, drawn by layout/kazdel_delay.py |
| kazdel_former | in out vdd vss | cells/kazdel_former.spice |
| kazdel_driver | in out vdd vss | cells/kazdel_driver.spice |
| kazdel_channel | trig out b0 b1 b2 b3 vdd vss | cells/kazdel_channel.spice (wiring and estimated wire loads only) |

A reset NMOS holds dly low while the element's input is low, because INV2's pull-down is a weak stack that keeps its trip point high. Its gate comes from a small inverter on the element's input, which turns it off as the line falls. It is not fully off when INV2 switches (inb at 0.33 V at ss_cold, code 0), and no row moves with it (design notes, Line scaled for its jitter).

## Trigger timing

The code pins must change only while trig is low. At 100 MHz the channel works with trig at least 2 ns high and at least 2 ns low. The ``timing`` bench proves this at every corner on the extracted element: at 20 percent duty (2 ns high, 300 ps edges from 40 ohm) and at 80 percent duty (8 ns high, 150 ps edges from 50 ohm), with codes 15, 15, 0, 15, 0, 15 and each code change 100 ps after a falling edge. The figures are from the whole run named under Results.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Rising edges with exactly one impulse | 16 of 16 | 16 | 16 | 16 | 16 |
| Output outside the impulses (mV) | 50 | 0.02 | 0.01 | 0.01 | 0.06 |
| Delay shift against a long low (LSB) | 0.1 | 0.003 | 0.056 | 0.043 | 0.002 |

The shift is largest after 2 ns low at the slow corners, where the line is still recovering.

## Results

The figures below come from one `signoff run signoff/kazdel.toml` on commit 3692833. The delay element is simulated as extracted from its layout (Magic, capacitance only), and the receiver, former and driver as schematics (kit devices with the kit's junction estimates and cparasitic wire loads). The model row compares the Verilog-A model, fitted at each corner to the extracted element, with that element in the same channel. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The margin is the distance to the nearer limit at the worst corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Worst | Margin |
|---|---|---|---|---|---|---|---|
| Good codes (one impulse, later than the code below) | 16 | 16 | 16 | 16 | 16 | 16 | 0 |
| Full scale, code 15 less code 0 (ps) | 80 to 240 | 141.1 | 185.0 | 192.1 | 105.7 | ff_cold | 25.7 ps |
| Non-positive steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| DNL, endpoint LSB | 0.5 | 0.137 | 0.157 | 0.119 | 0.090 | ss_hot | 0.343 LSB |
| Impulse width at half peak (ps) | 80 to 240 | 135.3 | 184.0 | 189.8 | 103.1 | ff_cold | 23.1 ps |
| Impulse peak (V) | at least 0.4 | 0.775 | 0.535 | 0.575 | 1.009 | ss_hot | 0.135 V |
| Added rms jitter at code 15, estimate from .noise (fs) | 250 | 130.8 | 190.9 | 130.7 | 92.4 | ss_hot | 59.1 fs |
| Average supply power, 100 MHz (mW) | 1.5 | 0.925 | | | | tt | 0.575 mW |
| Model full scale against the extracted element (percent) | 5 | 1.39 | 1.75 | 1.80 | 0.12 | ss_cold | 3.20 |

Over 20 fixed-seed mismatch samples at tt every step was positive and the worst DNL was 0.146 LSB. The stretch rows give jitter 190.9 fs at ss_hot (stretch limit 100 fs, missed) and DNL 0.157 LSB (stretch limit 0.25 LSB, met).

The steps are not equal. Each step is the line's own step at its crossing plus INV2's, and the line's step grows with the code, because a slower line gives the lagging plates more time to discharge into it. The endpoint INL is therefore a bow of 0.305 LSB at tt, 0.415 at ss_hot, 0.309 at ss_cold and 0.174 at ff_cold (``codes`` figure ``inl_lsb``, same run). INL is not a specification row, but in the array it is the steering error.

The project's own rows, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Delay element alone, full scale (ps) | 80 to 240 | 134.2 | 176.3 | 184.2 | 100.0 |
| Driver rout, large-signal (ohm) | 85 | | 50.9 | 43.8 | |
| Receiver edge at INV1, 10 to 90 percent (ps) | 30 at tt, 45 | 25.1 | 36.9 | 33.9 | 17.4 |
| Receiver input charge (fF) | 10 | 8.23 | 7.80 | 7.83 | 8.67 |
| Smallest stage gain at the jitter bias | at least 1 | 1.36 | 1.07 | 1.28 | 1.76 |
| Line stage jitter (fs) | 100 | 62.7 | 95.1 | 69.2 | 39.7 |
| Model's own full scale (ps) | 80 to 240 | 139.17 | 180.97 | 188.09 | 105.89 |

The line was scaled by 2.2 for the line stage's own 100 fs budget, which it now meets at every corner (design notes, Line scaled for its jitter). The delay element is drawn in 354.1 um by 95.4 um, and ``signoff run signoff/kazdel_delay.toml`` passes DRC, LVS and the element's own full-scale row (the table's first row, extracted). Its wiring holds 812 fF in all, 149 fF of it on the line.

The Verilog-A model (`models/kazdel_delay.va`) is fitted by the `model` bench at each corner from the extracted element, and its full scale is held to the element's within 5 percent and to 80 to 240 ps of its own. `make skew` runs four model channels on one trigger and writes their skew and steering angle to `doc/skew.rst`. Three planted faults are caught in the same runs: an even-length former delay fails the impulse width, the gate PMOS held off in every slice (schematic and layout) collapses the model's own full scale to 2.84 to 6.15 ps, and one unit on the wrong bit in the layout fails LVS.

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Each stage is biased at its switching threshold through its block's input, its output noise from 1 MHz to 20 GHz is taken from .noise less the devices upstream of it, and that is divided by the stage's slew in a code-15 transient. The stages are summed in rms.

## Set-up and use

The project needs ngspice, OpenVAF (which compiles the Verilog-A model), KLayout, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command, which runs the benches at every corner and judges each figure against the limits in `signoff/kazdel.limits.toml`. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which is printed by CI.

- `make build` draws the delay element from `layout/kazdel_delay.py` into `build/gds/kazdel_delay.gds` and compiles its Verilog-A model, `models/kazdel_delay.va`, into `build/osdi/kazdel_delay.osdi`. Every row of `signoff/kazdel.toml` simulates the element as extracted from it, and `signoff/kazdel_delay.toml` adds its DRC, LVS and its own full-scale row.
- `make` draws the layout, runs the whole channel at tt and prints the delay at each code.
- `make test` runs what CI runs: the measurement tests (pytest), then `signoff run` on each configuration in `signoff/`.
- `signoff sim signoff/kazdel.toml BENCH --corner tt` runs one bench at one corner while designing.
- `make mismatch` runs the codes bench with 100 fixed-seed mismatch samples at tt and at ss_cold and prints the mean, sigma and worst DNL and steps. It takes about 40 minutes on 8 cores and is not part of CI. The last results are in the design notes.
- `make skew` fits the delay element's model at each corner, runs four model channels on one trigger at codes 0000, 0101, 1010 and 1111 (and the same channels on transistors at tt), and writes their delays, skews and steering angle to `doc/skew.rst`, outside CI.
- `make sensitivity` runs the codes bench at tt over the supply (1.08, 1.2 and 1.32 V at 27 C) and the temperature (-40, 27 and 85 C at 1.2 V), and prints the code-0 and code-15 delays with their slopes in ps per mV and ps per kelvin. It runs six codes simulations and is not part of CI. The last results are in the datasheet.
- `make plots` draws the datasheet's plots into `doc/` from the last whole `signoff run` and the last `make mismatch` in `build/`, and redraws the layout plot. It needs matplotlib and is not part of CI.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| codes | whole channel, one trigger at each of the 16 codes | good_codes, full_scale_ps, nonpositive_steps, dnl_lsb, inl_lsb |
| impulse | whole channel at codes 0 and 15 | width_ps, peak_v |
| power | whole channel at 100 MHz, five periods at code 0, then five at code 15 | power_mw |
| jitter | every leading-edge stage at its threshold (command bench) | jitter_fs and one figure for each stage |
| delay_block | receiver, delay element, former and driver, all codes | full_scale_ps, first_step_ps, dnl_lsb, plate_gap_v |
| receiver_block | receiver into the delay element | edge_ps, delay_ps, cin_ff |
| former_block | the path from trigger to antenna feed at codes 0 and 15 | width_ps, peak_v, stray_v |
| driver_block | receiver, former and driver into the antenna feed | peak_v, width_ps, rout_ohm |
| timing | whole channel at 100 MHz, 20 and 80 percent duty, codes changing between edges | good_edges, stray_mv, shift_lsb |
| model | fits the Verilog-A model to the element at the corner, then the channel at every code with the element and with the model (command bench) | full_scale_ps, transistor_full_scale_ps, full_scale_error_pct, plate_gap_v |

The trigger comes from a 0 V to vdd source with 150 ps edges (10 to 90 percent) through 50 ohm, and the code pins are driven through 1 kohm. The edges are tanh-shaped (``benches/sources.spice``), because ngspice can step onto a pulse source's corner with a step of about 1e-21 s, on which the supply current does not converge at the slow corners. A delay runs from the trigger source's 50 percent point to the impulse's leading edge at half its own peak. The measurements are in the `kazdel` Python package, with known-answer tests in `tests/`.

## Open items

`signoff/pending` lists every row not met yet and every part not built yet, and it is empty. The channel has no logic, because the code pins are static, so no logic fault, reset test or flow applies until the serial code register of the four-channel macro exists. The datasheet (`doc/datasheet.rst`) gives the ports, operating conditions, trigger timing, every row at every corner, the budgets as simulated and the changes from the 0.18 um original. The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, and the review table (`doc/design_review.rst`) names the test or run that covers each review finding.

# KAZDEL

KAZDEL is a 4-bit programmable delay channel for the transmitter of an ultra-wideband timed-array radio, built on IHP SG13G2 with sg13_lv devices at 1.2 V. A rising trigger edge goes in, is delayed by a static 4-bit code, and leaves as one positive impulse into a 50 ohm antenna feed. A full-scale delay of at least 80 ps at the outer element of a four-element, half-wave-spaced array at 4 GHz steers the beam about 12 degrees off broadside.

The delay element is a switched-capacitor shunt-load line carried from a 0.18 um, 2 V design ("A CMOS 0.18 um 4-bit Programmable Delay Control for UWB Timed Array Beamforming Radar Application", de Oliveira et al., Section II). Here INV1 pulls the line down through a kit rppd resistor, so the falling line edge is an R x C discharge whose spread follows the resistor and the cmim units alone, and each unit is switched by a complementary transmission gate.

## Signal path

```
trig --50R--> receiver --rx--> delay element --dly--> former --pulse--> driver --> out (50 ohm || 0.3 pF)
              4 inverters      INV1 + rppd, line,      inverter, RC      4 inverters,
                               15 cmim slices, INV2    delay, NOR        104 um pull-up
                                     ^ b0..b3 (static, b3 is the MSB)
```

| Block | Ports | File |
|---|---|---|
| kazdel_receiver | in out vdd vss | cells/kazdel_receiver.spice |
| kazdel_delay | in out line b0 b1 b2 b3 vdd vss | cells/kazdel_delay.spice |
| kazdel_former | in out vdd vss | cells/kazdel_former.spice |
| kazdel_driver | in out vdd vss | cells/kazdel_driver.spice |
| kazdel_channel | trig out b0 b1 b2 b3 vdd vss | cells/kazdel_channel.spice (wiring and estimated wire loads only) |

The code pins must change only while trig is low. In the timing bench on the schematic, at 100 MHz with trig 2 ns high and 8 ns low or 8 ns high and 2 ns low, every rising edge gives exactly one impulse and the output stays below 50 mV between impulses at every corner, with code changes 100 ps after a falling edge. After 8 ns low a code's delay is within 0.01 LSB of its delay after a long low, but after 2 ns low it comes up to 1.8 LSB early at the slow corners (0.21 LSB at tt), against the 0.1 LSB that the channel must hold.

## Results

All figures below come from the schematic (kit devices with the kit's junction estimates and cparasitic wire loads), from one `signoff run signoff/kazdel.toml` on an earlier commit, before the delay element was drawn. The drawn element's extracted figures at tt are in the design notes, section Layout of the delay element. There is no model yet. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Good codes (one impulse, later than the code below) | 16 | 16 | 16 | 16 | 16 |
| Full scale, code 15 less code 0 | 80 to 240 ps | 142.9 | 186.0 | 194.1 | 106.8 |
| Non-positive steps | 0 | 0 | 0 | 0 | 0 |
| DNL, endpoint LSB | 0.5 LSB | 0.186 | 0.196 | 0.143 | 0.137 |
| Impulse width at half peak | 80 to 240 ps | 142.7 | 190.5 | 199.9 | 109.7 |
| Impulse peak | at least 0.4 V | 0.773 | 0.532 | 0.573 | 1.008 |
| Added rms jitter at code 15 (estimate from .noise) | 250 fs | 165.7 | 244.4 | 171.7 | 111.9 |
| Average supply power, 100 MHz | 1.5 mW | 0.582 | | | |

Over 20 fixed-seed mismatch samples at tt every step was positive and the worst DNL was 0.192 LSB. The stretch rows give jitter 244 fs (stretch limit 100 fs, missed) and DNL 0.196 LSB (stretch limit 0.25 LSB, met). The project's own rows add the delay element's full scale alone (101 to 186 ps), the driver's large-signal rout at the slow corners (44 and 51 ohm), the receiver's edge (25 ps at tt, 37 ps at worst) and input charge (8.7 fF at worst), and the line stage's jitter, which misses its 100 fs budget at 154 fs and is on the pending list. The model's agreement row has no bench yet.

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Each stage is biased at its switching threshold through its block's input, its output noise from 1 MHz to 20 GHz is taken from .noise less the devices upstream of it, and that is divided by the stage's slew in a code-15 transient. The stages are summed in rms.

## Set-up and use

The project needs ngspice, KLayout, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command, which runs the benches at every corner and judges each figure against the limits in `signoff/kazdel.limits.toml`. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which is printed by CI.

- `make build` draws the delay element from `layout/kazdel_delay.py` into `build/gds/kazdel_delay.gds`. Every row of `signoff/kazdel.toml` simulates the element as extracted from it, and `signoff/kazdel_delay.toml` adds its DRC, LVS and its own full-scale row.
- `make` draws the layout, runs the whole channel at tt and prints the delay at each code.
- `make test` runs what CI runs: the measurement tests (pytest), then `signoff run` on each configuration in `signoff/`.
- `signoff sim signoff/kazdel.toml BENCH --corner tt` runs one bench at one corner while designing.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| codes | whole channel, one trigger at each of the 16 codes | good_codes, full_scale_ps, nonpositive_steps, dnl_lsb |
| impulse | whole channel at codes 0 and 15 | width_ps, peak_v |
| power | whole channel at 100 MHz, five periods at code 0, then five at code 15 | power_mw |
| jitter | every leading-edge stage at its threshold (command bench) | jitter_fs and one figure for each stage |
| delay_block | receiver, delay element, former and driver, all codes | full_scale_ps, first_step_ps, dnl_lsb |
| receiver_block | receiver into the delay element | edge_ps, delay_ps, cin_ff |
| former_block | the path from trigger to antenna feed at codes 0 and 15 | width_ps, peak_v, stray_v |
| driver_block | receiver, former and driver into the antenna feed | peak_v, width_ps, rout_ohm |

The trigger comes from a 0 V to vdd source with 150 ps edges (10 to 90 percent) through 50 ohm, and the code pins are driven through 1 kohm. A delay runs from the trigger source's 50 percent point to the impulse's leading edge at half its own peak. The measurements are in the `kazdel` Python package, with known-answer tests in `tests/`.

## Open items

`signoff/pending` lists every row not met yet and every part not built yet: the Verilog-A model with its bench and skew table, two of the four planted faults, and the datasheet. The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, and the review table (`doc/design_review.rst`) names the test or run that covers each review finding.

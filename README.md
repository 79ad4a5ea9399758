# KAZDEL

KAZDEL is a 4-bit programmable delay channel for the transmitter of an ultra-wideband timed-array radio, built on IHP SG13G2 with sg13_lv devices at 1.2 V. A rising trigger edge goes in, is delayed by a static 4-bit code, and leaves as one positive impulse into a 50 ohm antenna feed. Four channels at codes 0, 5, 10 and 15 on a half-wave-spaced array at 4 GHz steer the beam 22.2 degrees off broadside at tt on transistors, about 4.3 degrees for each LSB of code step from one element to the next (`make skew`, see Steering).

The delay element is a switched-capacitor shunt-load line carried from a 0.18 um, 2 V design ("A CMOS 0.18 um 4-bit Programmable Delay Control for UWB Timed Array Beamforming Radar Application", de Oliveira et al., Section II). INV1 pulls the line down through a kit rppd resistor, and 15 identical slices, each a complementary transmission gate and a 121 fF cmim unit, hang on the line. Bit k switches 2^k slices. INV2 turns the falling line edge into the rising edge (dly) that the former makes into the impulse.

The line is not a pure R x C discharge. The gates' NMOS conducts well only once the line is below about 0.45 V, and their PMOS loses its drive as the plate nears its threshold, so the plates lag the line. When dly crosses mid-supply at code 15, the plate of b0's slice still stands above the line, by about a third of vdd at ss_cold (``delay_block`` figure ``plate_gap_v`` in the datasheet's element table). About two thirds of that gap at ss_cold is the gates' dead band and not their size (design notes, Line stage, plate lag and jitter). The delay therefore follows the transistors and the supply as well as the resistor and the units.

## Signal path

```
trig --50R--> receiver --rx--> delay element --dly--> former --pulse--> driver --> out (50 ohm || 0.3 pF)
              4 inverters      INV1 (106 um pull-up    inverter, RC      4 inverters,
                               over 16 ohm, 176 um     delay, NOR,       104 um pull-up
                               pull-down over 63       d2 reset
                               ohm), line, 15 slices,
                               INV2, dly reset
                                     ^ b0..b3 (static, b3 is the MSB)
                                     | code[4k+3:4k] for channel k
sclk, sdi, load, rst_n --> kazdel_ctrl (serial code register, one for four channels) --> sdo
                           ^ trig through a fifth receiver, falling edge
```

| Block | Ports | File |
|---|---|---|
| kazdel_receiver | in out vdd vss | cells/kazdel_receiver.spice |
| kazdel_delay | in out line b0 b1 b2 b3 vdd vss | cells/kazdel_delay.spice, drawn by layout/kazdel_delay.py |
| kazdel_former | in out vdd vss | cells/kazdel_former.spice |
| kazdel_driver | in out vdd vss | cells/kazdel_driver.spice |
| kazdel_channel | trig out b0 b1 b2 b3 vdd vss | cells/kazdel_channel.spice (wiring and estimated wire loads only) |
| kazdel_ctrl | rst_n sclk sdi load sdo trig code[15:0] trim[23:0] | rtl/kazdel_ctrl.sv, placed and routed by `make ctrl` |

A reset NMOS holds dly low while the element's input is low, because INV2's pull-down is a weak stack that keeps its trip point high. Its gate comes from a small inverter on the element's input, which turns it off as the line falls. It is not fully off when INV2 switches (inb at 0.33 V at ss_cold, code 0), and no row moves with it (design notes, Line scaled for its jitter).

## Trigger timing

The code pins must change only while trig is low, at least 0.75 ns after its falling edge (hold) and at least 1 ns before its next rising edge (setup), both taken between the 50 percent points of the trigger source and of the code source, which drives each pin through 1 kohm with 100 ps edges. At 100 MHz the channel works with trig at least 2 ns high and at least 2 ns low. The ``timing`` bench proves this at every corner on the extracted element in three runs of codes 15, 15, 0, 15, 0, 15:

- 20 percent duty (2 ns high, 300 ps edges from 40 ohm), each code change 0.6 ns after a falling edge;
- 84 percent duty (8.4 ns high and 1.6 ns low, 150 ps edges from 50 ohm), so the low time carries 20 percent of margin, each code change 0.6 ns after a falling edge;
- 20 percent duty again, each code change 0.8 ns before the next rising edge, 20 percent under the stated setup.

The hold is proven at 0.6 ns, 20 percent under the stated 0.75 ns. It is set at the slow corners by the slices that a code change turns off: changed only 0.15 ns after the falling edge, their plates are still low and their keepers recharge them slowly, and the next edge at code 0 comes 0.19 LSB late at ss_hot (`timing` at ss_hot on commit 926ddc1, extracted element). At the fast corners 0.15 ns is enough (`make crossings` at ff_wcs_cold on the same commit, 0.052 LSB). The setup is set by the 1 kohm pin drive and the bit inverters' input, which must be settled before INV1 pulls the line down. A change from 0 to 15 only 0.1 ns before the rising edge gives a code-15 delay about 1.7 LSB early at ss_cold (design review, P1). In the four-channel macro the register moves the codes on the falling trigger edge, and they reach its pins 0.53 ns (fast corner) to 1.02 ns (slow corner) after it (`signoff run signoff/kazdel_ctrl.toml` on commit 926ddc1), so the macro needs trig low for at least 2.2 ns.

The minimum low time is set by the delay element. At code 15 and the slow corners the line must be back within a few millivolts of vdd, through INV1's pull-up and its 16 ohm rppd, before the next rising edge. The former resets d2 directly from dly and is ready about 1.5 ns after the falling trigger edge at ss_cold.

<!-- begin timing -->
<!-- generated by doc/datasheet_tables.py (make tables) from the whole runs on commit 4f43a71; regenerate, never edit -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Worst | At | Margin |
|---|---|---|---|---|---|---|---|---|
| Rising trigger edges with exactly one impulse, 100 MHz with 2 ns high and with 1.6 ns low (20 percent under the stated 2 ns low), each code change 0.6 ns after a falling edge (20 percent under the stated 0.75 ns hold), and with 2 ns high and each code change 0.8 ns before a rising edge (20 percent under the stated 1 ns setup), eight edges each (`timing_edges`) | at least 24 edges | 24 | 24 | 24 | 24 | 24 | tt | 0 edges (0 percent) |
| Highest output outside the impulses over the three trigger runs (2 ns high, 1.6 ns low, 0.8 ns code setup), code changes included (`timing_stray`) | at most 50 mV | 0.02 | 0.01 | 0.01 | 0.05 | 0.05 | ff_cold | 49.95 mV (100 percent) |
| Largest delay change at 100 MHz with 2 ns high, 1.6 ns low, 0.6 ns code hold or 0.8 ns code setup against the same code after a long low, endpoint LSB of the long-low delays (`timing_history`) | at most 0.1 LSB | 0.0202 | 0.0966 | 0.0809 | 0.0407 | 0.0966 | ss_hot | 0.0034 LSB (3 percent) |
<!-- end timing -->

The history row compares each edge's delay with the same code's delay after a long low, in endpoint LSB. The lowest output outside the impulses is printed beside the stray as ``low_mv``. It is the dip of about -30 mV that comes about 30 ps before each impulse, through the driver's gate-drain capacitance.

## Results

<!-- begin run -->
<!-- generated by doc/datasheet_tables.py (make tables) from the whole runs on commit 4f43a71; regenerate, never edit -->
The tables in this section come from the whole `signoff run signoff/kazdel.toml` (verdict PASS) and `signoff run signoff/kazdel_delay.toml` (verdict PASS) on commit 4f43a71.
<!-- end run -->
The delay element is simulated as extracted from its layout (Magic, capacitance only), and the receiver, former and driver as schematics (kit devices with the kit's junction estimates and cparasitic wire loads). The model row compares the Verilog-A model, built at each corner from the extracted element's devices, with that element in the same channel. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, wcs passives), ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The margin is the distance to the nearer limit at the worst corner, and in parentheses as a share of that limit. The mismatch rows give the range over 20 fixed-seed samples at tt.

<!-- begin results -->
<!-- generated by doc/datasheet_tables.py (make tables) from the whole runs on commit 4f43a71; regenerate, never edit -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Worst | At | Margin |
|---|---|---|---|---|---|---|---|---|
| Codes whose trigger edge gives exactly one impulse, later than the code below (`function_tt`) | at least 16 codes | 16 | - | - | - | 16 | tt | 0 codes (0 percent) |
| Codes whose trigger edge gives exactly one impulse, later than the code below (`function`) | at least 16 codes | 16 | 16 | 16 | 16 | 16 | tt | 0 codes (0 percent) |
| Delay at code 15 less delay at code 0, trigger to impulse (`full_scale`) | 80 to 240 ps | 141.7 | 185.4 | 192.2 | 106.3 | 106.3 | ff_cold | 26.3 ps (33 percent) |
| Code steps that are zero or negative (`steps_positive`) | at most 0 steps | 0 | 0 | 0 | 0 | 0 | tt | 0 steps |
| Worst untrimmed DNL magnitude, endpoint LSB (`dnl`) | at most 0.5 LSB | 0.1324 | 0.1441 | 0.1163 | 0.0925 | 0.1441 | ss_hot | 0.3559 LSB (71 percent) |
| Code steps that are zero or negative, mismatch at typical (`steps_positive_mismatch`) | at most 0 steps | 0 to 0 (20 samples) | - | - | - | 0 | tt sample 1 | 0 steps |
| Worst untrimmed DNL magnitude, mismatch at typical (`dnl_mismatch`) | at most 0.5 LSB | 0.1257 to 0.141 (20 samples) | - | - | - | 0.141 | tt sample 10 | 0.359 LSB (72 percent) |
| Impulse width at half its peak, into 50 ohm in parallel with 0.3 pF (`impulse_width`) | 80 to 240 ps | 137.1 | 186.5 | 192.2 | 104.3 | 104.3 | ff_cold | 24.26 ps (30 percent) |
| Impulse peak into 50 ohm in parallel with 0.3 pF (`impulse_amplitude`) | at least 0.4 V | 0.7753 | 0.5346 | 0.5749 | 1.01 | 0.5346 | ss_hot | 0.1346 V (34 percent) |
| Added rms jitter at code 15, estimated from .noise of each stage at its threshold, 1 MHz to 20 GHz (`jitter`) | at most 250 fs | 134.6 | 196.1 | 134.3 | 94.96 | 196.1 | ss_hot | 53.9 fs (22 percent) |
| Average supply power at a 100 MHz trigger rate (`power`) | at most 1.5 mW | 0.9577 | - | - | - | 0.9577 | tt | 0.5423 mW (36 percent) |
| Verilog-A model full-scale delay against the transistors, magnitude of the difference (`model_full_scale`) | at most 5 % | 1.21 | 1.86 | 1.86 | 1.07 | 1.86 | ss_hot | 3.14 % (63 percent) |
| Added rms jitter at code 15, estimated from .noise of each stage at its threshold, 1 MHz to 20 GHz (`jitter_stretch`) | at most 100 fs, stretch | 134.6 | 196.1 | 134.3 | 94.96 | 196.1 | ss_hot | missed by 96.1 fs |
| Worst untrimmed DNL magnitude, endpoint LSB (`dnl_stretch`) | at most 0.25 LSB, stretch | 0.1324 | 0.1441 | 0.1163 | 0.0925 | 0.1441 | ss_hot | 0.1059 LSB (42 percent) |
<!-- end results -->

The steps are not equal. Each step is the line's own step at its crossing plus INV2's, and the line's step grows with the code, because a slower line gives the lagging plates more time to discharge into it. The endpoint INL is therefore a bow (``codes`` figure ``inl_lsb``, in the datasheet's codes table). INL is not a specification row, but in the array it is the steering error.

The project's own rows, from the same run:

<!-- begin project -->
<!-- generated by doc/datasheet_tables.py (make tables) from the whole runs on commit 4f43a71; regenerate, never edit -->
| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Worst | At | Margin |
|---|---|---|---|---|---|---|---|---|
| Delay element alone, driven by the receiver and loaded by the former, code 15 less code 0 (`delay_block_full_scale`) | 80 to 240 ps | 134.6 | 176.5 | 184.1 | 100.5 | 100.5 | ff_cold | 20.53 ps (26 percent) |
| Large-signal output resistance, (vdd - v_peak) / i_peak into 50 ohm at the impulse peak (`driver_rout`) | at most 85 ohm | - | 50.93 | 43.82 | - | 50.93 | ss_hot | 34.07 ohm (40 percent) |
| Smallest small-signal gain magnitude of any leading-edge stage at its jitter bias, so every stage sits in its transition region (`jitter_stages_at_threshold`) | at least 1 V/V | 1.36 | 1.07 | 1.28 | 1.76 | 1.07 | ss_hot | 0.07 V/V (7 percent) |
| Receiver output edge at INV1, 10 to 90 percent, rising (`receiver_edge_tt`) | at most 30 ps | 25.25 | - | - | - | 25.25 | tt | 4.752 ps (16 percent) |
| Receiver output edge at INV1, 10 to 90 percent, rising (`receiver_edge`) | at most 45 ps | 25.25 | 37.17 | 34.21 | 17.49 | 37.17 | ss_hot | 7.831 ps (17 percent) |
| Receiver input charge over the rising trigger edge, as a capacitance (`receiver_input`) | at most 10 fF | 8.225 | 7.802 | 7.833 | 8.674 | 8.674 | ff_cold | 1.326 fF (13 percent) |
| Line stage alone (INV1, its resistor and the bank) biased at its threshold, rms jitter at code 15 (`jitter_line_stage`) | at most 100 fs | 66.93 | 100 | 72.86 | 43.13 | 100 | ss_hot | 0 fs (0 percent) |
| The model's own full scale, built from the extracted element, one trigger edge from rest (`model_full_scale_range`) | 80 to 240 ps | 140.0 | 181.9 | 188.6 | 105.2 | 105.2 | ff_cold | 25.23 ps (32 percent) |
| Failed checks of the serial code register's bench around a model of the four channels, both trigger runs (2 ns and 8 ns high at 100 MHz) (`logic_bench_failures`) | at most 0 failures | 0 | 0 | 0 | 0 | 0 | tt | 0 failures |
| Checks made by the same bench over both runs, so that a shortened sequence fails (`logic_bench_checks`) | at least 34000 checks | 35663 | 35663 | 35663 | 35663 | 35663 | tt | 1663 checks (5 percent) |
| Output bits of the serial code register found x or z during or after reset, with every other input x and both clocks still (`logic_reset_unknown`) | at most 0 bits | 0 | 0 | 0 | 0 | 0 | tt | 0 bits |
| Reset checks of the same test that did not find codes 0, trims at mid-scale and sdo low (`logic_reset_failures`) | at most 0 failures | 0 | 0 | 0 | 0 | 0 | tt | 0 failures |
| Model built at tt, 1.2 V, 27 C, run at 1.08 V beside the extracted element, full-scale difference (`model_full_scale_low_supply`) | at most 5 % | 1.52 | - | - | - | 1.52 | tt | 3.48 % (70 percent) |
| Model built at tt, 1.2 V, 27 C, run at 1.32 V beside the extracted element, full-scale difference (`model_full_scale_high_supply`) | at most 5 % | 1.05 | - | - | - | 1.05 | tt | 3.95 % (79 percent) |
<!-- end project -->

The delay element is drawn in 106.1 um by 99.2 um (10,528 um^2 with its guard ring, printed by `make build`). Every path that carries INV1's, the slices' or the pull-up's current has via and contact arrays. INV2's NMOS stack and the reset inverter keep single cuts, which are nothing against their own resistance. vdd and vss are Metal5 rails with their pins at INV1's end, and the 4 x 4 array of units sits inside a ring of 20 dummy units. Its wiring resistance is checked by `make rc`: on an RC extraction the element's full scale is 138.5 ps at tt and 190.2 ps at ss_cold, 3.0 and 3.4 percent above the capacitance-only 134.5 and 183.9 ps, and 195.0 ps (6.0 percent above) at ss_cold on the kit's high-resistance style (commit a6fbb63, design notes). The element carries the kit's nofill layers over the array, INV1, the slices and the line: Activ with holes over the poly, GatPoly and every metal. signoff's DRC and LVS judge it with them. The kit's Magic technology reads a metal nofill layer as obstruction tiles that shield every capacitance across them, so every row simulates the netlist that `make element` has `signoff extract` take from the same element without its metal nofill (design notes, Fill exclusion in the signed element). The design notes give its wiring capacitance.

The Verilog-A model (`models/kazdel_delay.va`) is built by the `model` bench at each corner from DC tables of the extracted element's devices and small-signal charge at fixed bias, with each bit's plates as a node behind the gate's DC conductance. No parameter comes from a transient delay. Its full scale is held to the element's within 5 percent at every corner and to 80 to 240 ps of its own, and the `model_conditions` bench holds the model built at tt, 1.2 V and 27 C within 5 percent of the element at 1.08 V and at 1.32 V. The datasheet says what each parameter comes from and what the model does not predict. Four planted faults are caught in the same runs: an even-length former delay fails the impulse width, the gate PMOS held off in every slice (schematic and layout) collapses the model's own full scale, one unit on the wrong bit in the layout fails LVS, and a flag synchroniser with one flop left out fails the register's bench.

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Each stage is biased through its block's input so that its output sits at the next stage's switching threshold, where the next stage's output equals its input (the driver's last two stages so that the output is at half the impulse peak), and its slew is taken at that level. The estimate depends on this choice of bias point. The stage's output noise from 1 MHz to 20 GHz is taken from .noise less the devices upstream of it, and that is divided by its slew at that level in a code-15 transient. The stages are summed in rms.

The channel has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

## Steering

`make skew` runs four model channels on one trigger at codes 0000, 0101, 1010 and 1111 and writes the steering angle to `doc/skew.rst`. Its last run was on commit cd66598, with the model built from the element's devices.

| Corner | View | Angle (deg) | Per LSB of element step (deg) |
|---|---|---|---|
| tt | transistors (extracted element) | 22.21 | 4.34 |
| tt | model | 21.91 | 4.28 |
| ss_hot | model | 29.01 | 5.57 |
| ss_cold | model | 30.15 | 5.77 |
| ff_cold | model | 16.29 | 3.22 |

The angle for one code spreads 1.8 to 1 over the corners, because the full scale does. This is a gain error of the whole array. A skew calibration, which removes each channel's offset, does not remove it; it would need a time reference.

## Serial code register

The four-channel macro sets its channels' codes through a serial code register, `kazdel_ctrl`. The host shifts a 25-bit word in on sdi, most significant bit first, and pulses load. The word goes to a holding register in the sclk domain, and a flag crosses to the trigger domain through two flops on the falling trigger edge. The next falling edge copies all 16 code bits at once, so the codes change only while trig is low. The channels therefore take a new word on the third falling trigger edge after the load, and a load made while the trigger is idle leaves the first three impulses of the next burst on the old codes. A load is refused while the last one is still on its way, and sdo shows that busy state while load is high. The trims have their own register, which only rst_n writes (mid-scale, 32) until the start-up calibration is built, and mode 1 reads them back on sdo.

| Bits of the word | Field |
|---|---|
| 24 | mode: 0 loads the codes, 1 reads the trims back |
| 23 to 16 | unused |
| 15 to 0 | codes of channels 3, 2, 1 and 0, four bits each, most significant bit first |

The register's bench runs the RTL in Icarus with a behavioural model of the four channels, at 100 MHz with 2 ns and with 8 ns high, and checks every channel's impulse at every rising trigger edge against its own reference (`logic_bench`, 0 failures in 35,663 checks). The reset test holds every other input at x with both clocks still and finds no unknown output bit (`logic_reset`). A flag synchroniser with one flop left out is planted as a fault and fails the bench in the whole run of `signoff/kazdel.toml`. The datasheet gives the ports, the word, the pin timing and the figures.

## Set-up and use

The project needs ngspice, OpenVAF (which compiles the Verilog-A model), KLayout, Magic and netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command, which runs the benches at every corner and judges each figure against the limits in `signoff/kazdel.limits.toml`. The last line of a `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, which is printed by CI.

- `make build` runs `make element` and then `make ctrl`. `make element` runs `make layout`, which draws the delay element from `layout/kazdel_delay.py` into `build/gds/kazdel_delay.gds` and the same element without its metal nofill into `build/extraction/kazdel_delay.gds`. It then has `signoff extract layout/extraction.toml` write the second one's netlist, `build/extraction/kazdel_delay.spice`, and compiles the Verilog-A model, `models/kazdel_delay.va`, into `build/osdi/kazdel_delay.osdi`. Every row of `signoff/kazdel.toml` simulates that netlist, and `signoff/kazdel_delay.toml` adds DRC and LVS of the drawn element and its own full-scale row.
- `make ctrl` (part of `make build`) runs the serial code register, `rtl/kazdel_ctrl.sv`, through the stock OpenROAD flow (`flow/config.mk`, `flow/kazdel_ctrl.sdc`) to a routed database and GDS under `build/ctrl/`, and `signoff/kazdel_ctrl.toml` signs it off as a block.
- `make` draws the layout, runs the whole channel at tt and prints the delay at each code.
- `make test` runs what CI runs: the measurement tests (pytest), then `signoff run` on each configuration in `signoff/`. On a clean clone of commit 4f43a71 with 8 cores, `.ci/run` took 1,685 s, under the 30 minute budget:

  | Step | Time (s) |
  |---|---|
  | Tools, layout and model | 10 |
  | Register flow (`make ctrl`) | 58 |
  | Tests (pytest, with the logic benches in Icarus and the Verilator lint) | 40 |
  | `signoff/kazdel.toml`: rows at four corners, logic benches included | 1,146 |
  | `signoff/kazdel.toml`: three planted faults | 319 |
  | `signoff/kazdel_ctrl.toml` | 28 |
  | `signoff/kazdel_delay.toml` | 84 |

  The two layout and circuit faults rebuild with `make element`, the layout and the model without the register's flow.
- `signoff sim signoff/kazdel.toml BENCH --corner tt` runs one bench at one corner while designing.
- `make mismatch` runs the codes bench with 100 fixed-seed mismatch samples at tt and at ss_cold and prints the mean, sigma and worst DNL and steps. It took about 2 hours with 3 jobs beside other runs and is not part of CI. Its last run, on commit 926ddc1 with the element extracted without nofill, gave a worst DNL of 0.144 LSB at tt and 0.148 LSB at ss_cold over 100 samples each, with every step positive (datasheet, Mismatch).
- `make rc` extracts the delay element with resistance as well (a copy of `signoff/kazdel_delay.toml` under build/ with parasitics "rc") and runs `delay_block` at tt and ss_cold beside the capacitance-only element, printing full scale, code-0 delay and DNL. The RC full scale must stay within 5 percent of the capacitance-only one. It took about 11 minutes beside a CI run on 8 cores and is not part of CI.
- `make crossings` runs codes, impulse, timing and jitter once at each crossing of the specification's ranges (`benches/crossings.toml`) on a scratch copy of the configuration, and prints every row value. It is not part of CI.
- `make tables COMMIT=<commit>` writes the datasheet's result tables (`doc/datasheet_results.rst`) and the marked tables of this README from the last whole runs in build/, after checking the runs' inputs against the commit.
- `make skew` builds the delay element's model at each corner, runs four model channels on one trigger at codes 0000, 0101, 1010 and 1111 (and the same channels on transistors at tt), and writes their delays, skews and steering angle to `doc/skew.rst`, outside CI.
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
| timing | whole channel at 100 MHz, 20 and 84 percent duty, codes changing between edges | good_edges, stray_mv, low_mv, shift_lsb |
| model | builds the Verilog-A model from the element at the corner, then runs the channel at every code with the element and with the model, one trigger edge from rest (command bench) | full_scale_ps, transistor_full_scale_ps, full_scale_error_pct, transistor_dnl_lsb, model_dnl_lsb, code_error_ps, plate_gap_v, model_plate_gap_v |
| model_conditions | builds the model at tt, then runs codes 0 and 15 with the element and the model at 1.08 V, 1.32 V, -40 C and 85 C (command bench, tt only) | full_scale_error_1v08_pct, full_scale_error_1v32_pct, the errors at -40 and 85 C, both supply slopes |
| logic_bench | the serial code register's RTL with four model channels in Icarus, both trigger runs (command bench, no corner) | failures, checks |
| logic_reset | the register's RTL from unknown inputs through reset in Icarus (command bench, no corner) | unknown_outputs, failures, checks |

The trigger comes from a 0 V to vdd source with 150 ps edges (10 to 90 percent) through 50 ohm, and the code pins are driven through 1 kohm. The edges are tanh-shaped (``benches/sources.spice``), because ngspice can step onto a pulse source's corner with a step of about 1e-21 s, on which the supply current does not converge at the slow corners. A delay runs from the trigger source's 50 percent point to the impulse's leading edge at half its own peak. The measurements are in the `kazdel` Python package, with known-answer tests in `tests/`.

## Open items

`signoff/pending` lists every row not met yet and every part not built yet. On the kit's high-resistance extraction style the element's full scale is 6.0 percent over the capacitance-only figure at ss_cold, against a 5 percent target (`make rc` on commit a6fbb63). The model's DNL stands 0.062 LSB from the element's at ss_cold, against a 0.05 LSB target that is printed and not a row (model bench of the whole run named under Results). The serial code register has its bench, its reset test, its flow and a planted fault. The four-channel macro that uses it and the start-up skew calibration are pending, so the register's trims stay at mid-scale. The datasheet (`doc/datasheet.rst`) gives the ports, operating conditions, trigger timing, every row at every corner, the budgets as simulated and the changes from the 0.18 um original. The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, and the review table (`doc/design_review.rst`) names the test or run that covers each review finding.

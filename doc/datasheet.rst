KAZDEL delay channel
====================

KAZDEL is one channel of the transmitter of an ultra-wideband timed-array radio, built on IHP SG13G2 with sg13_lv devices and one 1.2 V supply. A rising edge on trig is delayed by a static 4-bit code and leaves as a single positive impulse into a 50 ohm antenna feed with 0.3 pF in parallel. Four channels at codes 0, 5, 10 and 15 on a half-wave-spaced array at 4 GHz steer the beam 22.2 degrees off broadside at tt on transistors (see Steering).

The channel is four blocks in series. The receiver is four tapered inverters. In the delay element, INV1 pulls a line down through a kit rppd resistor, and 15 identical slices hang on the line, each a complementary transmission gate and a 121 fF cap_cmim unit. Bit k switches 2^k slices, so every code is a sum of units. INV2 turns the falling line edge into a rising edge (dly). The former makes the impulse from dly with an inverter, a three-inverter delay with one RC stage and a NOR, and the driver is four inverters into the antenna feed. Only the rising trigger edge makes an impulse. The falling edge resets the channel.

The line is not a pure R x C discharge. The plates lag the line through their gates, and INV2's crossing depends on its transistors, so the delay follows the supply and the transistors as well as the resistor and the units.

Only the delay element is drawn (106.1 um by 99.2 um, 10,528 um^2 with its guard ring). The receiver, former and driver exist as schematics, and the channel carries estimated wire loads between the blocks: 5 fF on rx, 3 fF on dly, 5 fF on pulse and 20 fF on out. A layout of the whole channel must keep within these loads, or the channel must be run again on it.

Ports
-----

The channel is the subcircuit ``kazdel_channel`` in ``cells/kazdel_channel.spice``, with its ports in this order.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Function
   * - trig
     - input
     - Trigger. The rising edge starts the delay. The input charge over a rising edge is at most 10 fF (row ``receiver_input``).
   * - out
     - output
     - Positive impulse into 50 ohm in parallel with 0.3 pF. The output rests low.
   * - b0, b1, b2, b3
     - input
     - Delay code, static CMOS levels, b3 the most significant bit. Code 0 gives the shortest delay.
   * - vdd
     - supply
     - 1.08 to 1.32 V.
   * - vss
     - ground
     -

The delay element alone (``kazdel_delay``) has one more port, line, which is a probe for the model bench and is left open in the channel.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -40 to 85 C
   * - Trigger rate
     - up to 100 MHz
   * - Trigger high time and low time
     - at least 2 ns each, so any duty from 20 to 80 percent at 100 MHz
   * - Trigger source
     - 50 ohm with 150 ps edges (10 to 90 percent), also verified from 40 ohm with 300 ps edges
   * - Code pins
     - changed only while trig is low, at least 0.75 ns after its falling edge and 1 ns before its rising edge (see Trigger timing), driven through 1 kohm in every bench
   * - Load
     - 50 ohm in parallel with 0.3 pF

The specification rows are held at these four corners. Slow transistors are paired with slow passives (wcs) and fast with fast (bcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - ff_cold
     - ff
     - bcs
     - 1.32 V
     - -40 C

The other combinations that the ranges allow (slow and cold with fast passives, fast and hot at 1.08 V, passives against transistors) were run once outside CI with ``make crossings`` on commit 926ddc1 (timing again on ce8acfe, with the 0.6 ns hold), and every row is met there but the stretch jitter row (design notes, Crossings).

A delay runs from the trigger source's 50 percent point to the impulse's leading edge at half its own peak. The full scale is the code-15 delay less the code-0 delay, and the LSB is the endpoint LSB, a fifteenth of the full scale.

Trigger timing
--------------

The code pins must change only while trig is low. At 100 MHz, trig must stay high for at least 2 ns and low for at least 2 ns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Proven at
   * - trig high time
     - 2 ns
     - 2 ns
   * - trig low time
     - 2 ns
     - 1.6 ns
   * - Code setup before the rising trig edge
     - 1 ns
     - 0.8 ns
   * - Code hold after the falling trig edge
     - 0.75 ns
     - 0.6 ns

Setup and hold are taken between the 50 percent points of the trigger source and of the code source, which drives each code pin through 1 kohm with 100 ps edges (10 to 90 percent). A stronger drive shortens the setup, because the setup is the time the pin and the bit inverters behind it need to settle before INV1 pulls the line down.

The ``timing`` bench proves these at every corner with the delay element extracted. It runs the channel at 100 MHz three times with codes 15, 15, 0, 15, 0, 15. The first run is at 20 percent duty (2 ns high, 300 ps edges from 40 ohm) and the second at 84 percent duty (8.4 ns high and 1.6 ns low, 150 ps edges from 50 ohm), both with each code change 0.6 ns after a falling trigger edge. The third repeats the first with each code change 0.8 ns before the next rising edge, so that a 0 to 15 and a 15 to 0 change both meet the rising edge at 80 percent of the stated setup.

Three rows of the results hold it: every rising edge gives exactly one impulse (``timing_edges``), the output stays below 50 mV outside the impulses (``timing_stray``), and the delay of a code at 100 MHz is within 0.1 LSB of its delay after a long low (``timing_history``). The minimum low time is set by the delay element. At code 15 and the slow corners the line must be back within a few millivolts of vdd, through INV1's pull-up and its 16 ohm rppd, before the next rising edge. The former resets d2 directly from dly and is ready about 1.5 ns after the falling trigger edge at ss_cold. The lowest output outside the impulses is printed as ``low_mv``, a dip of about -30 mV just before each impulse.

Results
-------

.. include:: datasheet_results.rst
   :start-after: .. begin run
   :end-before: .. end run

.. include:: datasheet_results.rst
   :start-after: .. begin specification
   :end-before: .. end specification

Notes on the table:

- Worst is the value nearest a limit, At is the corner or mismatch sample where it occurs, and Margin is its distance to that limit. A dash marks a corner that the row does not hold.
- View says what was simulated. Every bench that contains the delay element runs it as extracted from its layout by Magic (capacitance only), with the receiver, former and driver as schematics (kit devices, the kit's junction estimates and cparasitic wire loads). signoff's own values table labels these rows "schematic", so the view is read from the netlist that each bench ran. ``driver_block`` holds no delay element, so ``driver_rout`` is schematic.
- ``delay_block_full_scale`` appears twice, once from each configuration, with the same figures.
- The mismatch rows run 20 fixed-seed samples at tt. The 100-sample runs are under Budgets.
- Stretch rows gate nothing. The jitter stretch row is missed.
- ``jitter_line_stage`` is the project's own budget for the line stage. The line was scaled by 2.2 to meet it (design notes, Line scaled for its jitter).

Delay and linearity
~~~~~~~~~~~~~~~~~~~

From the ``codes`` bench in the same run.

.. include:: datasheet_results.rst
   :start-after: .. begin codes
   :end-before: .. end codes

.. figure:: datasheet_delay.png

   Delay against code at the four corners, from the ``codes`` bench of the same run (extracted element, schematic neighbours).

.. figure:: datasheet_linearity.png

   DNL of each step and INL against the endpoint line, same run.

The steps are not equal. Each step is the line's own step at INV2's crossing plus INV2's, and the line's step grows with the code, because the slower line of a higher code gives the lagging plates more time to discharge into it before the crossing. INL is therefore a bow. The steps also dip at code 8, where the eight b3 units replace the seven lower ones. INL is not a specification row, but in the array it is the steering error.

Impulse
~~~~~~~

From the ``impulse`` bench in the same run, into 50 ohm in parallel with 0.3 pF.

.. include:: datasheet_results.rst
   :start-after: .. begin impulse
   :end-before: .. end impulse

.. figure:: datasheet_impulse.png

   The impulse at codes 0 and 15 at the four corners, against time from the trigger's 50 percent point, same run.

Supply and temperature
----------------------

``make sensitivity`` on commit 3692833 ran the ``codes`` bench at tt over the supply at 27 C and over the temperature at 1.2 V, with the element extracted and its neighbours as schematics. The slopes are least-squares fits over the three points.

.. list-table::
   :header-rows: 1

   * - Supply
     - Temperature
     - Code 0 (ps)
     - Code 15 (ps)
     - Full scale (ps)
   * - 1.08 V
     - 27 C
     - 523.4
     - 676.9
     - 153.5
   * - 1.2 V
     - 27 C
     - 431.1
     - 572.2
     - 141.1
   * - 1.32 V
     - 27 C
     - 368.7
     - 498.2
     - 129.5
   * - 1.2 V
     - -40 C
     - 433.7
     - 581.7
     - 148.0
   * - 1.2 V
     - 85 C
     - 431.0
     - 565.5
     - 134.5

.. list-table::
   :header-rows: 1

   * - Slope at tt
     - Code 0
     - Code 15
     - Full scale
   * - Supply (ps per mV)
     - -0.645
     - -0.745
     - -0.100
   * - Temperature (ps per kelvin)
     - -0.022
     - -0.130
     - -0.108

The delay falls by about 0.64 ps for every millivolt of supply at code 0 and 0.74 ps at code 15. The schematic of the first landing gave about 0.6 ps per mV (495 and 347 ps of code-0 delay, 155.9 and 130.3 ps of full scale at 1.08 and 1.32 V), so neither the drawn element nor the scaled line has changed the supply slope much.

For the array this means:

- Channels on separate supply branches see a difference in their supplies as skew. A 10 mV difference moves the code-0 delay by about 6.4 ps and the code-15 delay by about 7.4 ps, about 0.8 LSB (9.4 ps at tt). The static part must be taken out by the start-up calibration of the four-channel macro, and the channels should share one supply branch where they can.
- Supply noise slower than the delay itself moves each impulse by the same slope. By that slope, 0.1 mV rms on vdd is about 75 fs rms at code 15, against 250 fs for the whole channel, so the channel needs a quiet, well-decoupled supply.
- The full scale changes by about 0.07 percent per mV and 0.08 percent per kelvin at tt, so the steering angle of a code drifts with them. Temperature is common to the channels of one die and moves the code-0 delay by only 0.02 ps per kelvin.

The full scale falls as the temperature rises, although the rppd resistors hardly move with it. At code 15 INV2 crosses when the line is at 0.49 V at -40 C, 0.53 V at 27 C and 0.56 V at 85 C (``delay_block`` at tt with ``--at temp=-40,27,85`` on commit bf1c4f4, before the line was scaled), so the slow line edge of a high code reaches the crossing sooner when hot. The element's own full scale went from 141.5 ps to 126.0 ps over that range on that commit.

Budgets as simulated
--------------------

Every figure in this section is from the extracted element with its neighbours as schematics. Unless a table names another run, it comes from the whole runs named under Results.

Jitter by stage
~~~~~~~~~~~~~~~

The jitter figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. Each leading-edge stage is biased through its block's input so that its output sits at the next stage's switching threshold, where the next stage's output equals its input (the driver's last two stages so that the output is at half the impulse peak), and its slew is taken at that level. The estimate depends on this choice of bias point. The stage's output noise from 1 MHz to 20 GHz is taken from .noise less the devices upstream of it, and that is divided by its slew at that level in a code-15 transient. The stages are summed in rms. Figures in fs, from the ``jitter`` bench.

.. include:: datasheet_results.rst
   :start-after: .. begin jitter
   :end-before: .. end jitter

Against the plan's budgets at ss_hot, the worst corner, from the table above (the ``jitter`` bench in the whole run on commit 4f43a71). The other stages are the rms of their ten rows.

.. list-table::
   :header-rows: 1

   * - Stages
     - Budget
     - ss_hot
   * - Line stage (INV1, its resistors and the bank)
     - 100 fs
     - 100 fs
   * - INV2
     - 60 fs
     - 90.59 fs
   * - All other stages, rms
     - 100 fs
     - 142.3 fs
   * - Channel
     - 250 fs (specification)
     - 196.1 fs

The line stage sits at its 100 fs budget with no margin. That budget is also a project row (``jitter_line_stage``). INV2 and the other stages are over the plan's budgets at ss_hot, and the channel meets its row with 53.9 fs to spare. The receiver's first stage (90.56 fs), the NOR (56.55 fs) and the driver's first stage (56.02 fs) are the largest of the other stages.

Power by block
~~~~~~~~~~~~~~

The ``power`` bench gives the channel's average supply power at 100 MHz, 0.6026 mW at code 0 and 0.9250 mW at code 15 at tt, in the whole run. No run of the project splits it by block, so a scratch copy of the ``power`` bench with one supply ammeter for each block (the same trigger, codes, wire loads and load) was run at tt with ``signoff sim`` on commit 429d474, whose cells are those of the whole run. It gives the same totals within 0.1 percent.

.. list-table::
   :header-rows: 1

   * - Block
     - Code 0 (mW)
     - Code 15 (mW)
   * - Receiver
     - 0.161
     - 0.162
   * - Delay element
     - 0.112
     - 0.434
   * - Former
     - 0.031
     - 0.031
   * - Driver, with the 50 ohm load
     - 0.299
     - 0.299
   * - Channel
     - 0.603
     - 0.925

The plan's budget was about 0.5 mW at code 15, 0.2 mW of it for the load. The driver is sized for 0.5 V of peak at ss_hot, so the impulse reaches 0.78 V at tt and the driver with its load takes 0.3 mW. The delay element's 0.32 mW between codes 0 and 15 is the switched bank, whose 1.8 pF of units alone account for 0.26 mW. The line was scaled by 2.2 for its jitter, and with it INV1 and the receiver's later stages, which is why the element and the receiver take about twice what they did before (0.218 and 0.077 mW at code 15 on commit bfd5d7c).

Delay element and plate gap
~~~~~~~~~~~~~~~~~~~~~~~~~~~

From the ``delay_block`` bench (the element driven by the receiver and loaded by the former) in the same run. The plate gap is the voltage of b0's plate less the line's when dly crosses mid-supply at code 15, that is 0.155, 0.247, 0.318 and 0.093 vdd at tt, ss_hot, ss_cold and ff_cold.

.. include:: datasheet_results.rst
   :start-after: .. begin element
   :end-before: .. end element

The plan aimed at a gap of 0.1 vdd, which is met at ff_cold alone. At 1.08 V and -40 C neither device of the gate conducts well between about 0.45 and 0.58 V, so about two thirds of the gap at ss_cold is this dead band and not the gates' size (design notes, section Line stage, plate lag and jitter). Every unit lags alike, so DNL still passes, but a lumped capacitance does not describe the line. The behavioural model therefore keeps each bit's plates behind the gate's DC conductance, as a node of their own.

Mismatch
~~~~~~~~

``make mismatch JOBS=3`` on commit 926ddc1 ran the ``codes`` bench with 100 fixed-seed mismatch samples at tt and at ss_cold, with the element extracted without nofill. The DNL and step figures are those that ``make mismatch`` printed. The full-scale, code-0 and smallest-step figures come from the same run's per-sample delays, printed by ``doc/plot_datasheet.py`` as it drew the figure below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Samples
     - 100
     - 100
   * - Non-positive steps, worst sample
     - 0
     - 0
   * - Worst DNL, mean (LSB)
     - 0.134
     - 0.120
   * - Worst DNL, sigma (LSB)
     - 0.004
     - 0.014
   * - Worst DNL, worst sample (LSB)
     - 0.144 (sample 1)
     - 0.148 (sample 74)
   * - Full scale, mean and sigma (ps)
     - 141.7, 0.36
     - 192.1, 0.57
   * - Code-0 delay, mean and sigma (ps)
     - 445.9, 2.92
     - 674.8, 4.18
   * - Smallest step in any sample (ps)
     - 8.05
     - 10.90

The worst DNL is mostly systematic. The step to code 8 spreads the most, by 0.010 LSB (tt) and 0.015 LSB (ss_cold) in sigma. The code-0 delay spreads by about 0.3 LSB in sigma from channel to channel, which the start-up calibration must take out with the supply skew.

.. figure:: datasheet_mismatch.png

   Worst DNL of each sample and DNL of every step over the 100 samples at tt and at ss_cold, from the same mismatch run on commit 926ddc1.

Extracted wiring
~~~~~~~~~~~~~~~~

From ``signoff run signoff/kazdel_delay.toml`` in the runs named under Results. The net figures are summed from the extracted capacitors on each net in that run's netlist.

.. include:: datasheet_results.rst
   :start-after: .. begin layout
   :end-before: .. end layout

At the element's first drawn size the line's wiring moved the code-0 delay by about 16 ps and the full scale by less than 2 ps at tt against the element without wiring, because it adds the same charge at every code (design notes, section Layout of the delay element). That comparison was not repeated for the line scaled by 2.2.

Layout
------

.. figure:: kazdel_delay_layout.png

   The delay element as drawn by ``layout/kazdel_delay.py`` (``make build``), plotted by ``doc/plot_layout.py``.

The element is 106.1 um by 99.2 um, 10,528 um^2 with its guard ring. INV1 stands as one stack of its two rppd resistors and its two devices at the lower left, with the reset inverter beside it and vdd and vss on Metal5 rails whose pins are at INV1's end. The 15 slices stand in two columns of eight rows either side of a wide line trunk, and INV2 with the reset NMOS sits at the trunk's top. The 16 cmim units (8.93 um square) form a 4 x 4 common-centroid core inside a ring of 20 dummy units, with both dummy plates on vss, and each top plate reaches its slice on its own Metal4 route. The bit inverters are under the array. Every path of INV1's, the pull-up's and the slices' current has via and contact arrays, while INV2's NMOS stack and the reset inverter keep single cuts, which are small against their own resistance. On an RC extraction the full scale is within 3.4 percent of the capacitance-only figure with the kit's typical style and 6.0 percent with its high-resistance style (``make rc`` on commit a6fbb63, design notes, Wiring resistance). The kit's nofill layers cover the array, INV1, the slices and the line: Activ (with holes over the poly), GatPoly and every metal. DRC and LVS judge the element with them. The kit's Magic technology turns a metal nofill layer into obstruction tiles that shield the wiring's capacitance, so every figure of this datasheet is simulated on Magic's extraction of the same element without its metal nofill, which ``make element`` writes (design notes, Fill exclusion in the signed element).

Behavioural model
-----------------

The Verilog-A model of the delay element (``models/kazdel_delay.va``) is written as continuous equations and compiled with OpenVAF. Its states are the line, one plate node for each bit and dly. INV1 and INV2 are pairs of drive currents. Each bit's plates hang on the line through 2^k copies of one slice's gate and are held at vdd by 2^k keepers, so a code change at rest moves no charge. Every charge is referred to vss.

A drive current is k times a softened overdrive raised to a power, divided by a mobility term, over a knee in its drain voltage, with barrier lowering and an output slope. It is a function of its device's own gate-source and drain-source voltages, with a PMOS referred to its source at vdd, so the model follows the supply. The gate's NMOS and PMOS each also carry a body term, because their sources move with the line.

The ``model`` bench builds the model at each corner from the extracted element, with no parameter taken from a transient delay:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Taken from
   * - INV1, INV2 (pull-up and pull-down), the dly reset
     - DC tables of the element over input and output, 25 by 25 points
   * - The gate's NMOS and PMOS, with body terms
     - DC tables of b0's slice over line and plate in both directions, at three gate drives
   * - The keeper
     - A DC table of b0's keeper over its gate and plate, with the line held at the plate
   * - The line's own capacitance (a square in its voltage), INV1's coupling from in to the line (a step as its NMOS leaves saturation), the couplings to out and to each bit pin
     - Small-signal charge at 13 DC biases, the line driven with every other node held
   * - Each bit's plates, the plates' coupling to the line, each pin's load and its coupling to its plates and, through the gates' channels, to the line
     - The same with each bit on alone, with b0's plate driven, and with b0's pin driven
   * - Input and output capacitances
     - The same on in and on out

The bench fails when a fitted parameter ends on a bound, when a drive fit misses its table by more than a tenth of its largest current, when the model does not rest with the line at vdd, or when either edge gives other than one impulse. The output slope, barrier lowering and mobility terms are kept positive, because a negative one turns a current over far outside the supply and gave a false rest with the line at -30 V (design notes, Behavioural model from the devices).

The channel is then run at every code with the element and with the model in its place, each with one trigger edge from rest. At 100 MHz the element is back at rest long before the next edge, so this is its delay at that rate. The two edges 4 ns apart of the earlier bench differ by 0.002 ps at code 15 and tt (its element run in the CI run on commit 22a6b13, read again). Three rows hold the model. ``model_full_scale`` (locked) holds its full scale within 5 percent of the extracted element's at every corner, with the model built at that corner. ``model_full_scale_range`` holds the model's own full scale to 80 to 240 ps, and the planted NMOS-only switch fault fails it, because the gate's DC table then has no PMOS current. ``model_full_scale_low_supply`` and ``model_full_scale_high_supply`` hold the model built at tt, 1.2 V and 27 C within 5 percent of the element at 1.08 V and at 1.32 V (``model_conditions`` bench). These are comparisons that the build never saw. From the model benches of the whole run:

.. include:: datasheet_results.rst
   :start-after: .. begin model
   :end-before: .. end model

.. include:: datasheet_results.rst
   :start-after: .. begin model conditions
   :end-before: .. end model conditions

The model's tables carry no temperature, so temperature is covered by building the model at each corner. The nominal build does not predict -40 C or 85 C, and its errors there are printed only to show it. The plate gap at INV2's crossing and the DNL, which the build never saw either, are in the table beside the transistors'. In the same run the two DNLs differ by 0.043 LSB at tt and by 0.062 LSB at ss_cold, against a target of 0.05 LSB, so the target is missed at ss_cold and stands in the pending list. The model's steps grow with the code a little faster than the element's. The model has not been compared with the transistors on the ``timing_history`` row or on the line's recovery after an edge, so history figures come from the transistors.

The inter-channel skew table of four model channels at codes 0000, 0101, 1010 and 1111, with the steering angle it gives, is in ``doc/skew.rst``.

Steering
--------

``make skew`` on commit cd66598, with the model built from the element's devices, gives these angles for four channels at codes 0, 5, 10 and 15. The angle per LSB is that of the same least-squares line for one code step from element to element.

.. list-table::
   :header-rows: 1

   * - Corner
     - View
     - Angle (deg)
     - Per LSB (deg)
   * - tt
     - transistors, extracted element
     - 22.21
     - 4.34
   * - tt
     - model
     - 21.91
     - 4.28
   * - ss_hot
     - model
     - 29.01
     - 5.57
   * - ss_cold
     - model
     - 30.15
     - 5.77
   * - ff_cold
     - model
     - 16.29
     - 3.22

The angle of one code spreads 1.8 to 1 over the corners, as the full scale does. This is a gain error of the whole array, which a skew calibration does not remove, because it takes out each channel's offset only.

Changes from the 0.18 um original
---------------------------------

The delay element is carried from a 0.18 um, 2 V design ("A CMOS 0.18 um 4-bit Programmable Delay Control for UWB Timed Array Beamforming Radar Application", de Oliveira et al., Section II). There, two static inverters are joined by a line that carries four binary-weighted capacitors (multiples of 1.5 fF), each switched by one 0.7 um NMOS. Post-layout, it gives 0 to 97.4 ps of delay (same paper, Section IV). At 1.2 V we changed the following.

- Complementary transmission gates replace the NMOS switches. At 1.2 V an NMOS switch with its gate at vdd conducts only once the line is about a threshold below the plate, which is after INV2's crossing (0.6 vdd at ss_cold), and between edges it recharges its unit only part of the way (0.53 V after 2 ns at ss_cold). The planted NMOS-only fault shows the result, a full scale of a few picoseconds at every corner (design notes, NMOS-only switch fault). The gate's PMOS passes the unit's charge from vdd down to about its own threshold, and a small keeper holds an idle plate at vdd, so a slice that turns on while the line is high makes no stray impulse.
- cap_cmim units in a common-centroid array replace drawn plates, for matching and a known corner spread (0.9 to 1.1 times typical). Each unit has its own slice, so every code is a sum of identical units and each switch is sized with its unit.
- The bank is resized for the smaller swing and for the slices' off-state junction load, which stays on the line at every code and is part of the code-0 delay. The units grew from the plan's 14 fF to 121 fF for the line stage's jitter, which for a fixed R x C falls only as the square root of the line capacitance, and the gate's devices were scaled with them (NMOS 5.28 um, PMOS 17.6 um).
- An rppd resistor sets the line. INV1 pulls the line down through about 63 ohm of rppd in series with a 176 um NMOS, because the capacitor corners alone use up most of the 3 to 1 window that an inverter's own spread would need. The pull-up is a 105.6 um PMOS over about 32 ohm of rppd, which lowers its noise and still lets the line recover within 2 ns at ss_cold.
- INV2's pull-down is a weak stack of three 0.15 um NMOS that keeps its trip point at 0.6 vdd or above, and it is too slow to reset dly within a 2 ns low time. A reset NMOS therefore holds dly low while the element's input is low. Its gate comes from a small N-heavy inverter on the input, which turns it off as the line falls.

The drawn element is 106.1 um by 99.2 um against the original's 7 um by 16 um (same paper, Section II), mostly because of the 121 fF units and INV1.

Serial code register
--------------------

The serial code register (``kazdel_ctrl``, ``rtl/kazdel_ctrl.sv``) sets the codes and trims of the four channels of the four-channel macro, which is not built yet. It has two clock domains. The host shifts a 25-bit word in on sdi with sclk and hands it over with load. The trigger domain runs on the falling edge of trig, which in the macro comes from a fifth receiver, and it moves a new word to the codes only on that edge. The channels therefore never see a code change while trig is high, and they always see all 16 bits of one word.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - Asynchronous reset, active low. Sets the codes to 0 and every trim to 32 (mid-scale).
   * - sclk
     - input
     - Serial clock, rising edge active, at most 25 MHz.
   * - sdi
     - input
     - Serial data, shifted in on the rising sclk edge while load is low.
   * - load
     - input
     - Sampled on the rising sclk edge. Hands the word to the channels (mode 0) or reads the trims back (mode 1).
   * - sdo
     - output
     - The shift register's last bit while load is low, for daisy-chaining and read-back. busy while load is high.
   * - trig
     - input
     - The trigger as the channels receive it. Its falling edge clocks the trigger domain.
   * - code[15:0]
     - output
     - Channel k on code[4k+3:4k], bit 4k+3 the most significant.
   * - trim[23:0]
     - output
     - Channel k on trim[6k+5:6k].

The word is shifted in most significant bit first. While load is low, a bit shifted in on sdi leaves on sdo 25 rising sclk edges later, so registers can be chained.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Bits
     - Field
     - Function
   * - 24
     - mode
     - 0 hands the codes to the channels, 1 reads the trims back.
   * - 23 to 16
     - unused
     - Ignored. They keep the trims' place in a read-back.
   * - 15 to 12
     - c3
     - Code of channel 3.
   * - 11 to 8
     - c2
     - Code of channel 2.
   * - 7 to 4
     - c1
     - Code of channel 1.
   * - 3 to 0
     - c0
     - Code of channel 0.

When load is high at a rising sclk edge, the shift register stands still. In mode 0 with busy low, that edge copies bits 15 to 0 into a holding register and toggles a flag, and busy rises. The flag crosses into the trigger domain through two flops on the falling trig edge, and the falling edge after those two copies the holding register to the codes. The trigger domain then toggles an acknowledge, which crosses back through two sclk flops and ends busy. A load while busy is high is refused, so the holding register never changes while the trigger domain may copy it. The host watches sdo while load is high and keeps load high until an edge finds busy low. Keeping it high after that hands the same word over again, which leaves the codes as they are.

In mode 1, load copies a 1 and the 24 trim bits into the shift register, busy or not, with channel 3 in bits 23 to 18 and channel 0 in bits 5 to 0. The next 25 rising sclk edges shift them out on sdo, the 1 first. The mode bit stays 1 until a new word is shifted in, so a code load after a read-back needs a fresh mode-0 word.

The trims have their own register, so a code load never changes them. Only rst_n writes them until the start-up calibration is built.

rst_n clears the shift register, the holding register, the flag, the acknowledge and the codes at once. Its release passes through two flops in each domain. The first two rising sclk edges after the release shift nothing, and the trigger domain takes the flag only from its third falling edge on.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - sclk period
     - at least 40 ns (25 MHz)
   * - sdi and load setup to the rising sclk edge
     - at least 20 ns
   * - sdi and load hold after the rising sclk edge
     - 0 ns
   * - sdo valid after the rising sclk edge, busy included
     - at most 25 ns
   * - trig
     - up to 100 MHz, at least 2 ns high and 2.2 ns low, so that a new code reaches the channels with their 1 ns code setup (see Serial code register: implementation)
   * - Latency from load to the codes
     - the third falling trig edge after the rising sclk edge that takes the word (two edges through the flag's flops, the copy on the next), or the fourth when that sclk edge falls within the setup and hold window of a falling trig edge
   * - Latency after rst_n is released
     - two more falling trig edges
   * - Code outputs
     - change only at a falling trig edge, all 16 bits together, and settle while trig is low (see Serial code register: implementation)
   * - busy
     - high from the edge that takes the word until the second rising sclk edge after the copy

A word loaded while the trigger is idle waits for three falling edges, so the first three rising edges of the next burst fire with the old codes (five after a reset).

Verification
~~~~~~~~~~~~

The register's bench (``tb/kazdel_ctrl_tb.sv``) runs the RTL with a behavioural model of the four channels. Each channel gives an impulse at the delay of its code and trim at tt: 420.5 ps at code 0 and 565.4 ps at code 15 from the tt codes table of the whole run on commit 0cf3828 (the element then extracted with nofill, about 25 ps earlier than now; the bench checks timing of codes, not their absolute delay), the codes between on the endpoint line, and 1 ps for each trim step. trig runs at 100 MHz with 2 ns high in one run and 8 ns high in the other, and sclk at 40 ns, each run with its own fixed seed. At every rising trig edge, every channel's impulse must come at the delay of the word that the bench's own reference expects. The sequence contains:

- loads at least 1 ns from both trig edges, and 0.1 ns either side of each edge and on it;
- back-to-back loads with one or two bits shifted between them, many refused while busy, and load held high for seven edges;
- every sdo bit against the reference, busy included whenever the reference knows it;
- two read-backs of the trims, and random bits passing through to sdo;
- loads while the trigger is idle, which must reach the codes on exactly the third falling edge of the next burst, or the fifth after a reset;
- rst_n during a handover with load held high, and in the middle of shifting;
- assertions that no code moves while trig is high or away from a falling edge, and that no trim moves outside reset.

The reset test (``tb/kazdel_ctrl_reset_tb.sv``) holds every input other than rst_n at x with both clocks still, asserts and releases rst_n, then starts the clocks. It counts every output bit that is x or z at each change and every 0.5 ns, and checks the codes, the trims and sdo at 50 points.

Both run in Icarus as the ``logic_bench`` and ``logic_reset`` command benches of ``signoff/kazdel.toml``. The sign-off of the register as a block (``signoff/kazdel_ctrl.toml``) builds the same bench in Verilator and runs it on the RTL, on both netlists, for coverage and for mutants. A planted fault, one of the flag's two synchroniser flops left out (``logic_single_flop_sync``), must fail the bench.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Bench failures, both runs (``logic_bench_failures``)
     - 0
     - at most 0
   * - Bench checks, both runs (``logic_bench_checks``)
     - 35,663
     - at least 34,000
   * - Output bits x or z in the reset test (``logic_reset_unknown``)
     - 0
     - at most 0
   * - Reset checks failed (``logic_reset_failures``)
     - 0 of 50
     - at most 0
   * - Lines and branches of the RTL covered (Verilator)
     - 100 and 100 percent
     - at least 90 percent
   * - Mutants caught, all and control logic
     - 30 of 30 and 20 of 20
     - at least 26 of 30 and 14 of 20
   * - Bench failures with ``logic_single_flop_sync`` planted
     - 77
     - at least 1

The Icarus figures and the fault are from the whole ``signoff run signoff/kazdel.toml`` on commit e9d56ad, in which the planted fault gave 77 failures at every corner. The rows run at each of the four corners with the same figures, because no corner bears on a logic simulation. Coverage and mutants are from the whole ``signoff run signoff/kazdel_ctrl.toml`` on commit e77d3af (SIGNOFF PASS), in which the bench also passed on the synthesised and the final netlist from three random starts and from all ones. The run on commit 926ddc1, with the 1.2 ns code budget, passed them again.

Serial code register: implementation
------------------------------------

The serial code register (``rtl/kazdel_ctrl.sv``) is placed and routed by the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from one make target, ``make ctrl``, with ``flow/config.mk`` and ``flow/kazdel_ctrl.sdc``. Yosys reads the RTL with its built-in slang frontend, and the flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, on 2 cores with a fixed router seed. It takes about 70 s from a clean ``build/`` folder.

The figures below are from ``signoff run signoff/kazdel_ctrl.toml --record`` on commit 926ddc1, with the register's bench. The run writes the netlist and extracts parasitics from the routed layout itself, and times it at the slow, typical and fast corners with a 5 percent derate, early and late, on cells and nets. Every check passed (SIGNOFF PASS), the bench on the RTL and on both netlists, coverage and mutants included.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 150.9 um by 150.9 um (22,769 um^2), core 115.2 um by 113.4 um
   * - Standard cells
     - 268 placed cells with 5,216 um^2 of cell area (40 percent of the core), of which 67 are flip-flops; 197 cells after synthesis
   * - Routing
     - 5,893 um of signal wire on Metal2 to Metal4, no router violation, DRC clean with the kit's deck, LVS matched
   * - Worst setup slack at slow, typical and fast
     - 0.182 ns, 0.490 ns and 0.666 ns, each on a code output
   * - Worst hold slack at slow, typical and fast
     - 0.212 ns, 0.117 ns and 0.058 ns
   * - Power at the typical corner
     - 0.251 mW on the bench's first run (sclk at 40 ns, trig at 10 ns)

The pins are timed as follows. sclk runs at up to 25 MHz (40 ns) while trig runs at 100 MHz (10 ns), and the two are asynchronous. Times at sdi, load and sdo count from the mean arrival of the rising sclk edge at its registers, which is 0.40 ns after the sclk pin at the slow corner and 0.16 ns at the fast one.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Pin
     - Proven by static timing
     - Worst slack, slow and fast
   * - sdi, load
     - setup 20 ns and hold 0 ns to the rising sclk edge
     - setup 18.12 and 19.13 ns, hold 0.212 and 0.058 ns
   * - sdo
     - valid at most 25 ns after the rising sclk edge, with 15 ns left for the next device
     - 4.22 and 4.57 ns
   * - code
     - valid at most 1.2 ns after the falling trig edge at the pin
     - 0.182 and 0.666 ns

While load is high, sdo shows busy through logic from load, so the budgets of load and sdo together leave 5 ns for that path. It sets the worst sdo slack.

The codes settle 1.02 ns after the falling trig edge at the slow corner (1.2 ns less 0.18 ns of slack), 0.53 ns at the fast one. A channel needs its code 1 ns before the rising edge (its code setup, which the timing bench proves at 0.8 ns), so the macro needs trig low for 2.2 ns, 0.2 ns more than a channel alone. The budget was first set at 1 ns after the fall, for the channel's own 2 ns low time. The flow missed it by 6 ps at the slow corner, because the trigger's clock tree (0.35 ns), the setup uncertainty (0.2 ns), the flop and the output buffer use it up, and the repair of timing could not close it.

Synthesis ties the trims at mid-scale, because only the reset writes them until the calibration is built. The read-back therefore loads constants, and no trim register crosses into the sclk domain yet.

Design notes
============

These notes describe the channel as it now stands, then keep its history. Each history section names the commit it was written on, and its figures are from that design. Figures from the whole sign-off runs are in the datasheet's generated tables and in the README.

The design as it stands
-----------------------

Blocks
~~~~~~

- The receiver is four tapered inverters. Its input stage is 2u/2u, so the input charge stays under 10 fF, and its output stage is a 132u PMOS in 33 fingers that drives INV1's gates.
- In the delay element, INV1 is a 105.6u PMOS over a 16 ohm rppd (w=35.2u, l=2u) and a 176u NMOS over a 63 ohm rppd (w=35.2u, l=8.2u). The lower resistor sets the falling line edge with the bank. The upper one degenerates the PMOS for the line stage's jitter, and is as large as a 1.6 ns recovery at the slow corners allows.
- Each of the 15 slices is a complementary gate (5.28u NMOS, 17.6u PMOS), a 1.32u keeper and a 121 fF cmim unit. Bit k switches 2^k slices.
- INV2 is a 40u PMOS over three 0.15u NMOS in series. A reset NMOS, gated from a small N-heavy inverter on the element's input, holds dly low while the input is low.
- The former is an input inverter, an RC stage (8u PMOS into a 1.8 kohm rppd and a 25 fF cmim), two buffer stages and a NOR with a 16u stack. A 1u PMOS from dly resets d2 as soon as dly falls, so b is low again within about 1.5 ns at ss_cold.
- The driver is four inverters with a 104u output PMOS, sized for its current at the impulse peak.

Layout of the delay element
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The element is drawn by ``layout/kazdel_delay.py`` on the shared drawing steps of ``layout/drawing.py`` (device placement, via and contact arrays, straps, ring, labels). It is 106.1 um by 99.2 um, 10,528 um^2 with its guard ring (``make build``).

- INV1 is one stack of xr1, xn1, the line, xp1 and xr2, joined by short, wide Metal3 sheets. Every source and drain strip has its via column, and the resistors' heads are strapped across their full width. INV2's NMOS stack and the reset inverter keep single cuts, because a via's 9 to 20 ohm is nothing against their own channel resistance of several kilo-ohms.
- vdd and vss are Metal5 rails with their pins at INV1's end.
- The slices stand in two columns of eight rows either side of a 3 um Metal2 and Metal3 line trunk. INV2 and the reset NMOS sit at the trunk's top, the reset inverter beside INV1 and the bit inverters under the array.
- The 4 x 4 core of units keeps its common-centroid assignment inside a ring of 20 dummy units with both plates on vss. Each top plate reaches its slice on a 1 um Metal4 route with via arrays, and no two routes cross.
- The kit's nofill layers are drawn over the array, INV1, the slices, the line up to INV2 and the plate routes: Activ (with holes over the poly), GatPoly and Metal1 to TopMetal2. signoff's DRC and LVS judge the element with all of them. The kit's Magic technology reads each metal nofill layer as obstruction tiles on that metal's plane, and such tiles shield every capacitance that crosses them, so ``make layout`` also writes the element without its metal nofill (``build/extraction/kazdel_delay.gds``), and ``make element`` has ``signoff extract`` write that view's netlist, which both configurations simulate as the element's extracted netlist. ``tests/test_fill_view.py`` holds the view to the signed element less the metal nofill alone. The Activ and GatPoly nofill cost 3 fF on the line.
- Extraction gives 1,255 fF of wiring capacitance in all and 296 fF on the line (capacitance only, ``make rc`` on commit a6fbb63). 93 fF of the line's is to INV1's source and pull-up nodes beside it, and about 10 fF to each plate route of the left column.
- b0's single unit cannot sit at the centre of a 4 x 4 core, and its centroid is 8.48 um from the array centre. Every other bit is centred. Under a linear capacitance gradient g, b0 alone is off by g x 8.48 um, which moves the worst DNL by about 1.07 times that. The kit gives no gradient. At an assumed 1 percent per mm it is about 0.00009 LSB, which is nothing against the 0.5 LSB limit.

Wiring resistance
~~~~~~~~~~~~~~~~~

``make rc`` on commit a6fbb63 (the present layout). RC is Magic's typical extraction style and the high-resistance style is the kit's hrhc one (20 ohm vias instead of 9).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extraction
     - Full scale (ps)
     - Code 0 (ps)
     - DNL (LSB)
     - RC over C
   * - tt
     - C
     - 134.5
     - 274.7
     - 0.155
     - -
   * - tt
     - RC
     - 138.5
     - 276.9
     - 0.144
     - 1.030
   * - ss_cold
     - C
     - 183.9
     - 414.3
     - 0.119
     - -
   * - ss_cold
     - RC
     - 190.2
     - 417.5
     - 0.117
     - 1.034
   * - ss_cold
     - RC, high-resistance style
     - 195.0
     - 425.1
     - 0.135
     - 1.060

The target of 5 percent is met with the typical style at both corners. With the high-resistance style at ss_cold the full scale is 6.0 percent over, a miss of 1.0 percent, and the DNL is within 0.016 LSB of the capacitance-only one (the limit is 0.05). The miss is listed in the pending list. Three changes were tried (history, Wiring resistance on the high-resistance style). In the extracted networks, from one of INV1's drain terminals to each gate terminal on the line is 8.5 ohm on average at the typical style and 12.8 ohm at the high one, and from xr1's head to each of xn1's source terminals at most 4.1 and 7.1 ohm. These are point-to-point figures, which the many parallel terminals divide, against 63 ohm of rppd and the NMOS. A further step needs Metal4 along the whole trunk, where the left column's plate routes now cross it.

Trigger timing
~~~~~~~~~~~~~~

The minimum low time is set by the delay element's line recovery at code 15 and the slow corners, not by the former. At 1.6 ns low the history is 0.0836 LSB at ss_cold and 0.096 LSB at ss_hot (``timing`` on commit ce8acfe, element extracted without nofill), close to the 0.1 LSB row. The former alone works down to about 1.52 ns at ss_cold. The code hold of 0.75 ns is set by the slices that a code change turns off, whose plates must be recharged through the gates before they open, and the code setup of 1 ns by the 1 kohm pin drive.

Crossings
~~~~~~~~~

``make crossings`` on commit 926ddc1 ran codes, impulse, timing and jitter once at each crossing of the specification's ranges, with the element extracted without nofill. Timing was run again at each crossing on commit ce8acfe, with the 0.6 ns code hold, because at 0.15 ns it missed its history row at both ss crossings (0.227 and 0.181 LSB). Every row is met at every crossing. Only the stretch jitter row is missed, as at the four corners.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, bcs, 1.08 V, -40 C
     - ss, bcs, 1.08 V, 85 C
     - ff, wcs, 1.32 V, -40 C
     - ff, bcs, 1.08 V, 85 C
     - ff, wcs, 1.08 V, 85 C
   * - Good codes
     - 16
     - 16
     - 16
     - 16
     - 16
   * - Full scale (ps)
     - 140.6
     - 135.9
     - 144.6
     - 113.0
     - 152.5
   * - DNL (LSB)
     - 0.135
     - 0.121
     - 0.098
     - 0.113
     - 0.127
   * - Impulse width (ps)
     - 162.8
     - 159.8
     - 122.7
     - 123.0
     - 143.9
   * - Impulse peak (V)
     - 0.574
     - 0.534
     - 1.01
     - 0.714
     - 0.715
   * - Timing edges
     - 24
     - 24
     - 24
     - 24
     - 24
   * - Timing stray (mV)
     - 0.02
     - 0.05
     - 0.01
     - 0.09
     - 0.03
   * - Timing history (LSB)
     - 0.0460
     - 0.0441
     - 0.0520
     - 0.0246
     - 0.0282
   * - Jitter (fs)
     - 124.3
     - 179.2
     - 106.2
     - 155.8
     - 172.7
   * - Line stage jitter (fs)
     - 59.1
     - 79.0
     - 55.7
     - 55.4
     - 71.2
   * - Smallest stage gain
     - 1.28
     - 1.06
     - 1.76
     - 1.33
     - 1.33

The crossings were not run with mismatch.

Line kicks and the output dip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At code 0 the line kicks to 1.27 V and -0.15 V at ss_cold (1.56 and -0.20 V at ff_cold) through INV1's and INV2's gate-drain capacitance, which forward-biases junctions for a moment and disturbs idle plates by up to 26 mV. These figures come from the review of the drawn element (architecture, Review of the drawn element and the model, K14), on the design before the redraw. They were not taken again on the present design. A dip of about -30 mV comes about 30 ps before each impulse. The timing post prints it as ``low_mv``: -31.8 mV at tt and -30.4 mV at ss_cold on commit 38b135c's waveforms, and the present design's figures are in the whole run's timing logs.

Open points
~~~~~~~~~~~

- The model is built from the element's devices (history, Model from the element's devices). Its DNL comes within 0.05 LSB of the transistors' at tt but not at every corner, because its steps grow with the code a little faster than the transistors'. It has not been compared on history or on the line's recovery.
- Channels on one supply couple through it, mostly through the driver's impulse current. The driver has no supply of its own yet.
- The receiver, former and driver are not drawn yet.
- At 1.6 ns low, 20 percent under the stated 2 ns, the history row at ss_hot has 4 percent of margin. The macro's 2.2 ns low time gives it about 50 percent.
- The fill exclusion exists only in the placement view, which signoff does not check.
- ``make mismatch`` on commit 926ddc1 gives a worst DNL of 0.144 LSB at tt and 0.148 LSB at ss_cold over 100 samples each, every step positive. The code-0 delay spreads by 2.92 ps (tt) and 4.18 ps (ss_cold) in sigma, which the start-up calibration must take out.

History
-------

Delay element
~~~~~~~~~~~~~

Written on commit 128a445.

The element was first sized at the plan's scale (14 fF units, about 1.2 kohm of pull-down) and then scaled by four. Its figures come from ``delay_block``, run with first-cut stand-ins of the receiver and the former unless a note says otherwise.

Failures and fixes:

- INV2's transient crossing sat far below its DC trip point. A 12u/0.3u PMOS over three 0.3u NMOS had a DC trip of 0.61 vdd, but out crossed when the line was at 0.26 to 0.42 vdd, which added 100 to 180 ps and gave 278 ps of full scale at tt. The PMOS was too weak at small Vsg and loaded by its own drain. A minimum-length 16u PMOS over three 0.15u NMOS fixed it, and the PMOS was later widened to 32u for INV2's jitter (see Channel jitter). Its DC trip is 0.600 vdd at ss_cold, with no margin, 0.68 at tt, 0.667 at ss_hot and 0.697 at ff_cold.
- The unit's lag made the steps convex. With a 0.6u gate PMOS the plate lagged the line by 105 ps at tt and the first step was 13.7 ps against an 18.6 ps LSB. Widening the gate PMOS (8u at the final scale) brought the block's DNL to 0.035 LSB at tt. The lag at ss_cold is still 70 ps (code 1) to 104 ps (code 15), against a 12 ps budget, because a rising output crosses below vdd - abs(Vtp), where the gate's PMOS is off (0.51 V at ss_cold). Every unit lags alike, so the DNL still passes. Widening the gate's NMOS from 0.15u to 0.6u changed the lag by 3 ps only.
- Steps jumped at bit boundaries (7 to 8 was 22.4 ps against 18.6 ps at tt). The jump went away when the pull-down changed, and at the same time a bit-inverter edit had landed in the wrong subcircuit, so its cause was not confirmed. The final cell has bit inverters scaled with their slice count and shows no jump.
- The line stage was far over its jitter budget, 314 fs at ss_hot at the plan's scale, because INV1 biased at its threshold is a high-gain stage (gamma A0 around 55 with flicker noise, most of it from INV1's PMOS). Scaling the line by four (55 fF units, about 135 ohm of rppd, INV1 and the gates with them) brought it to 163 fs at ss_hot and raised the element's energy about four times.

Budgets replaced (schematic, ``delay_block`` with stand-in neighbours):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Simulated
   * - Full scale, tt / ss_hot / ss_cold / ff_cold
     - 140 / 180 / - / 105 ps
     - 144 / 189 / 196 / 107 ps
   * - Full scale at the crossings (ss with bcs, ff with wcs, ff at 1.08 V 85 C)
     - -
     - 146 / 143 / 115 ps
   * - Systematic DNL, worst corner
     - 0.3 LSB with mismatch
     - 0.056 LSB
   * - Unit capacitor
     - 14 fF
     - 55 fF (6 um square)
   * - Pull-down resistor
     - 1.2 kohm
     - about 135 ohm, because INV2 crosses at 0.23 to 0.5 vdd in the transient and not at 0.6
   * - Unit lag at ss_cold
     - 12 ps
     - 70 to 104 ps
   * - Line recovery at ss_cold, code 15, 2 ns
     - 0.1 percent
     - 0.055 percent
   * - INV1 gate width, input charge
     - about 50 um
     - 96 um, 159 fF (charge over vdd at tt)
   * - gamma A0 at threshold, ss_hot
     - about 10
     - INV1 about 30, INV2 about 16
   * - Jitter at ss_hot, line stage / INV2
     - 100 / 60 fs
     - 163 / 114 fs
   * - Energy a trigger at code 15, tt, block alone
     - -
     - 2.21 pJ

Not measured yet: the off-state line load of the slices, the NMOS on-resistance as a share of the rppd, and DNL with mismatch at the block level.

Receiver and driver
~~~~~~~~~~~~~~~~~~~

Written on commit 128a445.

Failures and fixes:

- The receiver's edge slowed as its last stage grew (a 60u PMOS in one finger gave 70 to 77 ps at ss_cold). In the kit's model a single wide finger is several times slower than the same width in fingers (96 ps against 14 ps in one case), so every device now uses fingers of 4 um or less.
- A receiver tapered by 2.8 to 3.4 a stage gave 92 to 120 ps at ss_cold, because the first stage's edge follows the 150 ps trigger ramp. The taper after it is now gentle (2.75, 2, 1.8) and the last stage is larger than its load alone calls for.
- The driver first stretched the impulse by 46 ps at tt, because its trailing transitions lagged at every stage. Making every stage P-heavy shrank it by 55 ps instead, because the output crosses half its peak only when the last PMOS gate is well below mid-supply. Stages 1 and 3 are now slightly N-heavy, and the output width is within -6 to +8 ps of the input width at every corner.
- A bench measure at exactly the peak value found no crossing. The supply for rout is now averaged over the top 2 percent of the impulse.

Budgets replaced:

- The last driver stage (104u PMOS in 26 fingers) sources 10.28 mA at Vsd 0.59 V at ss_hot against the 9.8 mA target (``.dc`` of the stage alone, scratch deck). rout_ohm is 52.2 ohm at ss_hot and 44.9 ohm at ss_cold (``driver_block``).
- Sizing for 0.5 V at ss_hot gives about 0.77 V at tt and 1.0 V at ff_cold, so the driver takes about 0.36 mW at tt against the plan's 0.2 mW for the load.
- The receiver's input charge is 7.8 to 8.7 fF over the corners, under the 10 fF limit.

Former
~~~~~~

Written on commit e0baf2b.

The former was designed against first-cut stand-ins of the receiver, delay element and driver. The figures in the failures below come from ``former_block`` with those stand-ins.

Failures and fixes:

- The first topology put the RC in stage 2's pull-down and fed a 1u/0.5u third stage from the slow RC edge, so b rose 139 ps after mid-swing and the width was 309 ps at tt. We moved the RC to stage 1 as a pull-up (rppd into the cmim) and made stage 3 a 4u PMOS.
- Stage 2 switches only when d1 reaches about 0.6 vdd at ss_cold, because at 1.08 V and -40 C both of its devices are nearly off around mid-rail. Skewing it to 0.5u/4u cut the step from 111 ps to 83 ps there. An 8u NMOS gained nothing more, so this remainder stays in the width spread.
- The stage-1 pull-up was first 4u, 19 to 27 percent of the rppd. It is now 8u in two fingers (9 percent at tt, 13 percent at ss_hot).
- A 12u NOR PMOS stack sharpened the leading edge but added 28 ps of width at tt and 46 ps at ss_hot, through the heavier b load and a longer fight on the trailing edge. The stack stays at 8u.
- The first bench did not save v(vdd), so its half-vdd measure failed and the run was voided. The deck now saves it.

Budgets replaced:

- The plan had the whole width set by the rppd and cmim. The RC covers about 103 of the 172 ps at the former's own output at tt. That part spreads 1.53 times over the corners, the whole former output 2.08 times (126 to 263 ps), which still fits the 3 to 1 window once centred.
- With the stand-in driver the width at the antenna feed was 136 ps (tt), 169 ps (ss_hot), 188 ps (ss_cold) and 108 ps (ff_cold). The crossings gave 105 to 145 ps. No stray output came after the falling trigger edge (11 mV at most).
- The NOR's trip point on a with b low is 0.637 V at tt with a DC gain of 17.6.
- With the real driver in place the width at tt was 172 ps and 244 ps at ss_cold, because the stand-in driver had narrowed the impulse by 36 to 74 ps and the real one passes it through. The former's rppd was shortened from 6.5 um to 4.4 um, which gave 137 ps (tt), 179 ps (ss_hot), 191 ps (ss_cold) and 107 ps (ff_cold) in ``impulse`` with the first-cut delay element stand-in.

Channel jitter
~~~~~~~~~~~~~~

Written on commit 7b7fc06.

The jitter bench biases every leading-edge stage through its own block's input, at the point that the datasheet's Jitter by stage gives, with b held low in the former (see the review table). With the blocks as first designed the channel gave 265.5 fs at ss_hot against the 250 fs limit, and 171 to 180 fs at the other corners. The largest shares at ss_hot were the line stage (151 fs), the driver's first stage (115 fs), INV2 (98 fs), the NOR (89 fs) and the receiver's first stage (86 fs). The attempts, all at ss_hot on the schematic:

.. list-table::
   :header-rows: 1

   * - Change
     - Channel jitter
     - Kept
   * - Driver stages 1 and 2 doubled (3u/4u, 8u/16u)
     - 249.0 fs (driver_1 76 fs, NOR 97 fs)
     - yes
   * - INV1 PMOS 22u at 0.18 um, for less flicker noise at the same drive
     - 246.5 fs (line 147 fs)
     - no, 5 fs for 40 percent more gate on the receiver
   * - INV1 PMOS 32u at 0.26 um
     - 246.0 fs (line 144 fs)
     - no, same reason
   * - Driver stage 1 at 4u/6u
     - 247.8 fs (driver_1 67 fs, NOR 100 fs)
     - no, the NOR loses what the driver gains
   * - INV2 PMOS 24u, then 32u
     - 246.0 fs, then 244.4 fs (INV2 81 fs)
     - 32u
   * - Bias of the stage ahead of the output stage moved to the output stage's own point (a bench fix, see below)
     - 249.3 fs before the INV2 change
     - yes

The row is met at every corner, with little margin at ss_hot. The line stage stays above its 100 fs budget and is on the pending list with these attempts. A wider NOR would help the next most, but the former's design runs showed 28 to 46 ps more impulse width for a 12u stack, and ss_cold is already at 200 ps.

The first bench biased the third driver stage where its output equalled the output stage's input-equals-output point. With the 50 ohm load the output stage's threshold is its output at half the impulse peak, so the stage ahead of it is now biased at that same point.

Crossings
~~~~~~~~~

Written on commit 7b7fc06.

Each bench of the finished channel (codes, impulse, jitter, delay_block, driver_block, receiver_block) was run once outside CI at the crossings that the specification's ranges allow, from a scratch configuration that holds the same cells and benches with these corners. Every figure is from the schematic. No block stopped working and no limit was missed, so no crossing row was added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Good codes
     - Full scale (ps)
     - DNL (LSB)
     - Width (ps)
     - Peak (V)
     - Jitter (fs)
     - rout (ohm)
     - Receiver edge (ps)
   * - ss, bcs passives, 1.08 V, -40 C
     - 16
     - 143.3
     - 0.127
     - 163.4
     - 0.572
     - 156.1
     - 44.4
     - 34.7
   * - ss, bcs passives, 1.08 V, 85 C
     - 16
     - 137.4
     - 0.172
     - 155.8
     - 0.530
     - 217.7
     - 51.9
     - 37.5
   * - ff, wcs passives, 1.32 V, -40 C
     - 16
     - 144.3
     - 0.143
     - 132.3
     - 1.008
     - 132.6
     - 15.4
     - 17.4
   * - ff, bcs passives, 1.08 V, 85 C
     - 16
     - 113.9
     - 0.162
     - 123.4
     - 0.711
     - 178.6
     - 25.9
     - 25.9
   * - ff, wcs passives, 1.08 V, 85 C
     - 16
     - 152.4
     - 0.171
     - 149.8
     - 0.714
     - 203.4
     - 25.7
     - 25.8

Tool traps met
~~~~~~~~~~~~~~

Written on commit 128a445.

- ngspice's per-device noise total of an OSDI device (PSP MOS, r3_cmc rppd) is not the sum of its parts and can exceed the whole output noise. The jitter bench sums the device's component entries instead, and fails when they do not add up to onoise_total within 1 percent.
- Biasing a deep inverter chain from the trigger alone needs sub-nanovolt resolution at the input, below what the operating point resolves. The jitter bench biases each block through its own input instead.
- At ss_hot the codes transient crawled at 21 ns with "timestep too small" on vdd#branch, and with a smaller step it finished but wrote repeated time stamps at ten digits. Every run now has rshunt=1e12 (a 1 pA load at 1 V), and the decks write their data with 15 digits. The data reader still fails on a time scale that does not rise.
- The stand-ins used while the blocks were designed in parallel hid interactions (driver narrowing, INV1's input charge), so every block figure is taken again with the real neighbours before it is quoted.

Trigger timing and reset
~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 5651374.

INV2 pulls dly down through three 0.15u NMOS in series, which keeps its trip point high but makes it too slow to reset dly in the trigger's low time. A reset NMOS (xnr, 1u) now pulls dly low while the trigger is low. Its gate inb is made from the delay element's own input by a small N-heavy inverter (0.5u PMOS, 1u NMOS), so inb falls early on the rising edge and the reset is off before the line falls far enough to turn INV2's PMOS on. On the falling edge the reset fights INV2's PMOS until the line has risen, and dly falls as the line passes about 0.7 V.

In a scratch copy of the bench at ss_cold and ss_hot, inb is below 0.1 vdd while the line is still at 0.99 V or higher, and dly starts to rise 59 ps (code 0) to 250 ps (code 15) later. After a falling edge dly is below 0.1 vdd within 0.66 to 0.98 ns.

The ``timing`` bench runs the whole channel at 100 MHz, once at 20 percent duty (2 ns high, 300 ps edges from 40 ohm) and once at 80 percent (8 ns high, 150 ps edges from 50 ohm). Each run fires code 0 from the operating point and code 15 after 20 ns low as the long-low references, then six edges at 100 MHz with codes 15, 15, 0, 15, 0, 15, changing the code 100 ps after each falling edge. The LSB is the endpoint LSB of the two references. The stray figure is the highest output outside the impulses, where each impulse is taken from one width before its half-peak rise to one width after its half-peak fall.

Failures and fixes:

- With INV2's stack alone, ss_cold and ss_hot gave an impulse on the first edge only. In a scratch run without xnr (80 percent duty) dly was still at 1.06 V (ss_cold) and 0.98 V (ss_hot) at the next rising edge, and edges 2 and 3 gave no impulse. With the reset path dly is 1.5 mV and 1.7 mV from ground at that point, and every edge gives one impulse at every corner.
- The first-cut inverter (1u PMOS, 0.5u NMOS) tripped at 0.55 to 0.69 V of in, so at ss_hot and code 0 the line was below 0.9 vdd 3 ps before inb crossed half supply. The inverter is now N-heavy and trips at 0.49 to 0.59 V. The reset path adds about 1.2 ps to every code (its load on rx and its drain on dly) and moves the full scale by less than 0.2 ps.
- The jitter bench biases the delay element through its input, which sits near INV1's threshold, and there the reset was fully on (inb at 1.06 V at ss_hot). INV2 then reached its threshold with the line at 0.52 V instead of 0.74 V, and the bench gave INV2 132 fs and the line stage 110 fs. On the leading edge inb has fallen before dly moves, so the bench now holds inb low, as it already holds the former's b. At ss_hot this gives INV2 81 fs, the line stage 140 fs and 235.5 fs for the channel.
- The history row was missed at tt, ss_hot and ss_cold with the first-cut pull-up resistor (rppd w=16u, l=8u, 24u PMOS). At ss_cold, code 15, 80 percent duty, the line rose to 0.66 V in 0.4 ns after the falling edge, stayed near 0.7 V while the plates recharged, and was still 63 mV short of vdd when the next edge came (plates 68 mV short). The code-15 delay was then 22.4 ps (1.72 LSB) early. The reset played no part in this, since dly was within 2 mV of ground. The attempts below were run on scratch copies of the cell. The pull-up was then sized together with the line stage's jitter (48u PMOS over an rppd of w=16u, l=4u, about 69 ohm, see the next section), which meets the row at every corner.

Pull-up attempts for the history row (schematic, 80 percent duty, code 15 after code 15, worst shift of the run):

.. list-table::
   :header-rows: 1

   * - INV1 pull-up resistor
     - ss_cold
     - ss_hot
     - Channel jitter, ss_hot
   * - rppd w=16u l=8u (this commit)
     - -1.72 LSB
     - -1.78 LSB
     - 235.5 fs (line 140.1 fs)
   * - rppd w=32u l=8u
     - -0.29 LSB
     - not run
     - not run
   * - rppd w=48u l=8u
     - -0.11 LSB
     - not run
     - not run
   * - rppd w=64u l=8u
     - -0.058 LSB (whole bench)
     - -0.102 LSB (whole bench)
     - 240.3 fs (line 146.9 fs)
   * - rppd w=32u l=2u
     - -0.021 LSB (whole bench)
     - -0.044 LSB (whole bench)
     - 240.5 fs (line 148.1 fs)
   * - none, 24u PMOS alone
     - -0.004 LSB
     - not run
     - not run

Widening INV1's PMOS to 48u with the first-cut resistor gave -0.47 LSB at ss_cold. Widening the gates' NMOS to 2.4u made the shift worse with that pull-up (-1.93 LSB at ss_cold) and with rppd w=64u l=8u (-0.122 LSB at ss_hot), and rppd w=128u l=8u with that NMOS gave -0.050 LSB at ss_hot. Rows marked "whole bench" are the ``timing`` bench's worst shift, and the others are edge 2 of its 80 percent run (code 15 after code 15), from a shortened scratch copy.

At ss_cold and ss_hot the channel's transient could stop with "timestep too small" on vdd#branch. The impulse bench with its trigger from 40 ohm with 375 ps ramps at 100 MHz and 50 percent duty, codes 0, 15, 15, 0 and ``tran 1p 40n 0 2p``, stopped at 18.0 ns at both slow corners on this commit and the one before it. The cause is in the simulator's time base, not in a node of the channel:

- With a separate ideal supply for each block, the run stopped with the same step, naming whichever block's supply was an ideal source. The receiver alone into 200 fF stopped the same way.
- With the supply as a 10 mohm Norton source the run went through, but its step still fell to 1.15e-21 s at 18.0 ns. The same trigger into 40 ohm and 8 fF showed the same 1.15e-21 s step at 18.0, 23.0 and 28.0 ns.
- The last time point before 18 ns was 17.99999999999885 ns. Long runs of 2 ps maximum steps accumulate rounding, so the corner of the pulse source is left a 1.15e-21 s sliver ahead, which ngspice steps onto because it is wider than its minimum step. On that step the capacitance on vdd acts as a conductance of about 1e8 S, so rounding in the node voltages moves the supply current by nanoamperes, and the current never meets its 1 pA tolerance at the slow corners.

The ``timing`` bench therefore drives the trigger and the code pins with tanh-shaped edges of the same 10 to 90 percent times, which have no corners and set no breakpoints. That reproduction with such a trigger ran through at both slow corners with no step below 1e-14 s. The 20 percent duty run keeps the 300 ps edges from 40 ohm.

The other benches met the same sliver. After the line-stage resize, 6 of the 20 mismatch samples of ``codes`` at tt stopped at 21 ns, where the code-3 trigger ramp starts, and so did ``codes`` at the ff crossing with bcs passives at 1.08 V and 85 C. Tightening chgtol to 1e-16, trtol to 1 or the step limit to 2 ps each let those runs through, which points at the step control at the breakpoint and not at a node of the channel. Every bench now takes its trigger and code edges from ``benches/sources.spice`` (a smooth pulse train and a smooth step with the same 50 percent points and 10 to 90 percent times as the pulse sources they replace), and the project's simulator options are unchanged. The whole ``signoff run`` then went through at every corner and in all 20 mismatch samples.

``timing`` bench figures (schematic, ``signoff sim signoff/kazdel.toml timing --corner C`` on this commit):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Edges with one impulse
     - 16
     - 16
     - 16
     - 16
     - 16
   * - Stray output (mV)
     - 50
     - 0.02
     - 0.01
     - 0.01
     - 0.03
   * - History shift, 20 percent duty (LSB)
     - 0.1
     - -0.001
     - 0.000
     - 0.000
     - 0.002
   * - History shift, 80 percent duty (LSB)
     - 0.1
     - -0.209
     - -1.783
     - -1.722
     - -0.016
   * - Long-low LSB (ps)
     - -
     - 9.58
     - 12.47
     - 12.99
     - 7.18


Line stage, plate lag and jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 01b609a.

This pass scaled the gate's NMOS with its unit, degenerated INV1's pull-up, and bought jitter margin in the former and the driver. Every figure in this section is from the schematic, run one bench and one corner at a time with ``signoff sim signoff/kazdel.toml BENCH --corner C -j 1 --samples 0``, unless it is named as a scratch run. "Before" is the first landing of the channel, run with the same benches.

The delay element keeps its topology. No device was added or removed in this pass, and the pull-up resistor xr2 and the dly reset path were already in the cell.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Before
     - After
   * - Delay element, each slice
     - gate NMOS (xn)
     - 0.6u
     - 2.4u, scaled with the 55 fF unit
   * - Delay element, INV1
     - pull-up PMOS (xp1) and its rppd (xr2)
     - 16u, no resistor
     - 48u over 69 ohm (16u by 4u)
   * - Delay element, INV1
     - pull-down rppd (xr1)
     - 16u by 8u, 135 ohm
     - 16u by 7.6u, 128 ohm
   * - Delay element, INV2
     - PMOS (xp2)
     - 32u
     - 40u
   * - Former, NOR
     - series PMOS (xpb, xpa2)
     - 8u each
     - 16u each
   * - Former
     - NOR NMOS on b (xnb), b's pull-up (xp3)
     - 4u, 4u
     - 6u, 6u
   * - Former
     - RC rppd (xr1)
     - 0.5u by 4.4u, 2.4 kohm
     - 0.5u by 3.3u, 1.8 kohm
   * - Driver
     - input stage (xn1, xp1)
     - 3u, 4u
     - 4u, 6u
   * - Receiver
     - xn3, output PMOS (xp4)
     - 18u, 40u
     - 24u, 60u

Resistances are at tt, from a ``.op`` of the resistor alone.

Failures and fixes:

- The jitter bench biased the dly reset inverter at its own threshold. With the element's input held at INV1's trip point, inb sat near mid-rail and xnr was half on. That pulled INV2's DC trip from 0.735 V to 0.517 V at ss_hot and added 1.7 mV of the reset inverter's noise on dly, so the bench showed 110 fs for the line stage and 132 fs for INV2. The leading edge never sees this state, because inb is low long before the line falls. The bench now holds inb low, as it holds b low in the former.
- The first-cut pull-up (24u over 135 ohm) left the line 6.4 percent short of vdd 2 ns after the falling trigger at ss_cold, code 15. Note that the receiver's falling edge uses about 0.36 ns of those 2 ns at ss_cold. A 48u PMOS over 69 ohm leaves it 0.21 percent short. Measured the same way, the first landing's pull-up (16u, no resistor) was 0.60 percent short, more than the 0.055 percent in the budget table above. This measure starts at the trigger's 50 percent point and so includes the receiver's falling delay.
- Scaling the gate's NMOS from 0.6u to 2.4u moved the plate gap at ss_cold only from 0.36 V to 0.33 V (see below).
- A 12u NOR stack alone widened the impulse from 200 to 239 ps at ss_cold, because the stronger stack loads b and fights xnb on the trailing edge. With xnb and xp3 at 6u a 16u stack gave 217 ps, and the former's rppd was then shortened from 4.4u to 3.3u to centre the width.
- INV1's 48u pull-up raised the receiver's edge to 43.5 ps at ss_cold against the 45 ps limit. The receiver's output PMOS went to 60u and the NMOS ahead of it to 24u, which gives 36.9 ps at worst.

Plate gap
^^^^^^^^^

``delay_block`` prints plate_gap_v, the voltage of one b3 slice's plate less the line's when dly crosses mid-supply at code 15, and plate_lag_ps, the time from the line's fall through 0.6 vdd to the plate's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gap before (V)
     - Gap after (V)
     - Gap after (vdd)
     - Line at dly crossing (V)
     - Lag before (ps)
     - Lag after (ps)
   * - tt
     - 0.186
     - 0.171
     - 0.142
     - 0.545
     - 48.3
     - 49.3
   * - ss_hot
     - 0.277
     - 0.254
     - 0.235
     - 0.407
     - 100.9
     - 98.3
   * - ss_cold
     - 0.358
     - 0.332
     - 0.307
     - 0.347
     - 138.5
     - 128.1
   * - ff_cold
     - 0.118
     - 0.112
     - 0.085
     - 0.679
     - 26.2
     - 27.0

The 0.1 vdd target is reached at ff_cold only. When dly crosses, the plates are still at 0.66 to 0.79 V. The gate's PMOS, with its body at vdd, runs out of gate drive as the plate nears 0.6 V, and the NMOS gets useful overdrive only once the line is well below 0.45 V. In a scratch run at ss_cold with both gate devices four times wider (9.6u NMOS, 32u PMOS) the gap was still 0.21 V, with the plate held near 0.59 V. About 0.21 V of the 0.33 V gap at ss_cold, two thirds of it, is therefore the gate's dead band and not its size. The NMOS alone at 9.6u gave 0.31 V. A wider PMOS would remove most of the rest, but its off-state load costs full scale and jitter. With 32u the block's full scale at ss_cold went from 196 to 324 ps, and with 16u the line stage went from 144 to 171 fs at ss_hot. The PMOS stays at 8u.

Because the gap stays near 0.3 vdd at ss_cold, the model's per-code capacitance must come from the charge that leaves the line in a transient at each corner, not from a lumped value.

Line recovery
^^^^^^^^^^^^^

A scratch deck fires the trigger at code 15 with 2 ns high and reads the line 2 ns after the trigger's falling 50 percent point. At ss_cold the line is 0.21 percent short of vdd (0.008 percent at tt), against the 0.5 percent aim. The first cut was 6.4 percent short and the first landing 0.60 percent.

Jitter by stage
^^^^^^^^^^^^^^^

Figures in fs, from ``jitter`` with inb held low. The before columns are the first landing's cells, run with the bench as it was then (it differs only in the inb hold, which those cells do not need).

.. list-table::
   :header-rows: 1

   * - Stage
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
     - ss_cold before
     - ss_cold after
     - ff_cold before
     - ff_cold after
   * - receiver_1
     - 72.0
     - 72.5
     - 85.6
     - 86.5
     - 57.9
     - 57.4
     - 58.3
     - 58.5
   * - receiver_2
     - 25.1
     - 26.6
     - 39.3
     - 41.1
     - 25.8
     - 26.7
     - 17.0
     - 17.8
   * - receiver_3
     - 12.7
     - 12.1
     - 21.2
     - 20.2
     - 15.8
     - 15.1
     - 8.0
     - 7.7
   * - receiver_4
     - 10.6
     - 9.4
     - 18.2
     - 16.0
     - 12.5
     - 10.7
     - 5.8
     - 5.2
   * - line
     - 105.2
     - 89.9
     - 153.7
     - 137.6
     - 107.4
     - 100.7
     - 70.0
     - 56.7
   * - inv2
     - 61.3
     - 61.1
     - 81.4
     - 85.5
     - 44.7
     - 48.7
     - 40.9
     - 39.4
   * - former_a
     - 27.4
     - 25.7
     - 41.4
     - 39.3
     - 28.6
     - 27.5
     - 19.7
     - 18.4
   * - nor
     - 53.4
     - 31.6
     - 97.0
     - 56.1
     - 76.8
     - 41.3
     - 27.5
     - 17.2
   * - driver_1
     - 45.4
     - 33.0
     - 75.4
     - 56.1
     - 54.0
     - 41.1
     - 27.2
     - 19.6
   * - driver_2
     - 19.4
     - 18.3
     - 32.1
     - 30.3
     - 21.8
     - 20.7
     - 11.4
     - 10.6
   * - driver_3
     - 21.7
     - 21.3
     - 42.5
     - 40.5
     - 36.1
     - 35.0
     - 12.4
     - 12.3
   * - driver_4
     - 6.9
     - 7.0
     - 14.6
     - 14.4
     - 10.6
     - 10.6
     - 3.5
     - 3.4
   * - channel (rms sum)
     - 165.7
     - 147.0
     - 244.4
     - 216.0
     - 171.8
     - 150.9
     - 111.9
     - 99.4

The channel is at 216.0 fs at ss_hot, inside the 225 fs aim that leaves room for the drawn line. The NOR fell from 97 to 56 fs and driver_1 from 75 to 56 fs at ss_hot, the line stage from 154 to 138 fs. INV2 moved from 81 to 86 fs. The stronger gate NMOS lets the plates discharge into the line while INV2 switches, which slows the line there and dly with it. With the gate NMOS at 0.6u and 1.2u the final cells give INV2 76.7 and 79.9 fs and the channel 210.2 and 212.3 fs, so the NMOS scaling costs about 6 fs of channel jitter at ss_hot for 0.03 V of plate gap at ss_cold (0.346 V at 1.2u). The wider INV2 PMOS took back part of it.

Line stage attempts
^^^^^^^^^^^^^^^^^^^

The line stage is biased at INV2's DC trip (0.74 V at ss_hot, 0.61 vdd at ss_cold), where every plate still follows the line, so its slew there is only 2.4 V/ns at ss_hot. Its noise at ss_hot is 325 uV, made of INV1's PMOS (228 uV), its NMOS (122 uV), the pull-down rppd (115 uV), the pull-up rppd (79 uV) and the 15 gate PMOS (137 uV together). Degeneration took the PMOS from 299 to 228 uV, but the resistor adds its own noise, and the 2 ns recovery bounds it near 70 ohm. The attempts, all at ss_hot with the jitter bench:

.. list-table::
   :header-rows: 1

   * - Change
     - Line stage
     - Line short after 2 ns, ss_cold
     - Kept
   * - INV1 pull-up 24u over 135 ohm (first cut)
     - 144.1 fs
     - 6.4 percent
     - no, recovery
   * - 40u over 200 ohm
     - 137.6 fs
     - 9.1 percent
     - no, recovery
   * - 32u over 35 ohm
     - 149.0 fs
     - 0.09 percent
     - no
   * - 48u over 69 ohm
     - 144.0 fs, 137.6 fs with the pull-down re-centred
     - 0.21 percent
     - yes
   * - 64u over 69 ohm
     - 143.1 fs
     - 0.07 percent
     - no, 1 fs for 16u more gate on the receiver
   * - Gate PMOS 16u instead of 8u
     - 171.0 fs
     - not run
     - no
   * - Line scaled by 1.5 (82 fF units, INV1 120u and 72u, rppd 85 ohm), scratch
     - 113.7 fs
     - not run
     - no
   * - Line scaled by 2 (110 fF units, INV1 160u and 96u, rppd 64 ohm), scratch
     - 99.4 fs
     - not run
     - no

The first six rows were run before the pull-down and the receiver were changed. The scaled rows had every other change of this pass. For a fixed R x C the stage's jitter falls only as the square root of the line capacitance, so 100 fs at ss_hot needs the line scaled by two, and that run meets it with no room for the drawn wiring. The receiver was left as it is for these runs. Scaled by two, INV1's input gate doubles to 256u, which the receiver would have to be resized to drive within its edge rows, and the element's switching energy and cmim array double too. We keep the present scale. The jitter_line_stage row is met at tt (89.9 fs) and ff_cold (56.7 fs), and missed at ss_hot (137.6 fs) and ss_cold (100.7 fs), so it stays pending with these attempts.

Rows after this pass
^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Good codes
     - 16
     - 16
     - 16
     - 16
     - 16
   * - Full scale (``codes``)
     - 80 to 240 ps
     - 142.0 (142.9)
     - 187.2 (186.0)
     - 196.4 (194.1)
     - 105.7 (106.8)
   * - Non-positive steps
     - 0
     - 0
     - 0
     - 0
     - 0
   * - DNL
     - 0.5 LSB
     - 0.135 (0.186)
     - 0.159 (0.196)
     - 0.111 (0.143)
     - 0.087 (0.137)
   * - Impulse width
     - 80 to 240 ps
     - 135.3 (142.7)
     - 183.9 (190.5)
     - 189.7 (199.9)
     - 103.1 (109.7)
   * - Impulse peak
     - 0.4 V
     - 0.775 (0.773)
     - 0.535 (0.532)
     - 0.575 (0.573)
     - 1.009 (1.008)
   * - Jitter
     - 250 fs
     - 147.0 (165.7)
     - 216.0 (244.4)
     - 150.9 (171.7)
     - 99.4 (111.9)
   * - Power
     - 1.5 mW
     - 0.621 (0.582)
     -
     -
     -
   * - Element full scale (``delay_block``)
     - 80 to 240 ps
     - 134.6
     - 178.4
     - 188.4
     - 99.6
   * - Receiver edge
     - 30 ps at tt, 45 ps
     - 25.4
     - 36.9
     - 33.9
     - 17.8
   * - Receiver input charge
     - 10 fF
     - 8.23
     - 7.80
     - 7.83
     - 8.67
   * - Driver rout
     - 85 ohm
     -
     - 50.9
     - 43.8
     -

Figures in brackets are the first landing's, from its ``signoff run``.

The 20-sample mismatch run at tt (``signoff sim signoff/kazdel.toml codes --corner tt -j 2 --samples 20``) gave every step positive and a worst DNL of 0.146 LSB in the 14 samples that ran. The other 6 stopped at 21 ns with "timestep too small" on vdd#branch, exactly where the code-3 trigger ramp starts, with every node at rest. With the supply split by block the trouble moves to the driver's branch, which carries only about 20 nA of leakage there. The same six seeds run with the first-cut cells of this pass, and with a 2 ps step limit in place of 5 ps, and they also run with the final cells when INV1's pull-up or the gate NMOS is set back. This is the stall at 21 ns already listed under Tool traps met, now at tt. In the failing cases it goes away with a tighter charge tolerance (chgtol=1e-16) or trtol=1, and not with more Newton iterations (itl4=100), so it comes from the time-step control at the breakpoint and not from a node that fails to converge. Copies of the 20 sample decks with chgtol=1e-16 added all ran, with 16 good codes, every step positive and a worst DNL of 0.152 LSB. The tolerance is a simulator setting for every bench, so it was not changed. The cause is the trigger's pulse corner, as in the timing bench, and with every bench on smooth edges the 20 samples run through with the simulator options unchanged (see Trigger timing and reset).

Adding 40 fF to the line's wire load in a scratch ``delay_block`` at ss_cold left the full scale at 197.5 ps (197.2 without) and moved code 0 by 15 ps, so the drawn wiring should shift the delays and not the window.

Crossing runs
^^^^^^^^^^^^^

``codes``, ``impulse`` and ``jitter`` were run once more at the crossings, from copies of their run decks with the corner lines edited. These runs still used pulse sources. The ff, bcs, 1.08 V, 85 C run of ``codes`` stalled at 21 ns as above and is given with chgtol=1e-16. The crossings of the drawn element, with smooth edges, are in the layout section.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Good codes
     - Full scale (ps)
     - DNL (LSB)
     - Width (ps)
     - Peak (V)
     - Jitter (fs)
   * - ss, bcs passives, 1.08 V, -40 C
     - 16
     - 145.9
     - 0.128
     - 160.6
     - 0.574
     - 136.0
   * - ss, bcs passives, 1.08 V, 85 C
     - 16
     - 139.4
     - 0.127
     - 157.4
     - 0.533
     - 192.6
   * - ff, wcs passives, 1.32 V, -40 C
     - 16
     - 141.8
     - 0.093
     - 121.5
     - 1.010
     - 114.2
   * - ff, bcs passives, 1.08 V, 85 C
     - 16
     - 112.9
     - 0.106
     - 121.3
     - 0.713
     - 162.1
   * - ff, wcs passives, 1.08 V, 85 C
     - 16
     - 150.2
     - 0.122
     - 142.0
     - 0.715
     - 182.9

Waveforms at ss_cold
^^^^^^^^^^^^^^^^^^^^

A scratch copy of ``impulse`` at ss_cold saved the line, one plate of each bit, dly, inb and the former's a, d1, d2 and b. What it showed:

- The line kicks up to 1.26 V as rx rises, through INV1's gate-drain capacitance, before it falls. dly dips to -0.27 V as the line falls, through INV2's 40u PMOS. Both are over within the edge.
- The plates follow the line to about 0.68 V and then lag. The line flattens near 0.25 V while the plates discharge into it through the NMOS, and the two meet about 0.45 ns after dly has risen.
- Every node is back at its resting level 2 ns after the falling trigger. The line is 0.2 percent short there, d2 is back at vdd, and a, b and d1 have settled. Every gate conducts in the code-15 window and every keeper holds its plate at vdd in the code-0 window.
- The code pins switching while the trigger is low pull the line and plates down by 5 percent, and they recover before the next rising edge, 2.6 ns later.


Layout of the delay element
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 3f30170.

The element is drawn by ``layout/kazdel_delay.py`` with the kit's PCells and written to ``build/gds/kazdel_delay.gds`` by ``make build``. Every device size comes from the ``SIZES`` table at the top of the script, one line for each schematic device (the slice devices once for all 15 slices). A new size is a one-line edit there, made together with the schematic, because rows, channels, array and ring are placed from the PCells' computed extents. A resized copy (slice NMOS 2.4u in one and in two fingers, xp1 32u, xr1 20u by 7u, xr2 1u by 2u, xp2 24u, the INV2 stack at 0.3u, reset devices doubled) was drawn with the same script and passed DRC and LVS.

Floorplan:

- One device row holds, from left to right, the four bit inverters, xr2 and xr1, the reset inverter (xpi, xni), INV1, the 15 slices and then INV2 with its stack and xnr. Devices of one type stand in groups that share a well or substrate tap, and the slices pair up round their taps.
- Every pin drops on Metal3 to a Metal2 track in the channel beneath the row, one track for each net, and nets that do not overlap share a track. The line takes the track next to the row, so every slice sees the same short line stub, and in takes the one after it. The track beyond each of them stays empty along it. vss has a track of its own, tied to the ring at both ends.
- Each slice's plate runs up on Metal3 to a short Metal2 segment above the slices, then up on Metal2, across on its own Metal3 level and up on Metal4 to its unit.
- The 16 cmim units (6u by 6u) form the 4 x 4 array above the slices, centred over them. Their bottom plates (Metal5) are joined into one plane that is tied to the ring at its top corners. Each top plate (TopMetal1) lands on a Metal5 island in the gap below its unit. The slices stand in the row in the array's column order, so each unit drops to a slice beneath its own column.
- A ptap ring surrounds the block.

The array places every bit symmetrically about its centre (top row first):

.. list-table::
   :header-rows: 1

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
   * - 0
     - b2
     - b3
     - b3
     - b2
   * - 1
     - b3
     - b0
     - b1
     - b3
   * - 2
     - b3
     - b1
     - dummy
     - b3
   * - 3
     - b2
     - b3
     - b3
     - b2

The dummy's top plate is joined to its own bottom plate, so both sit on vss and LVS drops it as a shorted device. ``doc/plot_layout.py`` draws ``doc/kazdel_delay_layout.png`` from the built GDS and prints the centroid of each bit, which agrees with the array's for b1, b2 and b3, and for b0 and the dummy taken as a pair.

The block is 282.0 um by 82.9 um (23,377 um^2, kazdel_delay.area_um2, from ``signoff run signoff/kazdel_delay.toml`` on commit 223d109, the final sizes). Magic's extraction holds 591.9 fF of wiring in all (kazdel_delay.wiring_fF, same run). The line's own share, summed from the coupling capacitors on it in that run's extracted netlist, is 90.3 fF, of which 13.5 fF is to source, most of it between xn1's strips. in carries 15.5 fF, inb 22.3 fF and b0's plate 12.0 fF. Plate wiring grows with the unit's row, because the Metal4 drop under the array is longer for the upper rows (6.9 to 15.3 fF per plate when first drawn).

Effect of extraction at tt. The schematic no longer carries the 20 fF line estimate, so the schematic column is the element without any wiring. Both columns are from commit 223d109 (final sizes). The schematic figures come from ``signoff sim signoff/kazdel.toml codes jitter impulse --corner tt --schematic --samples 0``, the extracted ones from the whole ``signoff run signoff/kazdel.toml`` on that commit. ``delay_block`` has no schematic figure, because its plate probe needs the drawn element (below).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - Full scale, codes
     - 142.5 ps
     - 140.8 ps
   * - DNL, codes
     - 0.144 LSB
     - 0.124 LSB
   * - INL, codes
     - 0.381 LSB
     - 0.261 LSB
   * - Code-0 delay, trigger to impulse, codes
     - 394.5 ps
     - 410.3 ps
   * - Impulse width
     - 135.3 ps
     - 135.3 ps
   * - Channel jitter at code 15
     - 145.7 fs
     - 148.5 fs
   * - Line stage jitter
     - 88.8 fs
     - 91.2 fs
   * - INV2 stage jitter
     - 59.6 fs
     - 62.7 fs

At ss_hot the extracted channel jitter is 219.8 fs, inside the 237 fs aim for the drawn element, and the line stage 139.4 fs.

The line's wiring moves the code-0 delay by 16 ps and the full scale by less than 2 ps, because it adds the same charge at every code. The plate wiring adds to the switched units, but the full scale does not grow with it, and the DNL and INL fall. These figures were first taken at the layout's first sizes (24u pull-up, 0.6u gate NMOS), with the same pattern. The jitter bench runs on the flat extracted netlist as it stands, since the nets it tells devices apart by keep their names there. At the stage after the line it finds 100 upstream devices in the extracted element (every finger drawn as one device) against 49 in the schematic, the same devices. ``test_upstream_on_extracted_netlist`` holds the bookkeeping to this on a small netlist written in the same style. The figures of the final whole runs, at every corner, are in the README's results. The element's own row, in ``signoff run signoff/kazdel_delay.toml`` on commit 223d109, gives 133.5 ps (tt), 176.9 ps (ss_hot), 185.8 ps (ss_cold) and 99.0 ps (ff_cold) of full scale, extracted, and that run passes with the planted layout fault caught by LVS.

Failures and fixes:

- The first cut put every device in its own cell with its own tap, which made the block 351 um wide. The line carried 125 fF of wiring and 23 fF of it coupled to in, whose track ran beside it. Shared taps, paired slices and the line on the track next to the row with an empty track beyond it brought the block to 278 um and the line to 81.6 fF (80.7 fF in the final layout).
- A well tap shorter than its well failed NBL.a. The deck generates a buried layer under wide NWell, and it met the tap's own buried layer in a notch under 1 um. Every well tap now runs the full height of its well, 1 um wide.
- Ring bars that overlapped at the corners merged their contacts into bars (CntB.a1, CntB.b, CntB.h1, M1.c1). The side bars now stop at the top and bottom bars, and a Metal1 strip along each side closes the notch that this left (M1.b).
- Lone Metal2 pads inside Metal1 to Metal3 stacks and one-strip source or drain bars were under the 0.144 um^2 Metal2 area (M2.d). Stacks get a 0.29 by 0.52 um pad, and a one-strip bar is stretched away from its neighbour.
- The array's lanes and centring put Metal3 to TopMetal1 off the 5 nm grid, and in the resized copy a wire whose edges were snapped one by one came out 0.195 um wide (M2.a). Every coordinate and every wire centre is now snapped before drawing.
- With the reset inverter at the far end of the line, as first drawn, in ran the whole row and carried 30.8 fF of wiring. The receiver's edge at INV1 then missed both of its rows in a whole ``signoff run signoff/kazdel.toml``: 31.7 ps at tt (limit 30 ps) and 47.8 ps at ss_hot (limit 45 ps), against 27.5 ps and 40.5 ps on the schematic (``receiver_block``). xpi and xni now stand beside INV1 and only inb crosses the row to xnr, which took in to 20.6 fF (30.0 ps and 45.1 ps, still over at ss_hot). in on the track after the line, with an empty track beyond it, took it to 13.8 fF, and the edge to 29.0 ps (tt) and 43.6 ps (ss_hot), extracted.
- The Metal5 bars that join the bottom plates stopped 0.085 um short of the ring's via stacks, so LVS found the 15 bottom plates off vss and DRC found the gap (M5.b). The bars now reach over the stacks.
- The codes transient on the extracted element stopped with "timestep too small" on vdd#branch at 21 ns (tt), at the start of a trigger edge while the circuit was quiet. It still stopped without any coupling capacitor, without the drawn junction areas and with the older sparse solver. With the other devices taken from the schematic, it ran when INV1 or INV2 alone was extracted (finger by finger) and stopped when both were. A larger abstol, itl4=100, maxord=2 and trap integration did not help, and trtol=1 did. The cause is the pulse source's corner, as in the timing bench (see Trigger timing and reset). With every bench on smooth edges, both configurations run at every corner with the project's simulator options unchanged, and trtol is not set.
- The plate gap probe of ``delay_block`` named a b3 slice's plate, and the extracted netlist has no net of that name. Of the 15 plates only b0's, the one slice on its bit, keeps its schematic name there (xs0_plate), and the others carry Magic's positional names. The bench now probes b0's plate, so it needs the drawn element.
- INV1's pull-up grew to 48u and the receiver's output stage to 60u after this layout was first drawn (section Line stage, plate lag and jitter). The sizes went into the ``SIZES`` table and the layout passed DRC and LVS with no other edit. The receiver's edge at INV1 is 25.9 ps at tt and 38.4 ps at ss_hot on the extracted element.

Corners closed on the drawn element
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit e8456c6.

Every figure in this section is from commit 223d109, with the delay element extracted (Magic, capacitance only) and the other blocks as schematics. The four locked corners come from the whole ``signoff run signoff/kazdel.toml`` on that commit, whose rows are in the README.

Jitter by stage
^^^^^^^^^^^^^^^

Figures in fs, from ``jitter`` in that run.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - receiver_1
     - 72.5
     - 86.5
     - 57.4
     - 58.5
   * - receiver_2 to receiver_4
     - 26.6, 12.1, 9.3
     - 41.1, 20.2, 15.8
     - 26.7, 15.1, 10.6
     - 17.8, 7.6, 5.2
   * - line
     - 91.2
     - 139.4
     - 102.8
     - 57.5
   * - inv2
     - 62.7
     - 91.1
     - 51.9
     - 39.6
   * - former_a
     - 26.3
     - 40.2
     - 27.6
     - 18.7
   * - nor
     - 31.5
     - 56.3
     - 41.1
     - 17.4
   * - driver_1 to driver_4
     - 33.1, 18.2, 21.1, 6.9
     - 56.0, 30.5, 41.1, 14.5
     - 41.2, 20.9, 34.3, 10.8
     - 19.8, 10.8, 12.0, 3.5
   * - channel (rms sum)
     - 148.5
     - 219.8
     - 153.2
     - 100.1

Against the schematic of the previous section, the drawn element adds about 2 fs to the line stage and 4 to 6 fs to INV2 at ss_hot, and the channel moves from 216.0 to 219.8 fs.

Plate gap and INL
^^^^^^^^^^^^^^^^^

``delay_block`` gives the gap between b0's plate and the line when dly crosses mid-supply at code 15 as 0.176 V (tt), 0.256 V (ss_hot), 0.330 V (ss_cold) and 0.117 V (ff_cold), that is 0.15, 0.24, 0.31 and 0.09 vdd. The 0.1 vdd aim is met at ff_cold alone, for the reasons given in the plate gap notes above.

The ``codes`` figure inl_lsb is 0.261 (tt), 0.307 (ss_hot), 0.194 (ss_cold) and 0.140 LSB (ff_cold), against 0.44 and 0.50 LSB at tt and ss_hot at the first landing. To find where the bow comes from, a scratch copy of ``delay_block`` at tt measured, for each code, the time to the line's fall through 0.6 vdd and to dly's rise through mid-supply. The line's own step grows from 5.2 ps (code 0 to 1) to 7.4 ps at code 4 and about 8 ps at the top codes, while INV2 adds a nearly constant 1.1 to 2.4 ps to each step. The bow is therefore in the line, not in INV2. A unit's plate lags the line through its gate, and the slower line of a higher code gives every plate more time to discharge into it before the crossing, so each added unit counts for more. The steps also dip at code 8 (8.6 ps at tt against 9.4 ps on average), where the eight b3 units replace the seven lower ones, so b3's units count for slightly less than b2's.

Trigger timing and waveforms at the slow corners
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The ``timing`` rows are met at every corner (README). A scratch copy of ``impulse`` at ss_hot and at ss_cold saved rx, the line, b0's plate, dly, inb, the former's a, d1, d2 and b, pulse, the driver's mid3 and out. What it showed:

- At the code-15 edge inb falls before the line leaves vdd, dly rises once, a, d1, d2 and b run in order, and the driver's mid3 swings rail to rail. Every device that should switch does.
- The longest recovery is the former's. After the falling trigger, rx falls 0.41 ns later, dly at 1.06 ns, a at 1.26 ns, d2 at 1.73 ns and b at 1.94 ns (ss_cold, mid-supply crossings). With the shortest allowed low time of 2 ns, b has fallen about 0.06 ns before the next rising trigger, and a falls only 0.59 ns after that rising edge, so b is settled with about 0.65 ns to spare. ss_hot is within 0.1 ns of this.
- 2 ns after the falling trigger the line and the plate are 3 to 4 mV short of vdd, dly is 2 mV from ground, and inb, a, d1, pulse, mid3 and out are at their rails. d2 is at 1.01 V and still rising, and b is at 0.35 V and falling, as above.
- Short kicks at the edges, through gate-drain capacitance, take rx to -0.05 V and 1.12 V, dly to -0.11 V and a to 1.13 V. They are over within the edge.

Crossings
^^^^^^^^^

Each bench was run once outside CI at the crossings that the specification's ranges allow, with ``signoff sim`` on a scratch configuration that holds the project's cells, layout key and benches with these corners (``codes impulse jitter delay_block driver_block receiver_block timing --samples 0``). No block stopped working and no limit was missed, so no crossing row was added.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Good codes
     - Full scale (ps)
     - DNL (LSB)
     - INL (LSB)
     - Width (ps)
     - Peak (V)
     - Jitter (fs)
     - Line stage (fs)
     - Element full scale (ps)
     - Plate gap (V)
     - rout (ohm)
     - Receiver edge (ps)
     - Timing edges, shift (LSB)
   * - ss, bcs passives, 1.08 V, -40 C
     - 16
     - 144.1
     - 0.146
     - 0.154
     - 160.6
     - 0.574
     - 138.1
     - 83.2
     - 137.2
     - 0.343
     - 44.0
     - 35.2
     - 16, 0.009
   * - ss, bcs passives, 1.08 V, 85 C
     - 16
     - 138.2
     - 0.112
     - 0.264
     - 157.5
     - 0.533
     - 195.8
     - 110.5
     - 130.9
     - 0.273
     - 51.2
     - 38.4
     - 16, 0.012
   * - ff, wcs passives, 1.32 V, -40 C
     - 16
     - 141.4
     - 0.097
     - 0.154
     - 121.5
     - 1.010
     - 114.5
     - 73.7
     - 133.6
     - 0.101
     - 15.3
     - 17.8
     - 16, 0.002
   * - ff, bcs passives, 1.08 V, 85 C
     - 16
     - 112.2
     - 0.094
     - 0.211
     - 121.3
     - 0.713
     - 163.8
     - 75.3
     - 104.8
     - 0.127
     - 25.7
     - 26.4
     - 16, 0.001
   * - ff, wcs passives, 1.08 V, 85 C
     - 16
     - 150.0
     - 0.116
     - 0.227
     - 142.1
     - 0.715
     - 184.1
     - 95.8
     - 140.2
     - 0.111
     - 25.5
     - 26.4
     - 16, 0.007

The stray output of the timing bench stayed at 0.11 mV or less. The crossings were not run with mismatch.

Mismatch
^^^^^^^^

``make mismatch JOBS=5`` on commit 223d109 ran the codes bench with 100 fixed-seed mismatch samples at tt and at ss_cold, with the element extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - DNL mean (LSB)
     - DNL sigma (LSB)
     - Worst DNL (LSB)
     - Non-positive steps, worst
   * - tt
     - 100
     - 0.120
     - 0.006
     - 0.135 (sample 95)
     - 0
   * - ss_cold
     - 100
     - 0.121
     - 0.020
     - 0.165 (sample 26)
     - 0

Every sample ran and every step was positive at both corners. The worst DNL is a third of the 0.5 LSB limit and inside the 0.25 LSB stretch row.

NMOS-only switch fault
~~~~~~~~~~~~~~~~~~~~~~

Written on commit dfda377.

``tests/faults/nmos_only_switch.patch`` plants the slip that the complementary gates were chosen to avoid. Every gate PMOS (xp in kazdel_delay_slice) gets its gate on vdd instead of bitn, so it is held off, and the unit hangs on the line through its NMOS alone. The patch edits the schematic and the layout script together. In the script only the gate net of the slice's PMOS changes, and the device keeps its place and size. The bit complements then run only to their inverters, so their tracks pack into fewer levels and the block is 282.0 um by 79.3 um with 495 fF of wiring, against 82.9 um and 592 fF.

On a copy of commit bfd5d7c with the patch applied, ``make build`` and ``signoff run signoff/kazdel_delay.toml`` give no DRC violation and an LVS match (79 devices, 9 ports), and the planted layout fault is still caught by LVS. The one failure is the element's own full scale, extracted, at 1.60 ps (tt), 2.44 ps (ss_hot), 2.63 ps (ss_cold) and 1.11 ps (ff_cold). In the same copy ``codes`` gives a full scale of 6.5 ps at ss_cold and 3.3 ps at tt, with 13 and 9 good codes, 3 and 7 non-positive steps and a DNL of 3.3 and 3.4 LSB.

To see whether the first edge after a code change hides the fault, a scratch bench (not kept) ran the whole channel with code 0 fired at 3 ns and 7 ns, the bits raised at 20 ns, and code 15 fired at 30 ns and 34 ns, each pulse 2 ns high and 2 ns low. The delay runs from the trigger source's half-supply point to dly's, as in ``delay_block``. It was run with ``signoff sim`` on a scratch configuration holding the project's cells and layout key, so the element is extracted and its neighbours are schematics. Delays in ps:

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - Code 0
     - Code 0, fault
     - Code 15
     - Code 15, fault
     - Full scale
     - Full scale, fault
   * - ss_cold, first
     - 364.0
     - 364.6
     - 549.8
     - 369.1
     - 185.8
     - 4.5
   * - ss_cold, second
     - 364.0
     - 364.5
     - 549.0
     - 366.3
     - 185.1
     - 1.7
   * - tt, first
     - 239.3
     - 239.8
     - 372.8
     - 242.3
     - 133.5
     - 2.6
   * - tt, second
     - 239.3
     - 239.8
     - 372.8
     - 240.9
     - 133.5
     - 1.2

At the trigger's half-supply point of the second code-15 edge, b0's plate (xs0_plate) is at 0.527 V with the fault against 1.077 V without it at ss_cold, and at 0.730 V against 1.200 V at tt. Before the first code-15 edge the faulty plate sits 20 to 24 mV above vdd, which we take to be the rising bit coupling in through the NMOS and keeper gates, no longer offset by bitn falling on the PMOS gate.

The fault shows on the first edge as well. With its gate at vdd the NMOS conducts only once the line is about a threshold below vdd and below the plate, which comes after INV2's crossing. At both corners and on both edges the faulty plate starts to move (50 mV down) only 12 to 30 ps after dly has crossed. A model fitted from either edge of the faulty copy would therefore give a full scale of a few picoseconds, far outside 80 to 240 ps. The review's expectation that the first edge sees the whole unit (Design review, Review of the plan for the drawn element and the model, M2) was not seen in these runs.

The model bench, run with ``signoff sim signoff/kazdel.toml model --corner ss_cold`` on a copy of commit 23feeff with the patch applied and ``make build`` run, fits an effective unit of 1.3 fF (against 40.7 fF without the fault). The model's full scale is 6.57 ps and the transistors' 5.15 ps, so the project row ``model_full_scale_range`` (80 to 240 ps) fails, and the fault is aimed at it. The model and transistors then differ by 27.6 percent, which fails ``model_full_scale`` as well, but only because 1.4 ps is a large share of 5 ps.

Behavioural model
~~~~~~~~~~~~~~~~~

Written on commit 8fe528c.

``models/kazdel_delay.va`` describes the delay element with the cell's ports in two continuous stages. INV1 is a pull-up and a pull-down drive current, each a function of its gate and drain voltages, into the line capacitance C0 + n Cu + n^2 Cq, where n is read from b0 to b3 as a smooth step about mid-supply. INV2 is the same pair of drive currents set by the line and out voltages, into its own output capacitance and whatever the channel hangs on out. The dly reset is a pull-down on out that turns on as in falls. A drive current is k times a softened overdrive raised to a power, over a knee in its drain voltage that widens with the overdrive, with a small output slope. The bank's charge is counted from vdd, so a code change while the line rests moves no charge, as in the slices, where an idle plate is held at vdd.

The ``model`` bench fits the model at each corner from the netlist that signoff simulates there, so the element is extracted:

- DC tables of INV1's current into the line over in and line, of INV2's current into out over line and out with in high, and of the same with the line high over in and out, which gives the reset.
- A transient of the whole channel at each of the 16 codes, with 0 V probes on the element's input and output. The trigger fires once (2 ns high, 2 ns low, the fastest use) so that every plate starts where the gate last left it, and the second edge is measured.
- The line capacitance of a code is the charge that INV1 takes from the line between the start of the input edge and INV2's crossing, read from the DC table along the transient's own path, over the line's swing in that time. The input and output capacitances are found the same way from the probe currents.
- C0, Cu and Cq are a least-squares parabola through the 16 codes. Each pair of drive currents is fitted to its table by Levenberg-Marquardt from three starting shapes. INV2's NMOS stack carries about a hundredth of its PMOS's current, so each side is fitted on its own rail first.
- The fitted parameters go to ``model.spice`` in the run's own folder, and the channel is run again at every code with the model in place of the element. The bench fails if the model does not rest with the line at vdd and dly low, or if either edge gives other than one impulse.

Three failures on the way:

- We first took the capacitance as the small-signal one. At ss_cold an AC run of the extracted element at codes 0 and 15 gives 72.7 fF a unit at 0.54 V on the line, because the gates' junctions and the plate wiring add to the 60.5 fF cmim. The model with that unit crossed late, with 333.7 ps of full scale against 193.8 ps on the transistors (72 percent). The cause is the plate lag (Line stage, plate lag and jitter). When INV2 crosses, the plates are still well above the line, so the line has given up much less charge than a lumped capacitor would. The charge taken along the transient's own path fixes it. The mean unit from code 0 to 15 is then 40.7 fF at ss_cold, 46.6 fF at ss_hot, 51.4 fF at tt and 53.5 fF at ff_cold, and the slowest corner, with the widest plate gap, has the smallest.
- A straight line C0 + n Cu met the row (0.27 to 0.83 percent, ``signoff sim`` of the model bench at the four corners on commit b2fcd57), but its steps shrank with the code while the transistors' grow, so ``make skew`` on commit d632a62 showed the model's pair angles falling (23.4, 21.8 and 20.8 degrees at tt) where the transistors' rise (21.3, 22.3 and 22.6). The measured capacitance is convex in the code (steps of 42 fF at the bottom and 57 fF at the top at tt), because the slower line of a higher code gives the lagging plates more time to follow it before INV2 crosses. The square term carries that, and the model's pair angles now rise as the transistors' do (``doc/skew.rst``).
- The drive current first had its output slope as (1 + lam vd), which changes sign at vd = -1/lam. The operating point found that false rest, with the line at 4.8 V, so the model's first edge started from there, and the bench, which measured only the second edge, did not see it. The slope is now (1 + lam abs(vd)), which keeps the current odd in vd, a known-answer test holds that, and the bench checks the model's rest.

Figures of the ``model`` bench in the whole ``signoff run signoff/kazdel.toml`` on commit 3cfa08f, element extracted, receiver, former and driver schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Full scale, transistors (ps)
     - 140.86
     - 185.25
     - 193.81
     - 104.95
   * - Full scale, model (ps)
     - 140.06
     - 183.83
     - 191.83
     - 105.61
   * - Error (percent)
     - 0.57
     - 0.77
     - 1.02
     - 0.63
   * - C0 (fF)
     - 378.2
     - 370.2
     - 367.6
     - 389.6
   * - Mean unit, code 0 to 15 (fF)
     - 51.41
     - 46.58
     - 40.69
     - 53.49
   * - Plate gap at INV2's crossing, code 15 (V)
     - 0.176
     - 0.256
     - 0.330
     - 0.117
   * - Largest INV1 fit error (percent of the largest current)
     - 2.63
     - 2.80
     - 2.64
     - 2.12

The model's code-0 delay is 2.4 to 2.7 ps early at every corner, and that offset cancels in the full scale. Its endpoint INL is 0.13, 0.20, 0.11 and 0.06 LSB at tt, ss_hot, ss_cold and ff_cold, against 0.26, 0.30, 0.19 and 0.14 on the transistors, because a parabola cannot follow the dip at code 8 or the larger steps of b2. The transistor full scale of this bench is that of the second of two edges 2 ns apart, and it comes within 2 ps of the codes bench, where each code fires once after a long low time.

The model's nodes were compared with the element's at ss_cold and ss_hot, code 15, over both edges of the model bench's transient (a scratch copy of its deck with rx, line, dly and pulse saved). The model rests at vdd on the line and 0 V on dly, and both edges give one impulse. The model's line falls to 0 V without the element's slow tail, because the plates that keep discharging into the element's line after INV2 has crossed are not in it. It also recovers sooner after the falling trigger edge (1.02 V against 0.82 V 0.5 ns later at ss_cold), since its capacitance is the one that the falling edge sees, so dly falls sooner too. The model describes the delay of a rising trigger edge and is not a model of the trigger-history row.

In the same run the planted NMOS-only switch fault was caught by ``model_full_scale_range``: the model's full scale fell to between 2.85 ps (ff_cold) and 6.57 ps (ss_cold).

The table above is from the element at its first drawn size. After the line was scaled by 2.2 (Line scaled for its jitter), the whole ``signoff run signoff/kazdel.toml`` on commit 3692833 gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Full scale, transistors (ps)
     - 141.13
     - 184.19
     - 191.54
     - 105.76
   * - Full scale, model (ps)
     - 139.17
     - 180.97
     - 188.09
     - 105.89
   * - Error (percent)
     - 1.39
     - 1.75
     - 1.80
     - 0.12
   * - C0 (fF)
     - 726.4
     - 712.3
     - 707.4
     - 746.6
   * - Mean unit, code 0 to 15 (fF)
     - 106.9
     - 96.5
     - 84.1
     - 111.8
   * - Plate gap at INV2's crossing, code 15 (V)
     - 0.186
     - 0.267
     - 0.343
     - 0.124

The error grew from at most 1.02 to at most 1.80 percent and stays inside 5. The planted NMOS-only fault in the same run takes the model's full scale to between 2.84 ps (ff_cold) and 6.15 ps.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

Written on commit cd34f7d.

``make sensitivity`` on commit bf1c4f4 ran ``codes`` at tt over the supply at 27 C and over the temperature at 1.2 V, with the element extracted. The supply slope is what the review of the first landing found on the schematic, about 0.6 ps per mV at code 0 and 0.7 ps per mV at code 15. The temperature result was not expected from the plan's R x C picture. The full scale falls from 148.2 ps at -40 C to 133.8 ps at 85 C (-0.116 ps per kelvin), and the code-0 delay moves by only 4 ps, although the rppd body has a small temperature coefficient (170 ppm per kelvin in the kit's model).

``delay_block`` at tt with ``--at temp=-40,27,85`` on the same commit shows the cause. At code 15 the line is at 0.493 V (-40 C), 0.527 V (27 C) and 0.565 V (85 C) when dly crosses mid-supply, so INV2 crosses sooner on the slow line edge when hot. The plate gap falls from 0.205 V to 0.150 V over the same range, so the plates follow the line more closely when hot, which alone would lengthen the delay. The crossing point outweighs it. The element's own full scale goes from 141.5 ps to 126.0 ps. Every corner meets its rows, so nothing was changed, and the datasheet gives the slopes.

Line scaled for its jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 1f78a53.

With the whole specification built, the line stage's own budget (``jitter_line_stage``, 100 fs) was the one row still missed, at 139.4 fs (ss_hot) and 102.8 fs (ss_cold) on the extracted element. For a fixed R x C the stage's jitter falls only as the square root of the line capacitance (Line stage attempts), so the line was scaled by 2.2 and R x C was kept:

- The unit is 121 fF (cap_cmim 8.93 um square), and the gate's NMOS and PMOS are 5.28 um and 17.6 um.
- The keeper is 1.32 um. At 0.6 um, a plate left low by a code change did not get back to vdd within the 2 ns low time, which the waveform review of the scaled line showed at the slow corners.
- INV1 is a 105.6 um PMOS over about 32 ohm of rppd (35.2 um by 4 um) and a 176 um NMOS over about 63 ohm (35.2 um by 8.2 um, re-centred for the full scale).
- The bit inverters are 2.2 times wider. INV2 and the dly reset are unchanged.
- The receiver's stages 2 to 4 are 2.2 times as wide (its output PMOS 132 um), for the larger INV1 gate. Its input stage is unchanged, so the input charge row does not move.

The factor was chosen from scratch runs of the jitter bench at ss_hot, which are not kept. Before the layout was redrawn, the line stage was 96.0 fs for a factor of 2.0, 93.8 fs for 2.1, 91.7 fs for 2.2 and 86.2 fs for 2.5, with the receiver unchanged. With the layout redrawn and extracted it was 96.9 fs for 2.1 and 95.2 fs for 2.2, so the drawn wiring costs about 4 fs. We kept 2.2, which leaves about 5 fs.

The whole ``signoff run signoff/kazdel.toml`` on commit 3692833 ends SIGNOFF PASS, and ``signoff run signoff/kazdel_delay.toml`` passes DRC, LVS, the element's own full-scale row and the layout fault. Extracted element, before (commit 3cfa08f) and after:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Line stage jitter (fs), before
     - 91.2
     - 139.4
     - 102.8
     - 57.5
   * - Line stage jitter (fs), after
     - 62.7
     - 95.1
     - 69.2
     - 39.7
   * - Channel jitter (fs), before
     - 148.5
     - 219.8
     - 153.2
     - 100.1
   * - Channel jitter (fs), after
     - 130.8
     - 190.9
     - 130.7
     - 92.4
   * - Full scale (ps), before
     - 140.8
     - 186.2
     - 194.5
     - 104.9
   * - Full scale (ps), after
     - 141.1
     - 185.0
     - 192.1
     - 105.7
   * - DNL (LSB), after
     - 0.137
     - 0.157
     - 0.119
     - 0.090
   * - Endpoint INL (LSB), after
     - 0.305
     - 0.415
     - 0.309
     - 0.174
   * - Delay shift against a long low (LSB), after
     - 0.003
     - 0.056
     - 0.043
     - 0.002
   * - Receiver edge (ps), after
     - 25.1
     - 36.9
     - 33.9
     - 17.4

The code-0 delay at tt went from 410.3 ps to 431.1 ps, and the INL bow grew by about a third. The average supply power at tt went from 0.624 to 0.925 mW at code 15 (limit 1.5 mW). The element is 354.1 um by 95.4 um (33791 um^2, from 23377), and its wiring holds 812 fF, 149 fF of it on the line (from 592 and 90 fF).

The model bench's transistor runs at ss_cold and ss_hot were read node by node over both edges (in, line, b0's plate, dly, out). Before the measured edge the line and b0's plate are within 4 mV of vdd at ss_cold and 5 mV at ss_hot, and dly is back at 0 V 1.5 ns before it. The falling trigger edge pulls the line about 50 mV below ground through INV1's gate-drain capacitance, and it recovers from there.

Two effects of the scaling were seen and left, because no row moved. The unchanged receiver input stage now drives a wider stage, so rx falls 0.50 ns after the falling trigger instead of 0.41 ns, and the former's b crosses mid-supply 0.05 to 0.09 ns after the next rising edge at the slow corners, still 0.36 ns before a falls (0.48 ns before the scaling). At code 0, inb is still at 0.33 V (ss_cold) and 0.46 V (ss_hot) when dly passes 0.1 vdd (0.19 and 0.33 V before), so the reset is not fully off as INV2 switches. Already on the element at its first drawn size, the line passed 0.9 vdd 34 ps before inb crossed mid-supply at code 0, so the reset never turned off before the line fell, as an earlier note in Trigger timing and reset has it.

Not repeated on the scaled line: the 100-sample ``make mismatch`` run (its figures in the datasheet are from commit 223d109, and the whole run's 20 samples at tt give a worst DNL of 0.146 LSB), the crossings outside the four corners, and the element-temperature scratch run of the datasheet's supply and temperature section.


Redrawn element, former reset and pull-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 0cf3828.

Failures and fixes:

- The drawn element held only on a capacitance-only extraction. Every strap and drop was one via (9 ohm for Via1 to Via4, 15 to 17 ohm for a contact) on a 0.4 um track, so about 86 ohm lay between xr2 and xp1's sources and 79 ohm between xn1's sources and xr1, against 32 and 63 ohm of rppd. On an RC extraction the full scale was 354.1 ps at tt and 457.0 ps at ss_cold, against 134.2 and 184.2 ps. The element was redrawn with via and contact arrays on every current path, INV1 as one stack with its resistors, and the line on a wide trunk. The RC full scale is now within 4.6 percent of the capacitance-only one.
- The first redraw had shorts that LVS found: in to vdd (a well-tap via stack on the in spine), inb to vdd and to bn3 (a Metal3 crossing and a via box too wide), and out to stack1 and stack1 to stack2 in INV2's stack (crossing Metal3 jumpers). Each was moved apart. DRC found pSD notches between the slice PMOS and keeper, adjacent via arrays read as one large array, missing well taps and a Metal1 gap at the ring ties.
- The former reset b through the 0.5u xp2 into d2 and the 1u xn3 into the NOR's gates. At the slow corners 1.8 ns low gave +0.14 LSB of history and 1.6 ns low gave no impulse on a code-0 edge after a code-15 edge (14 of 16 edges with the timing bench at 1.6 ns low). A 1u PMOS from dly now resets d2 as soon as dly falls. A 0.5u device failed at 1.6 ns (0.10 LSB at ss_cold, code 0), and a 2u one cost 1.3 ps of delay and 4.7 ps of width. Widening xn3 to 2u alone added 7 ps of width at ss_cold.
- The faster former reset uncovered the element's own line recovery. Its late reset had added about +5.8 ps on a code-15 edge after a code-15 edge and hidden a -4.3 ps (ss_cold) and -4.8 ps (ss_hot) shift of the line's crossing. At 1.6 ns low the history was 0.338 LSB at ss_cold and 0.389 LSB at ss_hot. In a scratch copy the line was 23.5 and 25.1 mV short of vdd at the next edge with xr2 at l=4u, 11.5 and 13.3 mV at 3u, and 4.4 and 5.7 mV at 2u. xr2 went to l=2u (about 16 ohm), which gives 0.028 and 0.042 LSB. The line stage's jitter at ss_hot rose only from 93.2 to 94.7 fs against its 100 fs budget, so no other change was needed.
- The rows kept their margins on the redrawn element without re-centring the pull-down (``codes`` on commit 416b82d: full scale 196.0 ps at ss_cold and 108.8 ps at ff_cold; receiver edge 24.6 ps at tt, where it was 25.1 ps).

The former's reset added +0.5 to +0.7 ps to the code-0 delay and +0.9 to +1.2 ps to code 15, and 1.2 to 2.6 ps to the impulse width (``impulse`` and ``codes`` at every corner on commit 478f258, before and after). Its PMOS fights xn2 for about 0.5 ns after dly falls, at about 115 uA peak, 36 fC a cycle or about 3.9 uW at 100 MHz.

Measurement tests
~~~~~~~~~~~~~~~~~

Written on commit 4e54e49.

One-line breaks planted in a scratch copy of the measurement package passed all 116 tests before this work. The review's seven breaks and 20 more are now caught (table in the design review). Two findings on the way:

- pytest's approx adds an absolute tolerance of 1e-12 even when rel is given, so a figure in seconds or farads passed at almost any value. Every such comparison now has abs=0.
- doc/datasheet_tables.py put the project root first on the import path, so a scratch copy of the package on PYTHONPATH was not the one tested. The tests now import the package on the path.

Serial code register flow
~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 722cd1b.

Failures and fixes:

- Yosys's slang frontend stopped on the trims' register, an ``always_ff`` on the falling trig edge and the falling rst_n with an ``if`` and no ``else``. It models an asynchronous load only as an if-else pair. The register now holds its value in an explicit ``else``, which changes nothing in simulation.
- With its next state equal to its own output and the reset as its only load, the trims' register is constant after reset, and synthesis replaces it by tie cells at mid-scale. The 24 trim outputs are listed as constant outputs in ``signoff/kazdel_ctrl.toml``, and its rtl check still proves all 91 registers of the RTL, the trims included, against the netlist. Once the calibration writes the trims they become flip-flops again, and their read-back into the shift register then needs its own crossing entry (quasi-static data).

Seen and left:

- The codes settle 1.03 ns after the falling trig edge at the slow corner, 0.33 ns of it in the trig clock tree. With the 1.5 ns code setup that the channel's timing bench proves, a code change needs trig low for about 2.5 ns. The four-channel macro must either state that low time for the cycles where a code changes or show a shorter code setup on the channel.

Fill exclusion, wiring resistance and code hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit ce8acfe, for the layout of commit a6fbb63.

Failures and fixes:

- The kit's nofill layers hid most of the element's wiring capacitance. Magic reads each nofill datatype as an obstruction tile on the plane it blocks, and such a tile shields every capacitance that crosses it. With nofill over the array and over INV1, the slices and the line, the line's extracted wiring was 18.8 fF and ``out``'s 1.5 fF; with the same GDS stripped of nofill they are 296.4 and 17.0 fF, and the code-0 delay of ``delay_block`` at tt went from 246.1 to 274.7 ps (full scale 133.0 and 134.5 ps). Stripping only the Activ and GatPoly nofill changed little (line 19.3 fF), and those two alone over the same areas give 293.2 fF (code 0 at 274.3 ps), so the metal obstructions did it all. The same fault is described for this kit as "Magic conflates fill block and obstruction layers" in the IHP Open PDK's issues. Every whole run since the array first carried nofill was extracted this way, so their figures were too optimistic on the code-0 delay and on the line's load. The element now carries the Activ and GatPoly nofill (commit f419b65), and ``make build`` writes the metal nofill into a placement view around it. The pending list says that signoff does not check that view.
- On the honest extraction the timing bench at ss_hot gave 0.185 LSB of history at 1.6 ns low, where 0.042 had been seen. The code-0 edge after a code-15 edge came 2.3 ps late. Each code change came 0.15 ns after the falling edge, while the plates were still low, and the slices that turned off were left to their 1.32u keepers, which recharge them slowly. The likely path onto the line is the 10 fF or so from each left-column plate to it, which the nofill had hidden. No run isolated it. With the change at 0.6 ns the shift is 0.63 ps, so the stated hold went from 0.2 ns to 0.75 ns and the bench changes the codes at 0.6 ns. ``timing`` at the four corners then gives 0.0151 (tt), 0.096 (ss_hot), 0.0836 (ss_cold) and 0.0425 LSB (ff_cold). At ss_hot the worst is a code-15 edge after a code-15 edge at 1.6 ns low, 1.2 ps early, so it comes from the line's recovery and not from the hold. With 1.76 ns low (a 2.2 ns low time less 20 percent) it is 0.051 LSB at ss_hot and 0.060 at ss_cold (scratch copies of the bench).
- The high-resistance style's miss in ``make rc`` was worked on twice. The trunk's layer change was made twice as wide and two cuts deep, INV1's drain connection wider and every joint of the bit wiring two cuts (commit 9f585fc), and the vss plate was spread over the lower resistor's body (commit a6fbb63). Together they took the full scale at ss_cold from 8.5 to 6.2 percent over the capacitance-only figure and the DNL from 0.233 to 0.154 LSB. Without nofill the figures are 6.0 percent and 0.135 LSB. The next step is Metal4 along the whole trunk, which needs the left column's plate routes moved off it. The miss stays in the pending list.

The internal nodes were read at ss_hot in the 1.6 ns low run, in a scratch copy of the timing bench that also writes the line, dly, rx, bn0, b3, a left and a right plate, inb, INV1's source and pull-up nodes and the former's a, d2 and pulse (commit ce8acfe). 100 ps before each rising rx edge, the line is 3.5 mV short of vdd after a code-15 edge at code 15, which is the -1.2 ps of the worst history figure. After a change to code 0, the turned-off plates stand 92 mV (left column) and 86 mV (right column) below vdd, recharged by their keepers only, and they reach vdd about 2 ns later. The former's a and d2 are within 25 mV of vdd before every dly edge, and every other node switches rail to rail. The same copy at ss_cold gives 2.5 mV on the line and 106 and 99 mV on the plates. There the line swings from -0.139 to 1.246 V, and bn0 from -0.259 to 1.416 V, kicked through the gates of its slice as the line moves, which forward-biases its inverter's drain junctions for a moment.

Seen and left:

- On the honest extraction the line stage's jitter at ss_hot was 100.06 fs against the project's 100 fs budget (whole run on commit e9d56ad), where 94.7 fs had been seen, and with the Activ and GatPoly nofill back in the element (3 fF less on the line) it is 100.00 fs as printed, met with no margin (``jitter`` at ss_hot on commit f419b65). The 274 fF of wiring that the metal nofill had hidden are on the line, and the stage's jitter grows about as the square root of its capacitance. The pull-up's resistor would lower it, but a longer xr2 slows the line's recovery, and the history row at 1.6 ns low keeps only 4 percent at ss_hot, so both rows sit at one corner of the same trade. The line's 93 fF of coupling to INV1's source and pull-up nodes is the part to draw away.
- The serial code register's codes reach its pins 1.02 ns after the falling trig edge at the slow Liberty corner (``signoff run signoff/kazdel_ctrl.toml`` on commit 926ddc1), 0.35 ns of it in the trigger's clock tree and 0.2 ns in the setup uncertainty. A first budget of 1 ns after the fall, for a 2 ns low time, was missed by 6 ps, and a tighter repair margin could not close it. The SDC now gives the codes 1.2 ns, and the macro states 2.2 ns of low time.
- At the fast Liberty corner the codes leave 0.53 ns after the fall, earlier than the channel's 0.75 ns hold, which is set at the slow corners. At ff_wcs_cold a change 0.15 ns after the fall gave 0.052 LSB (``make crossings`` on commit 926ddc1, before the hold changed), so a die at the fast corner holds. The macro bench must show this with the register and the channels on one corner.

Model from the element's devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 42a75ca.

The model no longer takes anything from a transient delay, so its full-scale row is a prediction (datasheet, Behavioural model). The figures below come from scratch runs of the model bench's functions on the extracted netlists and headers that the CI run on commit 22a6b13 left at each corner (the element has not changed since), with the channel at codes 0, 7, 8 and 15 or at all 16 codes, and ``signoff sim signoff/kazdel.toml model --corner tt`` on commit 43365ae (1.21 percent) for the last check.

Failures and fixes on the way:

- The first cut had the plates and the gate's DC table but no pin loads and a constant coupling from in to the line. It was 3.7 percent long at tt and 5.2 percent long at ss_hot, slow at every code 15. b3's pin dipped to 1.10 V at tt as the line fell, against 1.13 V on the element, because the pin's own load (mostly its complement inverter, 232 fF for b3) was missing and the coupling to the pin was all on the line. The pins now carry their measured loads, and b0's pin is driven with line and plate held, which shows that 3.3 to 4.5 fF of each slice's coupling goes to the plate and only the step as the NMOS turns on goes to the line.
- INV1's coupling from in to the line runs from 133 to 296 fF at tt as its NMOS leaves saturation, so a mean put 20 to 28 fF too much on the line between 0.6 and 0.8 V. It is now a step in v(in, line), fitted over the line's and the input's sweeps.
- b0's plate driven with the line held showed 7.9 to 8.7 fF to the line, and 8.7 fF with the gate off as well, so it is wiring and not the gate's channel. Taken as the channel, on only while the gate is on, it put the code-0 delay 12 to 19 ps late. Taken as always there but also subtracted from the plates, it made code 15 6 to 12 ps early. A bit turned on takes that coupling off the line's load, because its plate then follows the line, so the gain in line capacitance understates the plate by it. With the plates corrected by it, an AC run of the model and of the element at code 15 agree within 2 fF above 0.8 V at tt, and code 0 is within 0.3 ps at every corner.
- INV2's pull-up was 10 to 17 percent weak at ff_cold where out starts to rise (line 0.66 to 0.83 V), because a power law with a knee could not follow both its onset and its strong inversion. The drive now has barrier lowering (the gate drive grows with the drain voltage) and a mobility term, and INV2's fit error fell from 1.1 to 0.5 percent.
- With the output slope and barrier lowering free to go negative, the current turned over at drain voltages far outside the supply, and the operating point found a false rest with the line at -30 V (tt) and -81 V (ff_cold). Those terms are now fitted as logs and stay positive, as the output slope alone had been since the false rest at 4.8 V of the first model.
- At ss_cold the gate's NMOS fit stopped with its width on the 15 mV bound and a 4.8 percent error, the mobility and barrier terms trading against the threshold. Each start is now fitted with those two held small and then with everything free, and a share of relative error lets the subthreshold tail set the width. The gate's fit error is then 1.1 percent and no parameter is on a bound.
- The first whole run (CI on commit 6b8c418) failed on the NMOS-only fault. With the gate's PMOS held off, a plate stops following the line above about 0.8 V, so the pin's gained coupling less its plate coupling is -3.5 fF a slice there, the step fitted through it ran its level to zero, and the floor of 1 aF that a capacitance must clear, added for a plate lost to rounding, refused the build. The bench crashed instead of failing the row on a figure. The step terms are fitted as logs and are now left out of that check. At ss_cold the fault then gives a model full scale of 7.77 ps (``signoff sim`` on a patched copy of commit e63afde).
- The gate tables at three gate drives were first stacked with their voltages in another order than their currents, so every fit with more than one drive failed at 68 to 90 percent. It was a slip in the bench and not in the element. The tests now build known tables with unequal drives.

Figures at the last step, all 16 codes (scratch runs as above):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Full scale, model against element (percent)
     - -1.21
     - -1.86
     - -1.86
     - -1.08
   * - DNL, element (LSB)
     - 0.135
     - 0.145
     - 0.118
     - 0.091
   * - DNL, model (LSB)
     - 0.177
     - 0.184
     - 0.180
     - 0.142
   * - Largest per-code difference (ps)
     - 2.69
     - 4.46
     - 4.44
     - 1.96

The model's steps grow with the code from 0.82 to 1.10 LSB at tt where the element's grow from 0.87 to 1.06, so the DNL misses the 0.05 LSB target at ss_cold (0.062). The plate gap at INV2's crossing at code 15 and tt is 0.191 V on the model against 0.183 V on the element, and the line crosses at 0.506 against 0.511 V. The model's kick at the input edge is 10 to 15 mV lower than the element's at every corner, because the step in v(in, line) is fitted mostly where the line falls. Built at tt and run at 1.08 and 1.32 V, the full scale is 1.5 and 1.1 percent short, and its supply slope is -0.095 ps/mV against -0.099 on the element. At -40 C and 85 C the nominal build is 5.5 and 3.4 percent off, which the build at each corner covers.

With the gate PMOS held off (the planted fault, ``signoff sim`` at tt on a patched copy of commit c6efb63 with the handling of a gate device that does not conduct, which commit 42a75ca added), the gate's PMOS table carries under 1 percent of the NMOS's, the bench takes it as off, and the model's codes step by about 0.2 ps, as the element's do by 0.3 ps. In the fault run of the CI on commit 5061a94 the model's full scale is 3.97, 7.70, 7.77 and 1.98 ps at tt, ss_hot, ss_cold and ff_cold, against 5.33, 9.43, 9.01 and 3.18 ps on the element.

Fill exclusion in the signed element
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written on commit 0c478a0.

- Failure: the metal nofill was drawn only in a placement view beside the element, which signoff's DRC and LVS never read, and the pending list held it open with its cause put on the kit's Magic technology. The element signed was not the element to be placed.
- Cause: the metal nofill had been taken out of the signed element because Magic reads each metal nofill layer as obstruction tiles that shield the capacitance across them. ``signoff extract`` on commit 0c478a0 gives 18.8 fF on the line and 387.6 fF of wiring in all with the metal nofill drawn, against 293.2 and 1,246.5 fF without it. That bears only on which netlist is simulated, not on which layout is signed.
- Fix: the signed element carries every nofill layer, and DRC and LVS pass on it (``signoff run signoff/kazdel_delay.toml`` on the working tree of commit 0c478a0, with its layout fault caught). ``make layout`` writes the same element without its metal nofill beside it, ``make element`` has ``signoff extract layout/extraction.toml`` write that view's netlist, and both configurations give it as the element's ``extracted`` netlist, which signoff holds to the schematic. The netlist is the same, byte for byte, as the one the CI run on commit c4e1240 simulated, and the delay element's own full-scale row gives 100.532 ps in both runs. The wrong-bit layout fault now only redraws, because the extraction stops at the mismatch that LVS must report. ``make rc`` extracts resistance from the same view. The pending row is removed.

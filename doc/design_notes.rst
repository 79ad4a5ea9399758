Design notes
============

Each design failure met so far, with its cause and fix, and the plan's budgets that simulation replaced. Figures are from the schematic (kit devices with the kit's junction estimates and cparasitic wire loads), run with ``signoff sim signoff/kazdel.toml BENCH --corner C`` unless a note says otherwise. The crossings named below were run once, outside CI, from a copy of the bench's run deck with its corner lines edited.

Delay element
-------------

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
-------------------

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
------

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
--------------

The jitter bench biases every leading-edge stage at its switching threshold through its own block's input, with b held low in the former (see the review table). With the blocks as first designed the channel gave 265.5 fs at ss_hot against the 250 fs limit, and 171 to 180 fs at the other corners. The largest shares at ss_hot were the line stage (151 fs), the driver's first stage (115 fs), INV2 (98 fs), the NOR (89 fs) and the receiver's first stage (86 fs). The attempts, all at ss_hot on the schematic:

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
---------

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
--------------

- ngspice's per-device noise total of an OSDI device (PSP MOS, r3_cmc rppd) is not the sum of its parts and can exceed the whole output noise. The jitter bench sums the device's component entries instead, and fails when they do not add up to onoise_total within 1 percent.
- Biasing a deep inverter chain from the trigger alone needs sub-nanovolt resolution at the input, below what the operating point resolves. The jitter bench biases each block through its own input instead.
- At ss_hot the codes transient crawled at 21 ns with "timestep too small" on vdd#branch, and with a smaller step it finished but wrote repeated time stamps at ten digits. Every run now has rshunt=1e12 (a 1 pA load at 1 V), and the decks write their data with 15 digits. The data reader still fails on a time scale that does not rise.
- The stand-ins used while the blocks were designed in parallel hid interactions (driver narrowing, INV1's input charge), so every block figure is taken again with the real neighbours before it is quoted.

Trigger timing and reset
------------------------

INV2 pulls dly down through three 0.15u NMOS in series, which keeps its trip point high but makes it too slow to reset dly in the trigger's low time. A reset NMOS (xnr, 1u) now pulls dly low while the trigger is low. Its gate inb is made from the delay element's own input by a small N-heavy inverter (0.5u PMOS, 1u NMOS), so inb falls early on the rising edge and the reset is off before the line falls far enough to turn INV2's PMOS on. On the falling edge the reset fights INV2's PMOS until the line has risen, and dly falls as the line passes about 0.7 V.

In a scratch copy of the bench at ss_cold and ss_hot, inb is below 0.1 vdd while the line is still at 0.99 V or higher, and dly starts to rise 59 ps (code 0) to 250 ps (code 15) later. After a falling edge dly is below 0.1 vdd within 0.66 to 0.98 ns.

The ``timing`` bench runs the whole channel at 100 MHz, once at 20 percent duty (2 ns high, 300 ps edges from 40 ohm) and once at 80 percent (8 ns high, 150 ps edges from 50 ohm). Each run fires code 0 from the operating point and code 15 after 20 ns low as the long-low references, then six edges at 100 MHz with codes 15, 15, 0, 15, 0, 15, changing the code 100 ps after each falling edge. The LSB is the endpoint LSB of the two references. The stray figure is the highest output outside the impulses, where each impulse is taken from one width before its half-peak rise to one width after its half-peak fall.

Failures and fixes:

- With INV2's stack alone, ss_cold and ss_hot gave an impulse on the first edge only. In a scratch run without xnr (80 percent duty) dly was still at 1.06 V (ss_cold) and 0.98 V (ss_hot) at the next rising edge, and edges 2 and 3 gave no impulse. With the reset path dly is 1.5 mV and 1.7 mV from ground at that point, and every edge gives one impulse at every corner.
- The first-cut inverter (1u PMOS, 0.5u NMOS) tripped at 0.55 to 0.69 V of in, so at ss_hot and code 0 the line was below 0.9 vdd 3 ps before inb crossed half supply. The inverter is now N-heavy and trips at 0.49 to 0.59 V. The reset path adds about 1.2 ps to every code (its load on rx and its drain on dly) and moves the full scale by less than 0.2 ps.
- The jitter bench biases the delay element through its input, which sits near INV1's threshold, and there the reset was fully on (inb at 1.06 V at ss_hot). INV2 then reached its threshold with the line at 0.52 V instead of 0.74 V, and the bench gave INV2 132 fs and the line stage 110 fs. On the leading edge inb has fallen before dly moves, so the bench now holds inb low, as it already holds the former's b. At ss_hot this gives INV2 81 fs, the line stage 140 fs and 235.5 fs for the channel.
- The history row is missed at tt, ss_hot and ss_cold (table below). INV1's pull-up now runs through an rppd (w=16u, l=8u) for the line stage's jitter. At ss_cold, code 15, 80 percent duty, the line rises to 0.66 V in 0.4 ns after the falling edge, stays near 0.7 V while the plates recharge, and is still 63 mV short of vdd when the next edge comes (plates 68 mV short). The code-15 delay is then 22.4 ps (1.72 LSB) early. The reset plays no part in this, since dly is within 2 mV of ground. The pull-up belongs to INV1, which is not changed here. The attempts below were run on scratch copies of the cell.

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

Widening INV1's PMOS to 48u with the present resistor gave -0.47 LSB at ss_cold. Widening the gates' NMOS to 2.4u made the shift worse with the present pull-up (-1.93 LSB at ss_cold) and with rppd w=64u l=8u (-0.122 LSB at ss_hot), and rppd w=128u l=8u with that NMOS gave -0.050 LSB at ss_hot. Rows marked "whole bench" are the ``timing`` bench's worst shift, and the others are edge 2 of its 80 percent run (code 15 after code 15), from a shortened scratch copy. With rppd w=32u l=2u (the squares of w=128u l=8u) the whole bench gives -0.001 LSB at tt, so the history row would be met at every corner for 5 fs more channel jitter at ss_hot. We propose that change to INV1 and have not made it here.

At ss_cold and ss_hot the channel's transient could stop with "timestep too small" on vdd#branch. The impulse bench with its trigger from 40 ohm with 375 ps ramps at 100 MHz and 50 percent duty, codes 0, 15, 15, 0 and ``tran 1p 40n 0 2p``, stopped at 18.0 ns at both slow corners on this commit and the one before it. The cause is in the simulator's time base, not in a node of the channel:

- With a separate ideal supply for each block, the run stopped with the same step, naming whichever block's supply was an ideal source. The receiver alone into 200 fF stopped the same way.
- With the supply as a 10 mohm Norton source the run went through, but its step still fell to 1.15e-21 s at 18.0 ns. The same trigger into 40 ohm and 8 fF showed the same 1.15e-21 s step at 18.0, 23.0 and 28.0 ns.
- The last time point before 18 ns was 17.99999999999885 ns. Long runs of 2 ps maximum steps accumulate rounding, so the corner of the pulse source is left a 1.15e-21 s sliver ahead, which ngspice steps onto because it is wider than its minimum step. On that step the capacitance on vdd acts as a conductance of about 1e8 S, so rounding in the node voltages moves the supply current by nanoamperes, and the current never meets its 1 pA tolerance at the slow corners.

The ``timing`` bench therefore drives the trigger and the code pins with tanh-shaped edges of the same 10 to 90 percent times, which have no corners and set no breakpoints. That reproduction with such a trigger ran through at both slow corners with no step below 1e-14 s. The 20 percent duty run keeps the 300 ps edges from 40 ohm. The codes, impulse and power benches still use pulse sources and could meet the same sliver on a later change. The codes bench already does when it is run with 20 mismatch samples at ss_hot (``signoff sim`` with its default samples, a combination that no row signs off). Four of the 20 samples stopped at 21.0 ns, where a trigger ramp starts, with the same message.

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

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

Layout of the delay element
---------------------------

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

The block is 277.9 um by 82.9 um (23,039 um^2, kazdel_delay.area_um2). Magic's extraction holds 582.7 fF of wiring in all (kazdel_delay.wiring_fF, ``signoff run signoff/kazdel_delay.toml``). The line's own share, summed from the coupling capacitors on it in ``build/extracted/kazdel_delay.spice``, is 80.7 fF, of which 13.5 fF is to source, most of it between xn1's strips. in carries 13.8 fF. Each plate carries 6.9 to 15.3 fF of wiring, more for units in the upper rows, whose Metal4 drop under the array is longer.

Effect of extraction at tt. The schematic no longer carries the 20 fF line estimate, so the schematic column is the element without any wiring. The schematic figures come from ``signoff sim signoff/kazdel.toml BENCH --corner tt --schematic`` (``--samples 0`` for codes), the extracted ones from one whole ``signoff run signoff/kazdel.toml`` on the final layout.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - Full scale, codes
     - 144.1 ps
     - 142.6 ps
   * - DNL, codes
     - 0.171 LSB
     - 0.157 LSB
   * - Code-0 delay, trigger to impulse, codes
     - 408.1 ps
     - 425.8 ps
   * - Full scale, delay_block
     - 137.7 ps
     - 136.4 ps
   * - DNL, delay_block
     - 0.192 LSB
     - 0.176 LSB
   * - Channel jitter at code 15
     - 165.3 fs
     - 160.9 fs
   * - Line stage jitter
     - 87.5 fs
     - 87.5 fs
   * - INV2 stage jitter
     - 84.0 fs
     - 74.9 fs

The line's wiring moves the code-0 delay by 16 to 18 ps and the full scale by less than 2 ps, because it adds the same charge at every code. The plate wiring adds to the switched units, but the full scale does not grow with it, and the DNL falls. The jitter bench runs on the flat extracted netlist as it stands, since the nets it tells devices apart by keep their names there. At the stage after the line it finds 100 upstream devices in the extracted element (every finger drawn as one device) against 49 in the schematic, the same devices. ``test_upstream_on_extracted_netlist`` holds the bookkeeping to this on a small netlist written in the same style. In the same whole run the codes bench gives 185.3 ps (ss_hot), 193.4 ps (ss_cold) and 107.2 ps (ff_cold) of full scale, with DNL of 0.166, 0.112 and 0.108 LSB, and the channel jitter at ss_hot is 234.0 fs. Its verdict is OPEN, with only the pending rows failing (model_full_scale, which has no bench yet, and jitter_line_stage at 108.2 fs at ss_hot). The element's own row, in a whole ``signoff run signoff/kazdel_delay.toml``, gives 136.4 ps (tt), 178.1 ps (ss_hot), 187.4 ps (ss_cold) and 101.7 ps (ff_cold) of full scale, extracted, and that run passes with the planted layout fault caught by LVS.

Failures and fixes:

- The first cut put every device in its own cell with its own tap, which made the block 351 um wide. The line carried 125 fF of wiring and 23 fF of it coupled to in, whose track ran beside it. Shared taps, paired slices and the line on the track next to the row with an empty track beyond it brought the block to 278 um and the line to 81.6 fF (80.7 fF in the final layout).
- A well tap shorter than its well failed NBL.a. The deck generates a buried layer under wide NWell, and it met the tap's own buried layer in a notch under 1 um. Every well tap now runs the full height of its well, 1 um wide.
- Ring bars that overlapped at the corners merged their contacts into bars (CntB.a1, CntB.b, CntB.h1, M1.c1). The side bars now stop at the top and bottom bars, and a Metal1 strip along each side closes the notch that this left (M1.b).
- Lone Metal2 pads inside Metal1 to Metal3 stacks and one-strip source or drain bars were under the 0.144 um^2 Metal2 area (M2.d). Stacks get a 0.29 by 0.52 um pad, and a one-strip bar is stretched away from its neighbour.
- The array's lanes and centring put Metal3 to TopMetal1 off the 5 nm grid, and in the resized copy a wire whose edges were snapped one by one came out 0.195 um wide (M2.a). Every coordinate and every wire centre is now snapped before drawing.
- With the reset inverter at the far end of the line, as first drawn, in ran the whole row and carried 30.8 fF of wiring. The receiver's edge at INV1 then missed both of its rows in a whole ``signoff run signoff/kazdel.toml``: 31.7 ps at tt (limit 30 ps) and 47.8 ps at ss_hot (limit 45 ps), against 27.5 ps and 40.5 ps on the schematic (``receiver_block``). xpi and xni now stand beside INV1 and only inb crosses the row to xnr, which took in to 20.6 fF (30.0 ps and 45.1 ps, still over at ss_hot). in on the track after the line, with an empty track beyond it, took it to 13.8 fF, and the edge to 29.0 ps (tt) and 43.6 ps (ss_hot), extracted.
- The Metal5 bars that join the bottom plates stopped 0.085 um short of the ring's via stacks, so LVS found the 15 bottom plates off vss and DRC found the gap (M5.b). The bars now reach over the stacks.
- The codes transient on the extracted element stopped with "timestep too small" on vdd#branch at 21 ns (tt), at the start of a trigger edge while the circuit was quiet. It still stopped without any coupling capacitor, without the drawn junction areas and with the older sparse solver. With the other devices taken from the schematic, it ran when INV1 or INV2 alone was extracted (finger by finger) and stopped when both were. The cause was not found beyond that. trtol=1 in the [spice] options of both configurations tightens the truncation-error step control, and the codes runs complete at all four corners. A larger abstol, itl4=100, maxord=2 and trap integration did not help.

Design review
=============

The plan was read by reviewers with no part in it, who worked concrete cases through it on paper. Nothing was simulated at review time. The table keeps each finding with its fix and the test or run that now covers it. A second round of cases, also found by reading, follows in its own table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An inverter-limited line spreads about 3.06 times from ss_hot to ff_cold, wider than the 3.00 window of the full-scale row.
     - serious
     - INV1 pulls the line down through a kit rppd resistor, so the delay is an R x C discharge to a fixed fraction of vdd and spreads with R and C only.
     - ``delay_block`` and ``codes`` at tt, ss_hot, ss_cold and ff_cold. The crossings (ss with bcs passives, ff with wcs, ff at 1.08 V and 85 C) run once outside CI (design notes).
   * - R2
     - A 9.8 fF unit with 0.6 mA of drive gives 53 ps full scale at ff_cold, and cutting the current raises the line jitter.
     - serious
     - The unit and the pull-down resistor are sized together for the R x C full scale.
     - ``delay_block`` full scale and ``codes`` at every corner.
   * - R3
     - The drawn delay element is flat, so INV1 and INV2 cannot be simulated alone, and a line biased at INV2's trip point books the amplified line noise to INV2.
     - serious
     - The jitter bench biases whole blocks through their inputs and takes a stage's own noise as its output noise less the power of the devices upstream of it, from ngspice's per-device summary. Devices are told apart by the nets their channels touch, which survive extraction.
     - ``jitter`` at every corner, with one figure per stage, run on the flat extracted element since it was drawn. Known-answer tests of the summary reader, the upstream subtraction and the channel grouping (``tests/test_noise.py``), with an ngspice R x C run against kT/C.
   * - R4
     - A model that switches when the line crosses a fixed threshold leaves out INV2's slope-dependent delay, 16 to 40 percent of the full scale.
     - serious
     - The model has a second continuous stage, a drive current set by the line voltage charging INV2's load.
     - ``model_full_scale`` at every corner on the extracted element. The model's second stage is INV2's drive current into out, and it meets the transistors within 1.80 percent at every corner in the whole run on commit 3692833 (design notes, Behavioural model).
   * - R5
     - A pull-up sized for 60 ohm at small Vsd sources only about 6 mA at 0.4 V out, so the peak falls short while a small-signal figure passes.
     - serious
     - rout is measured large-signal at the impulse peak, and the last driver stage is sized for about 9.8 mA at Vsd 0.59 V at ss_hot.
     - ``driver_block`` rout_ohm at ss_hot and ss_cold (project row ``driver_rout``), ``impulse_amplitude`` at every corner.
   * - R6
     - With gamma A0 near 10, an inverter-limited line and INV2 together reach about 237 fs before the other stages.
     - serious
     - The line is R-limited, INV2 gets its own budget and is sized for the slow edge, and gamma A0 of INV1 and INV2 is measured before the bank is sized.
     - ``jitter`` at every corner with per-stage figures.
   * - R7
     - At ss_cold the gate's NMOS is off above 0.45 V, and a PMOS large enough for a 3 ps R_on x C loads the line with more than the bank.
     - serious
     - The budget is the unit's lag at INV2's crossing at ss_cold (at most 12 ps), with INV2's trip point at or above 0.6 vdd.
     - ``delay_block`` first step and DNL at ss_cold, ``dnl`` at every corner.
   * - R8
     - The NMOS-only fault refits the model from the same faulty copy, so model and transistors agree and the fault is not caught.
     - minor
     - The fault is aimed at a project row that holds the model's own full scale, and at the transistor full scale at ss_cold.
     - The ``nmos_only_switch`` [[fault]] in ``signoff/kazdel.toml``, aimed at ``model_full_scale_range`` (model.full_scale_ps, 80 to 240 ps). In the whole run on commit 3692833 the model's full scale falls to 2.84 to 6.15 ps over the four corners. The fault also collapses the transistor full scale at every corner, not at ss_cold alone (design notes, NMOS-only switch fault).
   * - L1
     - A line still 1 percent below vdd at the next rising edge shifts the code-15 delay by about 0.4 LSB.
     - found in revision
     - The trigger stays low for at least 2 ns, and INV1's PMOS is sized to recharge the line within 0.1 percent in that time.
     - ``codes`` keeps 4.5 ns low between rising edges, ``power`` 5 ns.
   * - L2
     - The impulse width has the same 3 to 1 window as the full scale.
     - found in revision
     - The former's delay uses an rppd into a cmim in one of its three inverters.
     - ``impulse_width`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Biased at its switching threshold, INV1's saturated NMOS isolates the resistor from the line, so the line noise is gamma A0 kT/C and not kT/C. With gamma A0 of 10 the line stage alone reaches about 260 fs at ss_hot.
     - serious
     - The case held. INV1's gamma A0 at threshold measured about 30 at ss_hot (mostly its PMOS, flicker included), and the line stage gave 314 fs at the plan's scale. The line was scaled by four (55 fF units, about 135 ohm of rppd, INV1 and the gates with them), which gave 154 fs at ss_hot. With the element drawn, it was scaled by 2.2 more (121 fF units, about 63 ohm of rppd, INV1, the gates and the receiver's later stages with them), which gave 95.1 fs at ss_hot on the extracted element then (design notes, Line scaled for its jitter). The line stage now meets its 100 fs budget at every corner, at ss_hot with no margin (datasheet, Jitter by stage).
     - ``jitter`` at every corner, project row ``jitter_line_stage`` (design notes, Line scaled for its jitter).
   * - S2
     - At DC the NOR sees a and its complement, so its output stays low at every level of the former's input and .noise reports almost nothing for it.
     - serious
     - The jitter bench holds b low (its drivers cut from it) and biases a at the NOR's threshold, as on the leading edge. The bench fails when any stage's small-signal gain at its bias is below 1, that is when a stage is not in its transition region.
     - ``jitter`` at every corner, figures ``gain_nor`` and ``jitter_nor_fs``, project row ``jitter_stages_at_threshold``. Test ``test_hold_cuts_drivers_not_gates``.

Review of the first landing
---------------------------

The landed netlists and waveforms were read against the plan, and a few cases were simulated. A later reader, with no part in the repairs, then read the plan for the drawn element and the model against the landed circuit and its design notes (the M rows). Nothing was simulated for the M rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The gate's NMOS stayed at 0.6 um when the unit grew to 55 fF. At code 15, ss_cold, the plates were at 0.63 vdd when the line was at 0.30 vdd and dly crossed vdd/2, so the element was switch-limited and not R x C.
     - serious
     - The gate's NMOS is scaled with its unit and the pull-down rppd is re-centred. The remaining lag, part of it the dead band of the gate at ss_cold, is measured and explained in the design notes.
     - ``delay_block`` figure ``plate_gap_v`` at every corner (printed, not a gate), ``full_scale`` and ``dnl`` at every corner.
   * - F2
     - With trig 1 ns high and 2 ns low at code 15, the slow corners gave one impulse and then none, because INV2's weak stack took over 2 ns to reset dly. At tt the code-15 delay after 2 ns low was 0.27 LSB early.
     - serious
     - A reset device on dly, driven from the element's input and off before the line falls. The line's pull-up is sized for its recovery in 2 ns.
     - ``timing`` bench at every corner, 20 and 80 percent duty at 100 MHz, with project rows ``timing_edges``, ``timing_stray`` and ``timing_history``.
   * - F3
     - Jitter was 244.4 fs at ss_hot against 250 fs, which leaves nothing for the extracted line.
     - serious
     - INV1's pull-up is degenerated by its own rppd, and the stages with the largest shares are resized, for 225 fs or less on the schematic.
     - ``jitter`` at every corner on the extracted element, per-stage figures in the design notes before and after extraction.
   * - F4
     - The steps grow with code, so the endpoint INL is a bow of 0.44 LSB at tt and 0.50 LSB at ss_hot. It is not a row, but it is the array's steering error.
     - minor
     - Printed and explained.
     - ``codes`` figure ``inl_lsb`` at every corner; design notes.
   * - F5
     - At the slow corners a transient with 300 ps trigger edges from 40 ohm stopped with 'timestep too small' on vdd#branch where a falling trigger ramp started at code 15.
     - serious
     - The collapsing node is found and mended at its cause.
     - ``timing`` bench, whose 20 percent duty run uses these edges, at every corner.
   * - M1
     - The plates lag the line, so a per-code capacitance from a DC or slow sweep holds about 98 fC more than the line gives up before INV2 crosses at ss_cold, and the model crosses 20 to 27 percent late.
     - serious
     - Each code's capacitance is the charge that leaves the line between vdd and INV2's crossing in a transient at that corner, over that swing.
     - ``model_full_scale`` at every corner, with ``plate_gap_v`` printed beside it by the ``model`` bench. A small-signal unit (72.7 fF at ss_cold) made the model cross 72 percent late, as the case said. The charge along the transient's path gave a mean unit of 40.7 to 53.5 fF and an error of at most 1.02 percent at that size, and at most 1.80 percent with the line scaled by 2.2 (design notes, Behavioural model).
   * - M2
     - A slice switched on while the line is high starts at vdd from its keeper, so the NMOS-only fault shows only from the second edge on, and a model fitted from one edge misses it.
     - serious
     - The model bench fires each code once at the minimum low time before it measures, and the fault patches schematic and layout script together with build = "make build".
     - The ``nmos_only_switch`` [[fault]] on ``model_full_scale_range``, with build = "make build", so LVS matches and the model is refitted from the faulty extracted element. The case itself was not seen. With its gate at vdd the NMOS conducts only once the line is a threshold below the plate, after INV2's crossing, so the unit is missing on the first edge too, and the model's full scale falls to 2.84 to 6.15 ps over the four corners (design notes, NMOS-only switch fault).
   * - M3
     - A pull-up degenerated by 140 ohm of rppd, with the old 16 um PMOS, leaves the line 1.2 percent short after 2 ns at ss_cold, so code 15 comes about 0.19 LSB early.
     - serious
     - The pull-up is sized at ss_cold, code 15, for the line within about 0.5 percent of vdd after 2 ns, and the receiver rows are checked in the same run.
     - ``timing_history`` at every corner, ``receiver_edge``, ``receiver_edge_tt`` and ``receiver_input``.
   * - M4
     - A wider NOR stack adds 28 to 46 ps of impulse width, which would put ss_cold past 240 ps.
     - minor
     - The former's rppd is re-centred in the same change, and the impulse is rerun at all four corners and at the crossings.
     - ``impulse_width`` at every corner; the crossings in the design notes.
   * - M5
     - The three element-to-element delays at codes 0, 5, 10 and 15 differ because of the INL bow, so the steering angle was not defined.
     - minor
     - The angle comes from a least-squares line of delay against element position, and each residual is given as that element's pointing error.
     - ``make skew`` and ``doc/skew.rst``: the least-squares angle, each element's residual as its phase error at 4 GHz, and the three pair angles, for the model at every corner and the transistors at tt. At tt the transistors give 22.21 degrees with pair angles of 20.77, 22.45 and 23.34, and the model built from the element's devices 21.91 degrees (``make skew`` on commit cd66598). The run on commit e9d56ad had given 22.19 and 21.85 degrees. Known-answer tests of the fit in ``tests/test_steering.py``.

Review of the drawn element and the model
-----------------------------------------

The review read the layout, the extracted netlists, the model and the tests, and ran the crossings, an RC extraction, the model away from its fit point and two channels on one supply.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Every strap and drop was one via on a 0.4 um track, so 79 to 86 ohm of wiring stood beside 32 and 63 ohm of rppd, and on an RC extraction the element's full scale was 353.9 ps at tt and 456.8 ps at ss_cold.
     - serious
     - Redrawn with via and contact arrays on every current path, INV1 as one stack with its resistors, and the line on a wide trunk.
     - ``make rc``: 3.8 percent at tt and 4.6 percent at ss_cold over the capacitance-only full scale on commit 0cf3828 (design notes, Wiring resistance). Not in CI.
   * - K2
     - vdd and vss were single 0.4 um Metal2 tracks, 50 to 60 ohm from their labels to INV1.
     - serious
     - Metal5 rails with their pins at INV1's end.
     - The RC extraction of ``make rc`` includes the rails.
   * - K3
     - The element was 354 x 95 um and 58 percent empty.
     - minor
     - Slices in two columns beside a line trunk, INV1 and INV2 at its ends. 10,519 um^2 with the guard ring, and 10,528 um^2 after the repairs of P3.
     - ``make build`` prints the area and LVS reports it (figure ``kazdel_delay.area_um2``).
   * - K4
     - No dummy units round the array and no fill exclusion.
     - minor
     - A ring of 20 dummy units, and the kit's nofill layers over the array, the line and INV1. The Activ nofill has holes over the rppd bodies, and every nofill layer is drawn in the signed element (P2).
     - DRC and LVS of ``signoff/kazdel_delay.toml``, and ``tests/test_fill_view.py``. b0's centroid offset is in the design notes.
   * - K5
     - The model took each code's capacitance from that code's own transient, so its row held by construction.
     - serious
     - The model is built from the element's devices. Each bit's plates are a node behind 2^k copies of one slice's gate, a DC table in both directions, with the keeper. Drive currents are DC tables on each device's own gate and drain voltages, and every capacitance is small-signal charge at fixed bias. No parameter comes from a transient delay (datasheet, Behavioural model).
     - ``model_full_scale`` at every corner, now a prediction. ``tests/test_model.py`` compiles the ``.va`` and checks its DC currents and plate voltages against the build's equations at seven bias points and its small-signal capacitances at three line biases and four codes, and ``tests/test_openvaf.py`` checks an OpenVAF RC against R C ln 2.
   * - K6
     - Built at 1.2 V and 27 C, the model was 7.3 percent long at 1.08 V and 7.2 percent short at 1.32 V.
     - serious
     - As K5. The plates' lag through the gate now follows the supply, and the PMOS drives are referred to vdd.
     - Project rows ``model_full_scale_low_supply`` and ``model_full_scale_high_supply`` (``model_conditions`` bench at tt), with both supply slopes and the errors at -40 and 85 C printed beside them.
   * - K7
     - The model's DNL was half the transistors'.
     - moderate
     - As K5. Each bit's plates, pin load and couplings are its own.
     - The ``model`` bench prints both DNLs, their difference and the largest per-code delay difference at every corner. The target is 0.05 LSB at tt and ss_cold. It is a printed figure and not a row.
   * - K8
     - Fitted parameters ended on their bounds, and the effective unit ran from 90 to 124 fF over the codes.
     - moderate
     - The reset's width has its own range, because it is that of the inverter in front of it. The output slope, barrier lowering and mobility terms have no bound and stay positive. A light pull keeps the knee and width where the table is silent, and the gate's fit starts with the last two held small.
     - The ``model`` bench fails when a fitted parameter ends on a bound or a drive fit misses its table by more than 10 percent (``tests/test_model.py``).
   * - K5 to K8, edges
     - The model and skew benches put their two rising edges 4 ns apart (250 MHz), above the stated 100 MHz, where the row text said 2 ns.
     - minor
     - The model benches run one trigger edge from rest, and the row text and datasheet say so. At 100 MHz the element is back at rest before the next edge. The skew bench's two edges are 10 ns apart.
     - Row text of ``model_full_scale_range``. At code 15 and tt the second of two edges 4 ns apart came within 0.002 ps of the first (the element run of the model bench in the CI run on commit 22a6b13, read again).
   * - K9
     - The documents said the channel steers about 12 degrees, where the skew table gave 22.1 degrees at tt and 16.4 to 30.1 degrees over the corners (before the redraw).
     - minor
     - README and datasheet give the angle and the angle per LSB by corner and view, and call the spread a gain error that a skew calibration does not remove.
     - ``make skew`` with its angle per LSB column, run on commit cd66598: 22.21 degrees at tt on transistors, 16.29 (ff_cold) to 30.15 (ss_cold) degrees on the model built from the element's devices.
   * - K10, K11
     - One-line breaks in the measurement package (a halved slew, an inverted edge, the best peak, a halved model error, the last timing run, the first stage gain, the power sign) passed every test.
     - serious
     - Known-answer tests for the jitter arithmetic, end-to-end post tests for impulse and power, model tests on a synthetic RC line.
     - The table of breaks below.
   * - K12
     - With 1 ohm of shared supply, a code-15 channel moves 0.69 to 0.88 LSB when a neighbour fires.
     - serious
     - Not fixed yet. The driver's own supply is later work.
     - Not covered.
   * - K13
     - The former reset b through a 0.5 um PMOS into d2, so at the slow corners 1.6 ns low gave no impulse, and the stated 2 ns low had 0.2 ns of margin.
     - serious
     - A 1u PMOS from dly resets d2. The faster reset then showed the line's own recovery, so INV1's pull-up resistor went from 32 to 16 ohm.
     - ``timing`` at every corner with its long-duty run at 8.4 ns high and 1.6 ns low, rows ``timing_edges``, ``timing_stray`` and ``timing_history``.
   * - K14
     - The line kicks to 1.27 V and -0.15 V at ss_cold, and a -30 mV dip precedes each impulse.
     - minor
     - Recorded, and the dip is printed.
     - ``timing`` figure ``low_mv``, with its tests in ``tests/test_timing.py``. The kick figures are the review's, not taken again (design notes, Line kicks and the output dip).

Review of the plan beyond the specification
-------------------------------------------

A reader with no part in the plan for the four-channel macro, its serial code register and the start-up skew calibration worked cases through it by hand. Nothing was simulated for these rows. Each finding is listed here once the part it concerns is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The shift register held codes and trims, so the first steering load after the calibration passed the host's trim bits to the channels, the skew went back to about 3.3 ps rms, and sdo could not return the searched trims.
     - serious
     - The trims have their own register, written only by rst_n and the calibration. load moves the codes only, and mode 1 of the serial word reads the trims back into the shift register for sdo.
     - ``logic_bench`` (``tb/kazdel_ctrl_tb.sv``) fails on any trim change outside reset, checks every channel's delay with its trim after each of about 40 code loads a run, and reads the trims back on sdo twice. ``logic_reset`` checks the trims at mid-scale after reset. The macro bench that calibrates, loads a steering word and measures the skew again waits for the macro and the calibration, which are pending.
   * - N6
     - A load while the trigger was idle took effect at the next edge, so the first impulse of a burst left with the old code, and a word shifted in before that edge mixed two words. load is asynchronous to trig, so a flag sampled directly could leave some code flops with the new word and some with the old.
     - moderate
     - load copies the word into a holding register in the sclk domain and toggles a flag, which crosses on two flops clocked by the falling trigger edge. The next falling edge copies all 16 bits, and a load is refused while busy. The datasheet states the latency as the third falling edge after the load.
     - ``logic_bench`` rows ``logic_bench_failures`` and ``logic_bench_checks``: loads 1 ns and 0.1 ns either side of both trigger edges and on them, back-to-back loads refused while busy, a whole word at all four channels at every rising edge, loads while the trigger is idle that must arrive on exactly the third falling edge (the fifth after a reset), and no code change while trig is high. The planted ``logic_single_flop_sync`` fault fails it. The macro bench on transistor channels is pending.

Planted breaks in the measurements
----------------------------------

Each break is one line changed in a scratch copy of the measurement package, with the whole test suite run against that copy. The first seven are the review's. Every one is now caught.

.. list-table::
   :header-rows: 1

   * - Break
     - Caught by
   * - Jitter slew halved (slope_at)
     - ``tests/test_jitter.py`` tanh-edge and slope_at tests
   * - Jitter edge direction inverted
     - ``tests/test_jitter.py`` direction and wrong-way-edge tests
   * - Best impulse peak instead of the worst
     - ``tests/test_post.py`` impulse tests, both orders
   * - Model error halved, in the error and in the printed line
     - ``tests/test_model.py`` ``test_full_scale_error_is_a_magnitude`` and ``test_report_prints_the_error_either_side``, model above and below
   * - Stray from the last timing run instead of the worst
     - ``tests/test_timing.py`` worst-run tests (``test_post_prints_the_worst_of_the_three_runs``, ``test_post_takes_the_worst_run_in_any_order``)
   * - First stage gain instead of the smallest
     - ``tests/test_jitter.py`` smallest-gain test, both orders
   * - Power sign inverted
     - ``tests/test_post.py`` power tests (a power that is not positive fails)
   * - Low output or shift from the last run only
     - ``tests/test_timing.py`` worst-run tests
   * - Best impulse width, power of the smaller code
     - ``tests/test_impulse_power.py``, ``tests/test_post.py``
   * - Delay to the trailing edge, halved LSB, best DNL, shift sign
     - ``tests/test_delay.py``, ``tests/test_post.py``, ``tests/test_timing.py``
   * - Upstream noise added, stage jitter summed as the largest, last edge or last sign change taken
     - ``tests/test_noise.py``, ``tests/test_jitter.py``
   * - Charge swing sign, plate gap sign, input capacitance over a short swing
     - Caught then by the synthetic RC line tests. That code went when the model was built from the element's devices (K5).

Review of the redrawn element
-----------------------------

The review read the redrawn layout and its extraction, ran timing cases on the extracted element that the benches did not hold, and planted one-line breaks in the measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A code change from 0 to 15 only 100 ps before a rising trigger edge gave a code-15 delay 1.69 LSB early at ss_cold, because the pins, driven through 1 kohm, were still at 0.44 V. The README let the codes change whenever trig was low.
     - serious
     - README and datasheet state a code setup of 1 ns before the rising edge and a hold of 0.75 ns after the falling edge, at 1 kohm with 100 ps edges. The hold was first stated at 0.2 ns. On the extraction without nofill (P2) a change 0.15 ns after the fall left the turned-off plates low and the next code-0 edge 0.19 LSB late at ss_hot, so it moved to 0.75 ns.
     - ``timing`` at every corner: its third run changes each code 0.8 ns before the rising edge, and the first two change each code 0.6 ns after the falling edge, both held to ``timing_edges``, ``timing_stray`` and ``timing_history``. The register's codes leave 0.53 to 1.02 ns after the falling edge (``signoff run signoff/kazdel_ctrl.toml``), so the macro needs trig low for 2.2 ns.
   * - P2
     - The pending row that called the front-end fill exclusion a tool fault was not true for DRC and LVS, and the metal nofill left a gap where the plate routes cross.
     - moderate
     - The fill exclusion was drawn with holes over the poly and the gap closed, and DRC and LVS passed. Its extraction then showed that the kit's Magic technology reads the metal nofill as obstruction tiles, which shield every capacitance across them, so the line's extracted wiring fell from 296 to 19 fF with the metal nofill drawn. The signed element now carries every nofill layer, and the rows simulate Magic's extraction of the same element without its metal nofill, which ``make element`` writes with ``signoff extract`` (design notes, Fill exclusion in the signed element).
     - ``tests/test_fill_view.py``: the signed GDS holds every nofill layer, the extraction source is the same element less the metal nofill alone, and every nofill layer covers the array and the rppd bodies (Activ with holes). signoff's DRC and LVS of the element with every nofill layer. The pending row ``fill_exclusion`` is removed.
   * - P3
     - With the kit's high-resistance extraction style the element's full scale at ss_cold was 8.5 percent over the capacitance-only one and its DNL doubled, through one row of cuts at the line trunk's layer change.
     - moderate
     - The layer change is twice as wide and two cuts deep, INV1's drain connection is wider, every joint of the bit wiring has two cuts, and the vss plate covers the lower resistor's body. ``make rc`` also runs ss_cold on the high-resistance style.
     - ``make rc`` on commit a6fbb63: 3.0 and 3.4 percent over at tt and ss_cold on the typical style, 6.0 percent on the high-resistance style (a miss of 1.0 percent, in the pending list) with the DNL within 0.016 LSB. ``tests/test_rc.py`` holds the limits both ways.
   * - P4
     - 18 of 34 one-line breaks in the measurements passed every test.
     - serious
     - End-to-end tests of each command bench's printed figures on synthetic inputs with unequal edges and stages.
     - Planted breaks after the redraw, below. Every break planted there is caught.
   * - P5
     - ``make rc`` ignored its simulations' exit status and read an earlier run's logs, nothing checked that its RC view held resistors, a timing run with no impulse printed stray and low figures of zero, and the tables' commit check skipped the measurements, the model, the layout and the configurations.
     - moderate
     - Each now fails.
     - ``tests/test_rc.py`` (``test_failed_command_fails_despite_an_earlier_log``, ``test_earlier_log_is_never_read``, ``test_capacitance_only_run_fails_as_rc_view``), ``tests/test_timing.py`` ``test_post_with_a_quiet_run_measures_no_stray``, and ``tests/test_datasheet_tables.py``, whose check now covers every tracked file that can move a figure.
   * - P6
     - The layout plot predated the 16 ohm pull-up, the notes gave stale wiring capacitance and a gradient error ten times too large, README claimed via arrays on every current path, and the review table credited two timing tests to the wrong file.
     - minor
     - The documents follow the design. INV2's stack and the reset inverter keep single cuts, which the notes and datasheet say and explain. The layout script's dead loop, empty heading and backwards via are gone, and its comment says that b0 is not point-symmetric.
     - The design notes' layout section, with the wiring capacitance from ``make rc`` on commit a6fbb63. The layout plot is redrawn from the GDS of commit a6fbb63 by ``doc/plot_layout.py``. The line kicks were not measured again on the present design.
   * - P7
     - LVS passed any rearrangement of the units.
     - moderate
     - A test traces each unit's bit through the GDS and holds every bit's centroid to the script's table.
     - ``tests/test_placement.py``, with a rearranged copy that LVS passes and the test fails.
   * - P8
     - The kit's KLayout library writes fixed-name files in /tmp, so two builds at once collided.
     - minor
     - Each layout run has its own TMPDIR.
     - The Makefile's build target.

Planted breaks after the redraw
-------------------------------

The review of the redrawn element planted 34 one-line breaks in the measurement package, and 18 passed every test (P4). Each command bench now has a test that runs from synthetic inputs to every figure it prints, with unequal stages, codes and edges, so that a wrong index, edge or unit shows. The jitter bench runs a two-block chain of inverters through its upstream sets and printed lines, the model bench a synthetic element with a voltage-dependent line capacitance and a priming edge that differs from the measured one, the skew table four channels of known delays at every corner and view, and the post of codes and timing one run of each with every figure known.

The breaks below were planted again, one at a time, each as one line replaced in a scratch copy of ``kazdel/`` outside the project. The whole test suite was run against each copy (201 tests, with the copy first on the path), and a run of the unchanged copy passed. Every break is caught, so there is no listed miss. The break that runs both views of ``make rc`` capacitance-only (the configuration's parasitics key left at "c") was planted the same way in ``kazdel/rc.py`` and is caught by ``tests/test_rc.py`` ``test_config_takes_resistance``. A view run without resistors also fails ``test_capacitance_only_run_fails_as_rc_view``.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Break
     - File
     - Caught by
   * - Each stage's jitter printed in ps for fs
     - ``kazdel/jitter.py``
     - ``tests/test_jitter.py`` ``test_chain_prints_every_figure_in_fs``
   * - Total jitter printed in ps for fs
     - ``kazdel/jitter.py``
     - ``test_chain_prints_every_figure_in_fs``
   * - A stage's own output counted as upstream of it
     - ``kazdel/jitter.py``
     - ``test_chain_upstream_sets_hold_only_the_devices_ahead``, ``test_chain_prints_every_figure_in_fs``
   * - The upstream set of the stage ahead
     - ``kazdel/jitter.py``
     - ``test_chain_prints_every_figure_in_fs``
   * - The output stage's level at its whole peak and not half of it
     - ``kazdel/jitter.py``
     - ``test_chain_trigger_and_output_level``
   * - A stage's level taken from its bias source
     - ``kazdel/jitter.py``
     - ``test_chain_prints_every_figure_in_fs`` and ten stage tests in ``tests/test_jitter.py``
   * - The element analysed from time 0, so on its priming edge
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The element's delay from the priming edge's window
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The model's delay from its priming edge
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The line's charge taken up to the input's top and not to dly's crossing
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The line's charge over the input's swing
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The input capacitance as the mean of the output capacitances
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The input capacitance from the output probe's current
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The output capacitance as the mean of the input capacitances
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The model's DNL from the transistor delays
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - b0's plate probed at code 0 and not at code 15
     - ``kazdel/model.py``
     - Caught then by ``test_bench_prints_every_figure`` and the synthetic RC line tests. That code went when the model was built from the element's devices (K5), and the breaks of the new bench are in the table after this one.
   * - The angle per LSB as the angle over the code step
     - ``kazdel/skew.py``
     - ``tests/test_skew.py`` ``test_table_from_known_delays``
   * - The model's delay difference from the transistors with its sign turned
     - ``kazdel/skew.py``
     - ``test_table_from_known_delays``
   * - The model's angle difference from the transistors with its sign turned
     - ``kazdel/skew.py``
     - ``test_table_from_known_delays``
   * - The skew column taken against channel 3
     - ``kazdel/skew.py``
     - ``test_table_from_known_delays``, ``test_failed_run_gets_a_row``
   * - An edge with two impulses counted as good in ``good_edges``
     - ``kazdel/post.py``
     - ``tests/test_timing.py`` ``test_post_prints_every_timing_figure``
   * - A timing run's LSB printed in ns
     - ``kazdel/post.py``
     - ``test_post_prints_every_timing_figure``
   * - The codes bench's LSB printed in ns
     - ``kazdel/post.py``
     - ``tests/test_post.py`` ``test_codes_known_delays``, ``test_codes_prints_every_figure``
   * - The low taken outside the stray's wide spans, which hide the dip ahead of an impulse
     - ``kazdel/post.py``
     - ``test_post_prints_every_timing_figure``, ``test_post_takes_the_worst_run_in_any_order``

Planted breaks in the model built from the devices
--------------------------------------------------

When the model was built from the element's devices (K5 to K8), one-line breaks were planted again, one at a time, in scratch copies of ``models/kazdel_delay.va`` and ``kazdel/model.py`` outside the project, and ``tests/test_model.py`` was run against each. The first group was planted on commit 9a23d69 and the second on commit 19fe4b5, as the code then stood.

.. list-table::
   :header-rows: 1

   * - Break
     - Caught by
   * - In the ``.va``: one bit's gate or keeper counted with the wrong number of slices, two bits' counts swapped, a gate's current sign, the keeper's gate drive taken from the pin and not from vdd, a body term on the wrong side or dropped, the complement's or the reset's polarity, barrier lowering's sign, the mobility term dropped, ``bit_width`` not reaching the pins' step, the PMOS's barrier and mobility arguments swapped, a parameter renamed
     - ``test_model_currents_follow_the_fit_equations`` (the compiled model's DC currents and plate voltages at seven bias points) and ``test_agreement_sets_every_parameter_of_the_module``
   * - In ``kazdel/model.py``: the code error as a magnitude, the own capacitance's sign, the reset held to the devices' bounds, a plate read from another bit, a supply slope's sign, the real parts of the AC currents, a stale AC file left in place, the rest check removed
     - ``test_code_error_keeps_its_sign``, ``test_capacitances_are_given_back``, ``test_reset_width_has_its_own_bounds``, ``test_swapped_supplies_flip_the_slopes``, ``test_ac_points_give_their_imaginary_parts``, ``test_capacitance_sweeps_give_back_a_netlist_of_capacitors``, ``test_line_that_does_not_rest_at_vdd_fails``
   * - In the ``.va``: b1's pin-to-plate coupling at one slice, ``clp1`` on plate0, ``cp2`` and ``cp3`` swapped, the in-line step's sign, ``clo`` dropped
     - Not caught by the DC agreement test, which does not see a capacitor. Caught by ``test_model_capacitances_follow_the_fit_equations``, the small-signal check added for them (planted on commit 96bf26e).

Review of the jitter method's words
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The documents said each stage sits at its own switching threshold. The bench puts its output at the next stage's, and the estimate depends on that choice.
     - minor
     - Both documents state the bench's bias point.
     - ``jitter`` at every corner.

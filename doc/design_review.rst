Design review
=============

The plan was read by reviewers with no part in it, who worked concrete cases through it by hand. Nothing was simulated at review time. The table keeps each finding with its fix and the test or run that now covers it. A second round of cases, also found by reading, follows in its own table.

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
     - ``jitter`` at every corner, with one figure per stage. Known-answer tests of the summary reader, the upstream subtraction and the channel grouping (``tests/test_noise.py``), with an ngspice R x C run against kT/C.
   * - R4
     - A model that switches when the line crosses a fixed threshold leaves out INV2's slope-dependent delay, 16 to 40 percent of the full scale.
     - serious
     - The model has a second continuous stage, a drive current set by the line voltage charging INV2's load.
     - ``model_full_scale`` at every corner, once the model is built (pending).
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
     - The planted fault, once the model exists (pending).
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
     - The case held. INV1's gamma A0 at threshold measured about 30 at ss_hot (mostly its PMOS, flicker included), and the line stage gave 314 fs at the plan's scale. The line was scaled by four (55 fF units, about 135 ohm of rppd, INV1 and the gates with them), which gives 154 fs at ss_hot. The channel meets 250 fs at every corner, and the line stage's own 100 fs budget is still missed and listed.
     - ``jitter`` at every corner, project row ``jitter_line_stage`` (on the pending list).
   * - S2
     - At DC the NOR sees a and its complement, so its output stays low at every level of the former's input and .noise reports almost nothing for it.
     - serious
     - The jitter bench holds b low (its drivers cut from it) and biases a at the NOR's threshold, as on the leading edge. The bench fails when any stage's small-signal gain at its bias is below 1, that is when a stage is not in its transition region.
     - ``jitter`` at every corner, figures ``gain_nor`` and ``jitter_nor_fs``, project row ``jitter_stages_at_threshold``. Test ``test_hold_cuts_drivers_not_gates``.

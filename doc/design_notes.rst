Design notes
============

Each design failure met so far, with its cause and fix, and the plan's budgets that simulation replaced. Figures are from the schematic (kit devices with the kit's junction estimates and cparasitic wire loads), run with ``signoff sim signoff/kazdel.toml BENCH --corner C`` unless a note says otherwise. The crossings named below were run once, outside CI, from a copy of the bench's run deck with its corner lines edited.

Former
------

The former was designed against first-cut stand-ins of the receiver, delay element and driver. Its figures below come from ``former_block`` with those stand-ins and must be taken again with the real neighbours.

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

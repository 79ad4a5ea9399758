* SMOOTH-EDGED BENCH SOURCES
* Edges are tanh-shaped, with no corner, so the simulator sets no breakpoint on them. A pulse or pwl
* corner reached after a run of maximum steps can lie about 1e-21 s past the last time point, and at
* the slow corners the supply current cannot converge on that step ('timestep too small').

* Pulse train: 50 percent points at start + n period (rising) and high later (falling), edge 10 to 90
* percent, n from 0 to count - 1. The index n steps in the middle of each low time, where both edges
* have settled, and stays at its last value after the last pulse.
.subckt smooth_train out ref level=1.2 start=1n high=1n period=10n edge=150p count=1e9
.param tau={edge / 2.1972246}
.param wrap={high + (period - high) / 2}
brise out ref v = {level / 2} * (tanh((time - {start} - {period} * min({count} - 1, max(0, floor((time - {start} - {wrap}) / {period}) + 1))) / {tau})
+ - tanh((time - {start} - {high} - {period} * min({count} - 1, max(0, floor((time - {start} - {wrap}) / {period}) + 1))) / {tau}))
.ends smooth_train

* Single step from 0 to level, 50 percent point at at.
.subckt smooth_step out ref level=1.2 at=1n edge=100p
.param tau={edge / 2.1972246}
bstep out ref v = {level / 2} * (1 + tanh((time - {at}) / {tau}))
.ends smooth_step

KAZDEL channel, trigger timing at 100 MHz and 20 or 80 percent duty
.include $ROOT/cells/kazdel_channel.spice

* TIMING
* Edge 0 (code 0) follows the operating point and edge 1 (code 15) follows 20 ns low. They are the
* long-low references. Edges 2 to 7 run at 100 MHz with codes 15, 15, 0, 15, 0, 15, and every
* code change comes 100 ps after a falling trigger edge. The LSB is the references' endpoint LSB,
* (d15 - d0) / 15, and each later edge is compared with the reference of its own code.
.param high=2n           $ 50 percent points, high time of every edge
.param edge=300p         $ 10 to 90 percent
.param rsource=40
.param tau={edge / 2.1972246}  $ 2 atanh(0.8), a tanh edge's 10 to 90 percent time in units of tau
.param taucode={100p / 2.1972246}
.param r0=2n
.param r1={r0 + high + 20n}
.param r2={r1 + 10n}
.param r3={r1 + 20n}
.param r4={r1 + 30n}
.param r5={r1 + 40n}
.param r6={r1 + 50n}
.param r7={r1 + 60n}
.param f0={r0 + high}
.param c0={r0 + high + 150p}
.param f1={r1 + high}
.param f2={r2 + high}
.param f3={r3 + high}
.param c3={r3 + high + 150p}
.param f4={r4 + high}
.param c4={r4 + high + 150p}
.param f5={r5 + high}
.param c5={r5 + high + 150p}
.param f6={r6 + high}
.param c6={r6 + high + 150p}
.param f7={r7 + high}

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
* Edges are tanh-shaped, 10 to 90 percent in edge. A pulse or pwl corner is a breakpoint, and one
* reached after a run of maximum steps can lie a sliver (about 1e-21 s) beyond the last time point.
* The supply current cannot converge on such a step at the slow corners, so the run stops with
* 'timestep too small'. These edges have no corners.
btrig trig_src 0 v = {vdd / 2} * (
+ tanh((time - {r0}) / {tau}) - tanh((time - {f0}) / {tau})
+ + tanh((time - {r1}) / {tau}) - tanh((time - {f1}) / {tau})
+ + tanh((time - {r2}) / {tau}) - tanh((time - {f2}) / {tau})
+ + tanh((time - {r3}) / {tau}) - tanh((time - {f3}) / {tau})
+ + tanh((time - {r4}) / {tau}) - tanh((time - {f4}) / {tau})
+ + tanh((time - {r5}) / {tau}) - tanh((time - {f5}) / {tau})
+ + tanh((time - {r6}) / {tau}) - tanh((time - {f6}) / {tau})
+ + tanh((time - {r7}) / {tau}) - tanh((time - {f7}) / {tau}))
rtrig trig_src trig {rsource}

* CODE PINS
* Same edge shape, 100 ps from 10 to 90 percent, each starting 100 ps after a falling trigger edge
bcode code_src 0 v = {vdd / 2} * (1
+ + tanh((time - {c0}) / {taucode}) - tanh((time - {c3}) / {taucode})
+ + tanh((time - {c4}) / {taucode}) - tanh((time - {c5}) / {taucode})
+ + tanh((time - {c6}) / {taucode}))
rb0 code_src b0 1k
rb1 code_src b1 1k
rb2 code_src b2 1k
rb3 code_src b3 1k

* CHANNEL AND ANTENNA FEED
xdut trig out b0 b1 b2 b3 vdd 0 kazdel_channel
rload out 0 50
cload out 0 0.3p

.control
save trig_src out vdd
set wr_singlescale
set wr_vecnames
set numdgt=15

* 20 percent duty, with the slow edges from 40 ohm
tran 1p 100n 0 2p
wrdata timing_duty20.txt v(trig_src) v(out) v(vdd)

* 80 percent duty
alterparam high=8n
alterparam edge=150p
alterparam rsource=50
reset
tran 1p 100n 0 2p
wrdata timing_duty80.txt v(trig_src) v(out) v(vdd)
.endc
.end

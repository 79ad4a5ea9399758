KAZDEL channel, trigger timing at 100 MHz and 20 or 84 percent duty, and code setup
.include $ROOT/cells/kazdel_channel.spice
.include $ROOT/benches/sources.spice

* TIMING
* Edge 0 (code 0) follows the operating point and edge 1 (code 15) follows 20 ns low. They are the
* long-low references. Edges 2 to 7 run at 100 MHz with codes 15, 15, 0, 15, 0, 15, and every
* code change comes 0.6 ns after a falling trigger edge, 80 percent of the stated 0.75 ns hold.
* The LSB is the references' endpoint LSB, (d15 - d0) / 15, and each later edge is compared with the
* reference of its own code.
.param high=2n           $ 50 percent points, high time of every edge
.param edge=300p         $ 10 to 90 percent
.param rsource=40
.param codeat=600p      $ code pins' 50 percent point after the falling trigger edge's
.param taucode={100p / 2.1972246}  $ 2 atanh(0.8), a tanh edge's 10 to 90 percent time in units of tau
.param r0=2n
.param r1={r0 + high + 20n}
.param c0={r0 + high + 150p}
.param c3={r1 + 20n + high + codeat}
.param c4={r1 + 30n + high + codeat}
.param c5={r1 + 40n + high + codeat}
.param c6={r1 + 50n + high + codeat}

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
* Edge 0 alone, then edges 1 to 7 every 10 ns, in series
xfirst trig_first 0 smooth_train level={vdd} start={r0} high={high} period=1 edge={edge}
xtrain trig_src trig_first smooth_train level={vdd} start={r1} high={high} period=10n edge={edge} count=7
rtrig trig_src trig {rsource}

* CODE PINS
* Smooth steps as in benches/sources.spice, 100 ps from 10 to 90 percent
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

* 84 percent duty
* 1.6 ns low, 20 percent under the stated 2 ns minimum, so the low time is proven with margin.
* The post-processing still reads this run as timing_duty80.
alterparam high=8.4n
alterparam edge=150p
alterparam rsource=50
reset
tran 1p 100n 0 2p
wrdata timing_duty80.txt v(trig_src) v(out) v(vdd)

* Code setup
* 20 percent duty again, with each change of edges 4 to 7 at 0.8 ns before the rising edge, 80 percent
* of the stated 1 ns setup.
alterparam high=2n
alterparam edge=300p
alterparam rsource=40
alterparam codeat=7.2n
reset
tran 1p 100n 0 2p
wrdata timing_setup.txt v(trig_src) v(out) v(vdd)
.endc
.end

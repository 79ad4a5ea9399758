KAZDEL channel, impulse shape at codes 0 and 15
.include $ROOT/cells/kazdel_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
xtrig trig_src 0 smooth_train level={vdd} start=3.09375n high=1.5n period=6n edge=150p
rtrig trig_src trig 50

* CODE PINS
* code 0 in the first window, code 15 in the second
xcode code_src 0 smooth_step level={vdd} at=6.35n edge=80p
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
tran 1p 14.5n 0 2p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata impulse.txt v(trig_src) v(out) v(vdd)
.endc
.end

KAZDEL channel, delay at each of the 16 codes
.include $ROOT/cells/kazdel_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
* 6 ns a code: rising edge at 3 ns, 1.5 ns high, 4.5 ns low before the next one
xtrig trig_src 0 smooth_train level={vdd} start=3.09375n high=1.5n period=6n edge=150p
rtrig trig_src trig 50

* CODE PINS
* b0 counts up once a window, so window k holds code k
xb0 b0_src 0 smooth_train level={vdd} start=6.35n high=6n period=12n edge=80p
xb1 b1_src 0 smooth_train level={vdd} start=12.35n high=12n period=24n edge=80p
xb2 b2_src 0 smooth_train level={vdd} start=24.35n high=24n period=48n edge=80p
xb3 b3_src 0 smooth_train level={vdd} start=48.35n high=48n period=96n edge=80p
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* CHANNEL AND ANTENNA FEED
xdut trig out b0 b1 b2 b3 vdd 0 kazdel_channel
rload out 0 50
cload out 0 0.3p

.control
save trig_src out vdd
tran 1p 96n 0 5p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata codes.txt v(trig_src) v(out) v(vdd)
.endc
.end

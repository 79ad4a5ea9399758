KAZDEL channel, supply power at a 100 MHz trigger rate
.include $ROOT/cells/kazdel_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
xtrig trig_src 0 smooth_train level={vdd} start=1.09375n high=5n period=10n edge=150p
rtrig trig_src trig 50

* CODE PINS
* code 0 for five periods, then code 15 for five, switched while the trigger is low
xcode code_src 0 smooth_step level={vdd} at=47.05n edge=80p
rb0 code_src b0 1k
rb1 code_src b1 1k
rb2 code_src b2 1k
rb3 code_src b3 1k

* CHANNEL AND ANTENNA FEED
xdut trig out b0 b1 b2 b3 vdd 0 kazdel_channel
rload out 0 50
cload out 0 0.3p

.control
save trig_src vdd vdd#branch
tran 1p 100n 0 5p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata power.txt v(trig_src) v(vdd) i(vdd)
.endc
.end

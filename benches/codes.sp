KAZDEL channel, delay at each of the 16 codes
.include $ROOT/cells/kazdel_channel.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
* 6 ns a code: rising edge at 3 ns, 1.5 ns high, 4.5 ns low before the next one
vtrig trig_src 0 pulse(0 {vdd} 3n 187.5p 187.5p 1.3125n 6n)
rtrig trig_src trig 50

* CODE PINS
* b0 counts up once a window, so window k holds code k
vb0 b0_src 0 pulse(0 {vdd} 6.3n 100p 100p 5.9n 12n)
vb1 b1_src 0 pulse(0 {vdd} 12.3n 100p 100p 11.9n 24n)
vb2 b2_src 0 pulse(0 {vdd} 24.3n 100p 100p 23.9n 48n)
vb3 b3_src 0 pulse(0 {vdd} 48.3n 100p 100p 47.9n 96n)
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

KAZDEL receiver into the delay element
.include $ROOT/benches/sources.spice
vdd vdd 0 {vdd}

* TRIGGER
xtrig trig_src 0 smooth_train level={vdd} start=1.09375n high=2.1875n period=6n edge=150p
rtrig trig_src trig 50
vin trig trig_in 0

* RECEIVER AND ITS LOAD
xdut trig_in rx vdd 0 kazdel_receiver
xwire rx 0 cparasitic c=5f
xdelay rx dly line b0 b1 b2 b3 vdd 0 kazdel_delay

* CODE PINS
* Code 15 puts the most slices on the line behind INV1.
vcode code 0 {vdd}
rb0 code b0 1k
rb1 code b1 1k
rb2 code b2 1k
rb3 code b3 1k

.control
save trig_src trig trig_in rx vdd vin#branch
tran 0.5p 3.5n
let supply = v(vdd)
let source = v(trig_src)/supply
let output = v(rx)/supply
meas tran src_mid when source=0.5 rise=1
meas tran out_low when output=0.1 rise=1
meas tran out_mid when output=0.5 rise=1
meas tran out_high when output=0.9 rise=1
let edge_ps = (out_high - out_low)*1e12
let delay_ps = (out_mid - src_mid)*1e12
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"

* input charge over the whole rising edge, as an effective gate capacitance
let charge = integ(i(vin))
meas tran charge_before find charge at=0.7n
meas tran charge_after find charge at=1.6n
meas tran vdd_level find supply at=0.9n
let cin_ff = (charge_after - charge_before)/vdd_level*1e15
echo "cin_ff = $&cin_ff"
.endc
.end

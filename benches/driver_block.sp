KAZDEL driver with a real impulse into 50 ohm and 0.3 pF
.include $ROOT/benches/sources.spice
vdd vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* TRIGGER
xtrig trig_src 0 smooth_train level={vdd} start=1.09375n high=2.1875n period=6n edge=150p
rtrig trig_src trig 50

* RECEIVER, FORMER AND DRIVER
* The delay element is left out, so the former is fed straight from the receiver.
xreceiver trig rx vdd 0 kazdel_receiver
xwrx rx 0 cparasitic c=5f
xformer rx pulse vdd 0 kazdel_former
xwpulse pulse 0 cparasitic c=5f
xdut pulse out vdd_driver 0 kazdel_driver
xwout out 0 cparasitic c=20f

* ANTENNA FEED
rload out 0 50
cload out 0 0.3p

* PULL-UP CHECK
* A second driver held on, with its output forced to 0.59 V below the supply, gives the output PMOS current at the peak.
vpullup vdd_pullup 0 {vdd}
vforce forced 0 {vdd-0.59}
xpullup vdd_pullup forced vdd_pullup 0 kazdel_driver

.control
save out pulse vdd vdd_driver vdriver#branch vforce#branch
op
let i_pullup_ma = i(vforce)*1e3
echo "i_pullup_ma = $&i_pullup_ma"

tran 0.5p 3.5n
let supply = v(vdd_driver)
meas tran peak_v max v(out) from=1n to=2.5n
meas tran top_start when v(out)=peak_v*0.98 rise=1
meas tran top_end when v(out)=peak_v*0.98 fall=1
meas tran supply_peak avg supply from=$&top_start to=$&top_end
meas tran lead when v(out)=peak_v/2 rise=1
meas tran trail when v(out)=peak_v/2 fall=1
let width_ps = (trail - lead)*1e12

* width of the former's impulse at the driver input, for comparison
meas tran pulse_peak max v(pulse) from=1n to=2.5n
meas tran pulse_lead when v(pulse)=pulse_peak/2 rise=1
meas tran pulse_trail when v(pulse)=pulse_peak/2 fall=1
let input_width_ps = (pulse_trail - pulse_lead)*1e12
echo "input_width_ps = $&input_width_ps"
let i_peak_ma = peak_v/50*1e3
let rout_ohm = (supply_peak - peak_v)/(peak_v/50)
echo "width_ps = $&width_ps"
echo "i_peak_ma = $&i_peak_ma"
echo "rout_ohm = $&rout_ohm"

* driver supply energy over one impulse, load current included
let power = -i(vdriver)*supply
let energy = integ(power)
meas tran energy_start find energy at=0.7n
meas tran energy_end find energy at=3n
let energy_pj = (energy_end - energy_start)*1e12
echo "energy_pj = $&energy_pj"
let load_energy = integ(v(out)*v(out)/50)
meas tran load_start find load_energy at=0.7n
meas tran load_end find load_energy at=3n
let load_energy_pj = (load_end - load_start)*1e12
echo "load_energy_pj = $&load_energy_pj"
.endc
.end

KAZDEL former, impulse width behind the delay element and the driver
.include $ROOT/cells/kazdel_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
* two triggers, the first at code 0 and the second at code 15
xtrig trig_src 0 smooth_train level={vdd} start=1.09375n high=2n period=6n edge=150p
rtrig trig_src trig 50

* CODE PINS
* all four bits rise together at 5 ns, while the trigger is low
xcode code_src 0 smooth_step level={vdd} at=5.05n edge=80p
rb0 code_src b0 1k
rb1 code_src b1 1k
rb2 code_src b2 1k
rb3 code_src b3 1k

* CHANNEL
* The channel file carries the neighbours and the estimated wire loads.
xdut trig out b0 b1 b2 b3 vdd 0 kazdel_channel

* ANTENNA FEED
rload out 0 50
cload out 0 0.3p

.control
save vdd trig_src xdut.pulse out
tran 0.5p 11n 0 2p

* IMPULSE AT EACH CODE
* A failed measure keeps its old value, so each one is cleared first and a miss shows as a wild width.
let half_vdd = v(vdd)[0] / 2
foreach t0 1n 7n
  let t1 = $t0 + 2n
  let t2 = $t0 + 4n
  let peak = 0
  let lead = 0
  let trail = 0
  let pulse_lead = 0
  let pulse_trail = 0
  let stray = 0
  meas tran peak max v(out) from=$t0 to=$&t1
  let half = peak / 2
  meas tran lead when v(out)=$&half rise=1 from=$t0 to=$&t1
  meas tran trail when v(out)=$&half fall=1 from=$t0 to=$&t1
  meas tran pulse_lead when v(xdut.pulse)=$&half_vdd rise=1 from=$t0 to=$&t1
  meas tran pulse_trail when v(xdut.pulse)=$&half_vdd fall=1 from=$t0 to=$&t1
  meas tran stray max v(out) from=$&t1 to=$&t2
  let width = (trail - lead) / 1p
  let former_width = (pulse_trail - pulse_lead) / 1p
  let delay = (lead - $t0 - 93.75p) / 1p
  echo "width_ps = $&width"
  echo "peak_v = $&peak"
  echo "stray_v = $&stray"
  echo "former_width_ps = $&former_width"
  echo "delay_ps = $&delay"
end
.endc
.end

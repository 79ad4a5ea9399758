KAZDEL delay element with its receiver and former, delay at each of the 16 codes
.include $ROOT/cells/kazdel_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY
vdd vdd 0 {vdd}

* TRIGGER
* 5 ns a code: rising edge at 2.5 ns, 1.5 ns high, at least 2.7 ns low before the next one
xtrig trig_src 0 smooth_train level={vdd} start=2.59375n high=1.5n period=5n edge=150p
rtrig trig_src trig 50

* CODE PINS
* b0 counts up at the start of each window, 2.2 ns before its rising edge
xb0 b0_src 0 smooth_train level={vdd} start=5.25n high=5n period=10n edge=80p
xb1 b1_src 0 smooth_train level={vdd} start=10.25n high=10n period=20n edge=80p
xb2 b2_src 0 smooth_train level={vdd} start=20.25n high=20n period=40n edge=80p
xb3 b3_src 0 smooth_train level={vdd} start=40.25n high=40n period=80n edge=80p
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k

* CHANNEL AND ANTENNA FEED
* The channel file carries the neighbours and the estimated wire loads.
xdut trig out b0 b1 b2 b3 vdd 0 kazdel_channel
rload out 0 50
cload out 0 0.3p

.control
save vdd trig_src xdut.dly xdut.line xdut.xdelay.xs0_plate
tran 1p 80n 0 5p
let half = v(vdd)[0] / 2
let delay = vector(16)
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran code_delay trig v(trig_src) val=$&half rise=$n targ v(xdut.dly) val=$&half rise=$n
  let delay[$n - 1] = code_delay
end
let lsb = (delay[15] - delay[0]) / 15
let dnl = 0
let k = 1
while k < 16
  let err = abs((delay[k] - delay[k-1]) / lsb - 1)
  if err > dnl
    let dnl = err
  end
  let k = k + 1
end
let full_scale = (delay[15] - delay[0]) * 1e12
let first_step = (delay[1] - delay[0]) * 1e12
let lsb_ps = lsb * 1e12
let d0 = delay[0] * 1e12
echo "code0_delay_ps = $&d0"
echo "full_scale_ps = $&full_scale"
echo "first_step_ps = $&first_step"
echo "lsb_ps = $&lsb_ps"
echo "dnl_lsb = $&dnl"

* PLATE GAP AT CODE 15
* The gap is taken on b0's slice in the last window, when dly crosses mid-supply.
* The element is simulated as drawn, and b0's slice is the only one on its bit, so LVS matches its
* plate alone by name and the extracted netlist keeps it as xs0_plate. The bench needs the layout.
meas tran dly_cross when v(xdut.dly)=$&half rise=16
meas tran line_cross find v(xdut.line) at=$&dly_cross
meas tran plate_cross find v(xdut.xdelay.xs0_plate) at=$&dly_cross
let plate_gap = plate_cross - line_cross
echo "plate_gap_v = $&plate_gap"
let lag_level = 0.6 * v(vdd)[0]
meas tran line_fall when v(xdut.line)=$&lag_level fall=16
meas tran plate_fall when v(xdut.xdelay.xs0_plate)=$&lag_level fall=1 from=$&line_fall
let plate_lag = (plate_fall - line_fall) * 1e12
echo "plate_lag_ps = $&plate_lag"
.endc
.end

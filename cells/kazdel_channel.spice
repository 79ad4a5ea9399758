.subckt kazdel_channel trig out b0 b1 b2 b3 vdd vss
xreceiver trig rx vdd vss kazdel_receiver
xdelay rx dly line b0 b1 b2 b3 vdd vss kazdel_delay
xformer dly pulse vdd vss kazdel_former
xdriver pulse out vdd vss kazdel_driver

* ESTIMATED WIRE LOADS
xwrx rx vss cparasitic c=5f
xwdly dly vss cparasitic c=3f
xwpulse pulse vss cparasitic c=5f
xwout out vss cparasitic c=20f
.ends kazdel_channel

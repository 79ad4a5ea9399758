.subckt kazdel_delay_slice line bit bitn vdd vss
xn line bit plate vss sg13_lv_nmos w=5.28u l=0.13u ng=2 $ scaled with the unit, carries it once the line is below about 0.45 V
xp line bitn plate vdd sg13_lv_pmos w=17.6u l=0.13u ng=5 $ carries the unit in the upper part of the swing, where the NMOS is off
xkeep plate bit vdd vdd sg13_lv_pmos w=1.32u l=0.13u $ scaled with the unit, so a plate left low by a code change is back at vdd in about 2 ns
xc plate vss cap_cmim w=8.93u l=8.93u $ 121 fF unit, the line scaled by 2.2 for its jitter
.ends kazdel_delay_slice

.subckt kazdel_delay in out line b0 b1 b2 b3 vdd vss
* INV1
xr2 vdd pullup vss rppd w=35.2u l=2u b=0 $ about 16 ohm, as much degeneration as a 1.6 ns line recovery allows at the slow corners
xp1 line in pullup vdd sg13_lv_pmos w=105.6u l=0.13u ng=30 $ wide enough that the resistor sets most of the pull-up
xn1 line in source vss sg13_lv_nmos w=176u l=0.13u ng=44 $ keeps its on-resistance a small part of the pull-down
xr1 source vss vss rppd w=35.2u l=8.2u b=0 $ about 63 ohm, sets the falling line edge with the bank

* BANK
xs0 line b0 bn0 vdd vss kazdel_delay_slice
xs1 line b1 bn1 vdd vss kazdel_delay_slice
xs2 line b1 bn1 vdd vss kazdel_delay_slice
xs3 line b2 bn2 vdd vss kazdel_delay_slice
xs4 line b2 bn2 vdd vss kazdel_delay_slice
xs5 line b2 bn2 vdd vss kazdel_delay_slice
xs6 line b2 bn2 vdd vss kazdel_delay_slice
xs7 line b3 bn3 vdd vss kazdel_delay_slice
xs8 line b3 bn3 vdd vss kazdel_delay_slice
xs9 line b3 bn3 vdd vss kazdel_delay_slice
xs10 line b3 bn3 vdd vss kazdel_delay_slice
xs11 line b3 bn3 vdd vss kazdel_delay_slice
xs12 line b3 bn3 vdd vss kazdel_delay_slice
xs13 line b3 bn3 vdd vss kazdel_delay_slice
xs14 line b3 bn3 vdd vss kazdel_delay_slice

* INV2
xp2 out line vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 $ wide so that out rises early on the slow line edge, and for its jitter at threshold
xn2 out line stack1 vss sg13_lv_nmos w=0.15u l=0.13u $ weak stack lifts the trip point to 0.6 vdd at ss_cold
xn3 stack1 line stack2 vss sg13_lv_nmos w=0.15u l=0.13u
xn4 stack2 line vss vss sg13_lv_nmos w=0.15u l=0.13u

* DLY RESET
* While in is low, inb holds out low, so the weak INV2 stack does not set the reset time.
* The inverter is N-heavy so that inb falls early on the rising edge and xnr is off before INV2's PMOS turns on.
xpi inb in vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ the reset has the whole low time to act
xni inb in vss vss sg13_lv_nmos w=1u l=0.13u
xnr out inb vss vss sg13_lv_nmos w=1u l=0.13u $ out within 2 mV of ground after 2 ns low at ss, against INV2's PMOS on a line still short of vdd

* BIT COMPLEMENTS
xpb0 bn0 b0 vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=4 $ widths follow the slice count, so every gate sees the same drive
xnb0 bn0 b0 vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2
xpb1 bn1 b1 vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=8
xnb1 bn1 b1 vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4
xpb2 bn2 b2 vdd vdd sg13_lv_pmos w=35.2u l=0.13u ng=16
xnb2 bn2 b2 vss vss sg13_lv_nmos w=17.6u l=0.13u ng=8
xpb3 bn3 b3 vdd vdd sg13_lv_pmos w=70.4u l=0.13u ng=32
xnb3 bn3 b3 vss vss sg13_lv_nmos w=35.2u l=0.13u ng=16
.ends kazdel_delay

* first cut, replaced by the receiver design
.subckt kazdel_receiver in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends kazdel_receiver

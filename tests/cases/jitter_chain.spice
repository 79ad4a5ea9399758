* Two blocks of two inverters each, wired as a channel for the jitter bench's bookkeeping
.subckt front in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends front
.subckt back in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u
.ends back
.subckt kazdel_channel trig out b0 b1 b2 b3 vdd vss
xfront trig link vdd vss front
xback link out vdd vss back
.ends kazdel_channel

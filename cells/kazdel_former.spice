* first cut, replaced by the former design
.subckt kazdel_former in out vdd vss
xpa a in vdd vdd sg13_lv_pmos w=2u l=0.13u
xna a in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 d1 a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 d1 a vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 d2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc3 d2 vss cap_cmim w=3u l=3u
xpn1 nx a vdd vdd sg13_lv_pmos w=4u l=0.13u
xpn2 out b nx vdd sg13_lv_pmos w=4u l=0.13u
xnn1 out a vss vss sg13_lv_nmos w=1u l=0.13u
xnn2 out b vss vss sg13_lv_nmos w=1u l=0.13u
.ends kazdel_former

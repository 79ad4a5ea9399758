* first cut, replaced by the delay element design
.subckt kazdel_delay in out line b0 b1 b2 b3 vdd vss
xp1 line in vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1 line in src vss sg13_lv_nmos w=6u l=0.13u
xr1 src vss vss rppd w=1u l=4u b=0
xc0 line vss cap_cmim w=6u l=6u
xp2 out line vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 out line vss vss sg13_lv_nmos w=1u l=0.13u
rb0 b0 vss 1meg
rb1 b1 vss 1meg
rb2 b2 vss 1meg
rb3 b3 vss 1meg
.ends kazdel_delay

* first cut, replaced by the driver design
.subckt kazdel_driver in out vdd vss
xp1 d1 in vdd vdd sg13_lv_pmos w=4u l=0.13u
xn1 d1 in vss vss sg13_lv_nmos w=2u l=0.13u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=14u l=0.13u
xn2 d2 d1 vss vss sg13_lv_nmos w=7u l=0.13u
xp3 d3 d2 vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10
xn3 d3 d2 vss vss sg13_lv_nmos w=25u l=0.13u ng=5
xp4 out d3 vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32
xn4 out d3 vss vss sg13_lv_nmos w=60u l=0.13u ng=12
.ends kazdel_driver

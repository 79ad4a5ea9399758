.subckt pair in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 mid in tail vss sg13_lv_nmos w=1u l=0.13u
xr1 tail vss vss rppd w=1u l=2u b=0
xc1 mid vss cap_cmim w=3u l=3u
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u $ second stage
xn2 out mid vss vss sg13_lv_nmos
+ w=1u l=0.13u
.ends pair
vdd vdd 0 1.2
vin src 0 0
rin src in 50
xdut in out vdd 0 pair
rload out 0 1k

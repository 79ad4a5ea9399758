* pair, extracted by Magic
.subckt pair in out vdd vss
X0 mid in vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 vdd in mid vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 mid in x1_tail vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 x1_tail vss vss rppd l=2u w=1u b=0
X4 mid vss cap_cmim l=3u w=3u
X5 vss vss cap_cmim l=3u w=3u
X6 out mid vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 out mid vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 in mid 1.2e-16
Cw1 mid out 2.5e-16
Cw2 vss x1_tail 3.1e-16
Cw3 net_5_2_0_6 vss 1.1e-14
Rfloat0 net_5_2_0_6 0 1e15
.ends pair
vdd vdd 0 1.2
vin src 0 0
rin src in 50
xdut in out vdd 0 pair
rload out 0 1k

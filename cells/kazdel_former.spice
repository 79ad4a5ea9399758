.subckt kazdel_former in out vdd vss

* INPUT INVERTER
xpa a in vdd vdd sg13_lv_pmos w=2u l=0.13u $ falling dly edge only, a must rise before b falls
xna a in vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ fast fall of a into the NOR and the chain

* RC STAGE
* The pull-up runs through rppd into the cmim, so the rise of d1 sets the trailing edge and spreads with R and C.
xp1 top a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ on-resistance under 15 percent of the rppd at every corner
xr1 top d1 vss rppd w=0.5u l=3.3u b=0 $ about 1.8 kohm, re-centred for the wider NOR stack
xc1 d1 vss cap_cmim w=4u l=4u $ 25 fF, most of the load on d1
xn1 d1 a vss vss sg13_lv_nmos w=1u l=0.13u $ resets d1 on the falling dly edge

* BUFFER STAGES
* xpr cannot lift d2 against xn2 while d1 is still high, so b still falls only after a has risen.
xp2 d2 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ reset only, weak so the trip on the slow d1 rise stays low
xn2 d2 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ switches early on the slow d1 rise
xpr d2 in vdd vdd sg13_lv_pmos w=1u l=0.13u $ resets d2 from dly, no wider because each um on dly delays the impulse by 0.5 to 1.2 ps
xp3 b d2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ sharp rise of b into the wider NOR stack
xn3 b d2 vss vss sg13_lv_nmos w=1u l=0.13u

* NOR
* The b device sits at vdd so that nx is already charged when a falls.
xpb nx b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ series stack sets the leading edge, doubled for its jitter
xpa2 out a nx vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ series stack sets the leading edge, doubled for its jitter
xnb out b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ trailing edge into the driver input, against the wider stack
xna2 out a vss vss sg13_lv_nmos w=2u l=0.13u $ holds out low while a is high

* ESTIMATED WIRE LOADS
xwa a vss cparasitic c=3f
xwd1 d1 vss cparasitic c=1f
xwd2 d2 vss cparasitic c=1f
xwb b vss cparasitic c=2f
.ends kazdel_former

.subckt kazdel_driver in out vdd vss

* INPUT STAGE
xn1 mid1 in vss vss sg13_lv_nmos w=4u l=0.13u $ widened with the NOR stack that drives it, for jitter
xp1 mid1 in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ widened with the NMOS

* TAPER
* Stages 1 and 3 are N-heavy. Their early leading edges make up for the output crossing half
* its peak late, so the impulse leaves about as wide as it came in.
xn2 mid2 mid1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ taper 2.4 from the larger input stage
xp2 mid2 mid1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ taper 2.4 from the larger input stage
xn3 mid3 mid2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 $ turns the output PMOS on
xp3 mid3 mid2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 $ turns the output PMOS off

* OUTPUT STAGE
* The pull-up is sized for its current at the impulse peak, not for small-signal resistance.
xp4 out mid3 vdd vdd sg13_lv_pmos w=104u l=0.13u ng=26 $ 10 mA at Vsd 0.59 V at ss_hot
xn4 out mid3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ the 50 ohm load sets the trailing edge, this only helps it
.ends kazdel_driver

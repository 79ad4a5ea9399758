.subckt kazdel_receiver in out vdd vss

* INPUT STAGE
xn1 mid1 in vss vss sg13_lv_nmos w=2u l=0.13u $ N-heavy, trips early on the slow trigger ramp
xp1 mid1 in vdd vdd sg13_lv_pmos w=2u l=0.13u $ keeps the input charge near 8 fF, under the 10 fF limit

* TAPER
xn2 mid2 mid1 vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4 $ stages 2 to 4 grow with INV1, the input stage does not
xp2 mid2 mid1 vdd vdd sg13_lv_pmos w=22u l=0.13u ng=8 $ P-heavy for the active rising edge
xn3 mid3 mid2 vss vss sg13_lv_nmos w=52.8u l=0.13u ng=15 $ N-heavy, fast fall into the wider output PMOS
xp3 mid3 mid2 vdd vdd sg13_lv_pmos w=22u l=0.13u ng=8 $ falling trigger edge only

* OUTPUT STAGE
* Fingers stay at 4 um or less. A single wide finger is several times slower in the kit model.
xn4 out mid3 vss vss sg13_lv_nmos w=26.4u l=0.13u ng=8 $ falling edge only resets the line
xp4 out mid3 vdd vdd sg13_lv_pmos w=132u l=0.13u ng=33 $ rising edge into INV1 under 45 ps at ss
.ends kazdel_receiver

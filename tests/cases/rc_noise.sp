rc divider, integrated noise is kT/C of 1 pF
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.options sparse
.control
noise v(out) vin dec 50 1e3 1e13 1
print all
.endc
.end

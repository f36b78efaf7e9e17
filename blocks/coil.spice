* tank coil, pi model
.subckt coil a b vss

* The PDK has no inductor model, so an ideal L carries the inductance here.
Lseries a mid 1n
Rseries mid b 1.9

* oxide and substrate, each end
Coxa a suba 30f
Rsuba suba vss 250
Coxb b subb 30f
Rsubb subb vss 250

.ends coil

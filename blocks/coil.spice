* tank coil, pi model
.subckt coil a b vss

* The PDK has no inductor model, so ideal L, R and C elements model the coil here.
Lseries a mid 1n
Rseries mid b 1.9   $ Q of 10 at 3.05 GHz together with the substrate loss

* oxide and substrate, each end
Coxa a suba 30f
Rsuba suba vss 250
Coxb b subb 30f
Rsubb subb vss 250

.ends coil

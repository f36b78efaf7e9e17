* Loop filter capacitors
.subckt lfcaps vss cz tune

* Cz, four units
Xcz1 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF (1.5 fF/um2 plus 40 aF/um of edge)
Xcz2 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF
Xcz3 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF
Xcz4 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF

* Cp
* No cap_cmim is placed on tune. The oscillator port (0.51 pF at typ, osc bench) and the
* pump and array drains (0.56 pF, rz bench) already give about 1.1 pF, over the 1.0 pF total.

.ends lfcaps

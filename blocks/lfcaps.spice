* Loop filter capacitors
.subckt lfcaps vss cz tune

* Cz, four units
Xcz1 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF (1.5 fF/um2 plus 40 aF/um of edge)
Xcz2 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF
Xcz3 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF
Xcz4 cz vss cap_cmim w=64.5u l=64.5u $ 6.25 pF

* Cp
* This unit is the 1.0 pF total on vtune less the oscillator tune port and the pump and array
* drains. It stays at 0.30 pF until the osc bench has measured the port, then is re-trimmed.
Xcp tune vss cap_cmim w=14.09u l=14.09u $ 0.30 pF

.ends lfcaps

# pfdmiss bench: windows that could not judge the stop

## Cause

The missing-reference case first had ref trailing fb by 1 ns. When the start of the stop window was moved from 0.6 ns to 1 ns after the second fb edge (the gate now follows a buffer on miss), the window closed exactly at the next ref edge and was empty. ngspice then returned 0 V for the maximum, which would have passed any circuit. The sign-off run caught it because it flags a measure that is exactly 0.

The bound on refmiss clearing after the returning ref edge was first 1 ns. At the slow corner refmiss cleared after 1.02 ns, because it waits for the whole reset loop so that no runt pulse reaches the pump.

## Fix

ref now trails fb by 3 ns in that case, which leaves 2 ns in which up and dn must stay below 10 % of vdd. The refmiss clearing bound is 2 ns. The logic samples refmiss with fb, whose next edge in lock (the falling one) comes 5 ns after the compare edge, so refmiss is low well before then.

# Oscillator fit stopped at the fast corner

## Failure

The lock bench stopped at the fast corner in its first oscillator point
(band 7, vtune 0.63 V): ngspice reported a time step too small on vtune at
0.38 ns, so no fit and no lock figures came out at that corner.

## Cause

The fit deck started the tank with an initial condition of 0.2 V between tp
and tn and let the time step grow to 10 ps. At ff, 1.26 V and -40 C that kick
and the step did not converge on the first edges.

## Fix

The fit deck now starts without a kick, as the osc bench does, with the step
held at 6 ps (54 a cycle at 3.1 GHz). The oscillator starts from rounding
alone within its first cycles: the 20th rising crossing came at 6.5 ns at typ and
6.3 ns at fast (ad hoc runs of the fit deck). A point takes about 32 s instead of
22 s.

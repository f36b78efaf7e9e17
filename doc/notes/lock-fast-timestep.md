# Time step too small in the fast settling run

At fast the lock bench's settling run on the rebuilt pump (revision cae1bec,
the earlier reset schedule, band 6, lock point 0.609 V) stopped at 0.383 us
with "Timestep too small" (time step 1.25e-22 s, cause unrecorded). That is
in the wide state, where each pump pulse swings vtune by several hundred
millivolts and dn pulls it close to ground (0.011 V at 0.3738 us and 0.017 V
at 0.3837 us, against 0.8 V between pulses). The same bench at typ and slow
on the same pump ran to the end, and at fast on the pump before its rebuild
(revision f372fb6, stopped by hand at 1.44 us) it ran well past this point.

The pass-two run at fast (every block on transistors, nominal state) did
finish on this pump, so the stop is tied to the wide state's large pulses
near the lower rail. We have not found the device or node. The next step is
a hand run of the same deck from its saved inputs to 0.4 us with the node
voltages and the pump's gate nodes saved around the stop.

The control section used to resume a run that had stopped before the switch
to the tight reltol, which started the analysis again from zero and cost a
second run (1645 CPU-s in all). The deck now resumes only a run that reached
the switch and otherwise prints an error, which the bench catches.

## Fix

With the reset values of revision 3194928 the fast settling run stopped at the
same time, 0.3833 us (signoff sim at fast). Hand runs of the same deck to
0.45 us then went through that point with any one of three changes: no KLU,
gmin of 1e-10, or a 1 TOhm shunt from every node to ground (`rshunt`), while
the unchanged deck stopped again at 0.3833 us. The settling run now carries
the shunt, which draws at most 1.3 pA from a node and costs the least of the
three.

With the shunt the whole lock bench at fast (signoff sim, revision 4b02bce,
schematic) read perr_pp 1.31 ps, ferr 4.24 ppm, perr_start 672 ps, count and
sign 0, and 30.5 mW.

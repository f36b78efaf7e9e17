# Late fb edges in the loop model

The first `step` runs of the model (band 10, vtune 0.9 V, N 30 to 31 in the
wide state, planned numbers) gave a settling time that depended on the
integration step: 0.39 us with steps of 1 ns or more, 0.77 us at 0.5 ns and
2.0 us at 0.25 ns and below. A convergence check should go the other way, so
the fine runs were wrong.

The integrator found each divider crossing inside a step and queued the fb
edge div_delay (300 ps) later. When the step was shorter than that delay it
kept stepping to the next queued event, a reference edge, and the fb edge
was only handled there. Every compare edge then lined up with its reference
edge, the PFD saw no phase error, and the loop drifted on the pump's net
charge alone.

The integrator now stops at a queued fb edge that falls inside the current
stretch. After the fix every step size from 0.1 ns to 2 ns gives 0.39 us
and 5098 ppm (pump-on steps of 5 ps and 25 ps alike), and the unit tests
check the fb edge times of a divider with a known frequency to 1 ppm.

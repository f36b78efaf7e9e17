# Behavioural loop at the planned numbers

Before any transistor block went in, the loop was closed on ideal blocks in
`benches/loop_behav.sp` (`make behav`): an XSPICE tristate PFD with 150 ps of
reset delay, an ideal pump of 100 uA times 2^s, Rz = 25 kOhm / 2^(s/2),
Cz = 25 pF, Cp = 1.0 pF, an oscillator of 80 MHz/V and a divide-by-30 taken
from the oscillator's phase. It starts 0.49 ns late in the wide state, holds
the wide state for 1 us and steps down every 0.3 us.

The continuous-time loop gain of the same numbers gives 1.04 MHz and 67 deg
in the nominal state and 8.3 MHz and 67 deg in the wide state; with half a
reference period and 0.3 ns of delay the wide state keeps 51.5 deg. In the
transient the phase error fell below 1 ps within 0.5 us in the wide state,
and over the six steps it stayed within 2.5 ps, most of which is the time-step
jitter of the XSPICE bridges; the ideal pump and switches inject nothing. These
are model figures (behavioural deck, plan numbers), not circuit figures.

## First start-up failure

The first run drove the tune node to -14 V. The divider's output was high at
time zero, the XSPICE bridge took that as an fb edge, and dn stayed on for
5 ns at 6.4 mA into 1 pF. The start phase now puts fb low at time zero and
the first reference edge at 4 ns.

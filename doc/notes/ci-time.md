# CI time

The whole `.ci/run` of revision 5df0220, on a clean clone with an empty HOME
and CI=true on an 8-core machine, took 43.0 minutes of wall time and 262
CPU-minutes (user 259.8, system 1.9, from `/usr/bin/time` around the run).
The run of revision 8cddcd9 before it, which differed in the lock bench's
tight-reltol tail (0.45 us there, 1 us here), took 40.8 minutes and 248
CPU-minutes. That is well over the 200 CPU-minute budget, and
on a 2-core machine the run would take over CI's 120 minutes. The row
`ci-cpu` in `signoff/pending` holds it. The revision before this session's
work took 206 CPU-minutes; this one added the model-row fault, tune curves to
both rails in the model and agree benches, and a larger oscillator.

The shares below were taken by sampling every process's CPU time once a
second during the run and summing it by the run folder (bench and corner)
that the process worked in. The samples add up to 258 CPU-minutes; the rest
is short processes that ended between samples. A fault's runs count with the
bench that they rerun. Every core was busy for most of the run, which
inflates CPU time against the same benches run alone (the lock bench took 23
to 31 CPU-minutes a corner in single runs on a less loaded machine).

| Bench | typ | slow | fast | All corners | Plan |
|---|---|---|---|---|---|
| lock | 35.7 | 35.1 | 38.4 | 109.1 | 90 |
| model, with the cz_unit_on_tune fault's three runs | 14.5 | 14.1 | 13.6 | 42.3 | 12 |
| agree | 12.8 | 14.6 | 16.8 | 44.3 | 21 |
| osc | 7.9 | 7.4 | 8.0 | 23.4 | 12 |
| divider | 3.5 | 3.5 | 3.5 | 10.5 | 18 with pump, pfdmiss and rz |
| pump | 3.6 | 2.9 | 3.0 | 9.5 |  |
| rz, with the rz fault's three runs | 1.1 | 1.2 | 1.0 | 3.3 |  |
| bandtemp | 2.1 | 1.8 | 1.9 | 5.8 |  |
| startup (-40 C and 100 C) | 2.1 | 1.7 | 1.8 | 5.7 |  |
| pfdmiss | 1.0 | 1.0 | 1.0 | 3.0 |  |
| build, unit tests, logic bench, logic fault | | | | 1.5 | 8 |

## Where the time goes

The lock bench is 40 % of it: its settling run (bias, PFD, pump and filter on
transistors) and the ten periods with every block on transistors take about
15 and 12 CPU-minutes a corner (`doc/notes/lock-cpu-time.md`). The model
bench is about 7 CPU-minutes a corner, and the model-row fault reruns it at
every corner, so it counts twice. The agree bench's transistor step runs the
model's settling time and more at about 0.35 CPU-seconds a simulated
nanosecond. The osc bench grew from 4.3 to about 7.5 CPU-minutes a corner
with the tune levels at both rails and the larger oscillator.

To come back under budget with the glitch, spur and jitter benches still to
add, the next revision has to win back about 100 CPU-minutes. The pieces
within reach are the model bench's tune curves (one transient per band that
it reads, at 0.65 CPU-seconds a simulated nanosecond), the agree step's
length, and the lock bench's ten-period run.

# CI time

The whole `.ci/run` of revision 8cddcd9, on a clean clone with an empty HOME
and CI=true on an 8-core machine, took 40.8 minutes of wall time and 248
CPU-minutes (user 246.2, system 2.0, from `/usr/bin/time` around the run and
the run's own `times` line). That is well over the 200 CPU-minute budget, and
on a 2-core machine the run would take over CI's 120 minutes. The row
`ci-cpu` in `signoff/pending` holds it. The revision before this session's
work took 206 CPU-minutes; this one added the model-row fault, tune curves to
both rails in the model and agree benches, and a larger oscillator.

The shares below were taken by sampling every process's CPU time once a
second during the run and summing it by the run folder (bench and corner)
that the process worked in. The samples add up to 245 CPU-minutes; the rest
is short processes that ended between samples. A fault's runs count with the
bench that they rerun. Every core was busy for most of the run, which
inflates CPU time against the same benches run alone (the lock bench took 23
to 31 CPU-minutes a corner in single runs on a less loaded machine).

| Bench | typ | slow | fast | All corners | Plan |
|---|---|---|---|---|---|
| lock | 33.5 | 31.6 | 34.1 | 99.3 | 90 |
| model, with the cz_unit_on_tune fault's three runs | 14.8 | 14.6 | 16.1 | 45.4 | 12 |
| agree | 12.3 | 14.2 | 15.5 | 42.0 | 21 |
| osc | 7.6 | 7.4 | 7.9 | 22.8 | 12 |
| divider | 3.2 | 3.1 | 3.0 | 9.4 | 18 with pump, pfdmiss and rz |
| pump | 3.2 | 3.3 | 3.1 | 9.6 |  |
| rz, with the rz fault's three runs | 1.2 | 1.3 | 1.1 | 3.6 |  |
| bandtemp | 1.4 | 1.2 | 1.1 | 3.7 |  |
| startup (-40 C and 100 C) | 1.3 | 1.4 | 1.5 | 4.2 |  |
| pfdmiss | 1.1 | 1.1 | 1.1 | 3.3 |  |
| build, unit tests, logic bench, logic fault | | | | 1.7 | 8 |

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
add, the next revision has to win back about 90 CPU-minutes. The pieces
within reach are the model bench's tune curves (one transient per band that
it reads, at 0.65 CPU-seconds a simulated nanosecond), a fault aimed at a
cheaper model row, the agree step's length, and the lock bench's ten-period
run.

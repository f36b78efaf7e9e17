# CI time

The whole `.ci/run` of this revision, on a clean clone beside the shared
folder, with an empty HOME and CI=true on an 8-core machine, took 33.5
minutes of wall time and 233 CPU-minutes (user 231.6, system 1.5; from
`/usr/bin/time` around the run, and the run's own `times` line). That is over
the 200 CPU-minute budget, and on a 2-core machine the run would not finish
within CI's 120 minutes. The row `ci-cpu` in `signoff/pending` holds it.

The shares below were taken by sampling every process's CPU time once a
second during that run and summing it by the run folder (bench and corner)
that the process worked in. The samples add up to 230.8 CPU-minutes; the rest
is short processes that ended between samples. A fault's runs count with the
bench that they rerun.

| Bench | typ | slow | fast | All corners | Plan |
|---|---|---|---|---|---|
| lock | 33.9 | 33.0 | 39.5 | 106.4 | 90 |
| agree | 11.5 | 10.9 | 11.7 | 34.1 | 21 |
| divider | 6.9 | 6.9 | 7.7 | 21.5 | 18 with pump, pfdmiss and rz |
| model | 5.9 | 6.6 | 7.6 | 20.1 | 12 |
| osc | 5.0 | 4.5 | 5.2 | 14.7 | 12 |
| pump | 4.5 | 4.6 | 4.6 | 13.7 | |
| startup (-40 C and 100 C) | 2.2 | 2.0 | 2.1 | 6.3 | |
| bandtemp | 1.6 | 1.5 | 1.7 | 4.9 | |
| rz, with the rz fault's three runs | 1.5 | 1.4 | 1.3 | 4.3 | |
| pfdmiss | 1.3 | 1.2 | 1.1 | 3.6 | |
| build, unit tests, logic bench, logic fault | | | | 1.4 | 8 |

The faults took 53 s of wall time. Every bench ran in its own folder with one
ngspice thread a run; signoff ran as many runs at once as the machine has
cores.

## Where the time goes

The lock bench is nearly half of it: the settling run (2.28 us of simulated
time with the bias, PFD, pump and filter on transistors) and the ten periods
with every block on transistors take about 15 and 12 CPU-minutes a corner
(`doc/notes/lock-cpu-time.md`). The agree bench's transistor step costs
about 5 CPU-minutes a simulated microsecond, and at slow and fast it runs to
the model's settling time plus 0.5 us without settling. The divider bench
grew from 2.3 to about 7 CPU-minutes a corner when it gained the hop and the
wrong-state start, and the pump bench from 1.4 to 4.5 when it gained the
enable and net-charge cases, most of it in operating points with the PFD.

The next revision must win back at least 35 CPU-minutes before any new bench
or fault is added. The largest pieces within reach are the agree run's length
at slow and fast, the model and pump benches' seven separate net-charge runs,
and the divider bench's length.

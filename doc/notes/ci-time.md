# CI time

The whole `.ci/run` of this revision, on a clean clone beside the shared
folder, with an empty HOME and CI=true on an 8-core machine, took 30.6
minutes of wall time and 206 CPU-minutes (user 204.8, system 1.3; from
`/usr/bin/time` around the run, and the run's own `times` line). That is over
the 200 CPU-minute budget, and on a 2-core machine the run would take about
as long as CI's 120 minutes. The row `ci-cpu` in `signoff/pending` holds it.
The run of the revision before, which differed only in the lock bench's
step-time source, took 33.5 minutes and 233 CPU-minutes while other work
shared the machine, so the figure moves by about 10 % with the load.

The shares below were taken by sampling every process's CPU time once a
second during the run and summing it by the run folder (bench and corner)
that the process worked in. The samples add up to 203.6 CPU-minutes; the rest
is short processes that ended between samples. A fault's runs count with the
bench that they rerun.

| Bench | typ | slow | fast | All corners | Plan |
|---|---|---|---|---|---|
| lock | 31.0 | 29.5 | 35.0 | 95.4 | 90 |
| agree | 10.4 | 9.7 | 10.4 | 30.5 | 21 |
| divider | 6.6 | 6.4 | 6.6 | 19.5 | 18 with pump, pfdmiss and rz |
| model | 5.1 | 5.6 | 6.6 | 17.3 | 12 |
| osc | 4.3 | 4.0 | 4.3 | 12.6 | 12 |
| pump | 4.3 | 4.2 | 4.0 | 12.5 | |
| bandtemp | 1.4 | 1.4 | 1.3 | 4.0 | |
| startup (-40 C and 100 C) | 1.2 | 1.2 | 1.3 | 3.8 | |
| rz, with the rz fault's three runs | 1.2 | 1.2 | 1.2 | 3.6 | |
| pfdmiss | 0.9 | 0.9 | 0.9 | 2.7 | |
| build, unit tests, logic bench, logic fault | | | | 1.5 | 8 |

The faults took 47 s of wall time. Every bench ran in its own folder with one
ngspice thread a run; signoff ran as many runs at once as the machine has
cores.

## Where the time goes

The lock bench is nearly half of it: the settling run (2.28 us of simulated
time with the bias, PFD, pump and filter on transistors) and the ten periods
with every block on transistors take about 15 and 12 CPU-minutes a corner
(`doc/notes/lock-cpu-time.md`). The agree bench's transistor step costs
about 5 CPU-minutes a simulated microsecond, and at slow and fast it runs to
the model's settling time plus 0.5 us without settling. The divider bench
grew from 2.3 to about 6.5 CPU-minutes a corner when it gained the hop and
the wrong-state start, and the pump bench from 1.4 to about 4 when it gained
the enable and net-charge cases, most of it in operating points with the PFD.

The next revision must win back at least 10 CPU-minutes before any new bench
or fault is added, and about 35 to leave room for the glitch, spur and jitter
benches and the fault on a model row. The largest pieces within reach are the
agree run's length at slow and fast, the model and pump benches' seven
separate net-charge runs, and the divider bench's length.

# CI time

The whole `.ci/run` of revision 3697507 (leg 3's sink fast-on pull-up doubled), on a clean
clone with an empty HOME and CI unset on an 8-core machine with nothing else running, took
49.3 minutes of wall time and 256.1 CPU-minutes (user 255.1, system 1.0, from
`/usr/bin/time` around the run), over the 200 CPU-minute budget by 56. signoff/dipra.toml
ended SIGNOFF OPEN with every failure on the pending list after 40 minutes, and
signoff/cpf.toml SIGNOFF OPEN after 49, its phase-step bench last (started 2.5 minutes in,
34.6 CPU-minutes).

Shares, sampled every two seconds by run folder (249.6 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners |
|---|---|---|---|---|
| lock | 17.7 | 17.4 | 19.2 | 54.3 |
| glitch on the extracted cpf, signoff/cpf.toml | 16.9 | 15.8 | 16.7 | 49.4 |
| agree, transistor step at reltol 1e-4 | 11.0 | 12.7 | 14.8 | 38.5 |
| phasestep on the extracted cpf, signoff/cpf.toml | 34.6 | | | 34.6 |
| spur, ten samples a corner | 4.4 | 4.1 | 3.4 | 11.9 |
| model | 3.5 | 3.4 | 3.6 | 10.5 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 9.4 |
| pump | 2.9 | 2.9 | 2.7 | 8.5 |
| glitch, schematic | 3.0 | 2.9 | 2.4 | 8.3 |
| osc | 2.7 | 2.6 | 2.8 | 8.1 |
| divider | 1.5 | 1.4 | 1.6 | 4.5 |
| startup (-40 C and 100 C) | 0.9 | 0.8 | 0.8 | 2.5 |
| bandtemp | 0.7 | 0.6 | 0.8 | 2.1 |
| rz, with the rz fault's run | 0.3 | 0.3 | 0.2 | 1.6 |
| pfdmiss | 0.4 | 0.4 | 0.4 | 1.2 |
| divider_top (slow at -40 C only) | | 1.1 | | 1.1 |
| build, unit tests, DRC, LVS, extraction, logic bench and the layout fault | | | | 2.9 |

The run of revision e27ccfa below, on the same kind of machine with the old pump, used 17 %
less CPU time (213.0 CPU-minutes); the pump change does not explain that much, since every bench took more there,
so the two runs show this machine's spread as well.

## Revision e27ccfa

The whole `.ci/run` of revision e27ccfa (the glitch bench's stop pairs and the phase-step
time-out of 100 minutes, the pump of revision 0a5bb95), on a clean clone with an empty HOME
and CI unset on an 8-core machine, took 41.2 minutes of wall time and 213.0 CPU-minutes
(user 212.2, system 0.8), over the 200 CPU-minute budget by 13. Both configurations ended
SIGNOFF OPEN, and every figure in signoff/dipra.toml's values.csv equals that of the run of
revision 0a5bb95 at the README's rounding; the phase-step row read 9.134 ps again. Four
zero-phase hand runs and two glitch benches on copies ran beside it at nice 19 while
signoff/dipra.toml ran, and two more glitch benches beside the phase-step bench after it. The machine was faster again: the lock bench took 43.6 CPU-minutes
against 68.2 in the run of revision 0a5bb95.

Shares, sampled every two seconds by run folder (207.7 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners |
|---|---|---|---|---|
| lock | 14.2 | 14.0 | 15.4 | 43.6 |
| glitch on the extracted cpf, signoff/cpf.toml | 13.4 | 15.9 | 13.3 | 42.6 |
| agree, transistor step at reltol 1e-4 | 8.8 | 9.9 | 12.0 | 30.7 |
| phasestep on the extracted cpf, signoff/cpf.toml | 28.8 | | | 28.8 |
| spur, ten samples a corner | 3.5 | 4.3 | 2.7 | 10.5 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 8.8 |
| model | 2.9 | 2.8 | 2.9 | 8.6 |
| glitch, schematic | 2.2 | 2.8 | 1.9 | 6.9 |
| osc | 2.2 | 2.2 | 2.3 | 6.7 |
| pump | 2.1 | 2.2 | 2.2 | 6.5 |
| divider | 1.1 | 1.2 | 1.1 | 3.4 |
| startup (-40 C and 100 C) | 1.0 | 0.8 | 0.9 | 2.7 |
| bandtemp | 0.6 | 0.5 | 0.7 | 1.8 |
| rz, with the rz fault's run | 0.2 | 0.2 | 0.2 | 1.3 |
| pfdmiss | 0.3 | 0.3 | 0.3 | 0.9 |
| divider_top (slow at -40 C only) | | 0.8 | | 0.8 |
| build, unit tests, DRC, LVS, extraction, logic bench and the layout fault | | | | 2.7 |

## Revision 2bfd78f

Failure: CI stopped `.ci/run` of revision 2bfd78f with exit code 1 after 3868 s (64.5
minutes). The part of its log that CI printed holds the pending list and the CPU time (374.9
CPU-minutes of user time, 2.3 of system time), not the failing check. Only documents and
comments had changed since revision 0a5bb95, whose run ended SIGNOFF OPEN on both
configurations; there the phase-step bench of signoff/cpf.toml, one ngspice process, ran
last and took about 60 minutes of wall time against its time-out of 60 minutes (`minutes =
60`), and a check that times out fails. The CI machine spent 13 % more CPU time on the same
work, so the bench most likely passed its time-out there. Fix: the bench's time-out is now
100 minutes. A hand profile of the deck's first 200 ns of the late run (three profiles at
once on an 8-core machine) spent 71 s in the transient analysis, 90 % of it loading the
devices, which puts both 2 us runs at about 24 CPU-minutes; the CI run of revision 0a5bb95,
with every core busy, gave the bench 44.7. A time step cap of 300 ps or 1 ns saved 24 and
29 % of the analysis time but moved the oscillator's phase within those 200 ns by up to 196
and 459 ps against the 100 ps cap (caps of 50 and 25 ps moved it by at most 1.3 and 3.2
ps), so the cap stays.

## Revision 0a5bb95

The whole `.ci/run` of revision 0a5bb95, on a clean clone with an empty HOME
and CI unset on an 8-core machine, took 63.2 minutes of wall time and 333
CPU-minutes (user 330.9, system 2.0, from `/usr/bin/time` around the run),
over the 200 CPU-minute budget by 133. Two hand runs of about a CPU-minute
each ran beside it. signoff/dipra.toml ended SIGNOFF OPEN with every failure
on the pending list, after 51 minutes; signoff/cpf.toml, which now runs beside
it, ended SIGNOFF OPEN after 63 minutes, its phase-step bench last. The
machine was faster than for the run of revision 5889aa6 below: the lock
bench took 68.2 CPU-minutes against 144.7 on the same deck, so the shares of
the two runs can't be compared bench by bench.

Shares, sampled every two seconds by run folder (331 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners |
|---|---|---|---|---|
| lock | 22.2 | 21.9 | 24.1 | 68.2 |
| glitch on the extracted cpf, signoff/cpf.toml | 19.6 | 23.2 | 19.7 | 62.5 |
| agree, transistor step at reltol 1e-4 | 13.9 | 15.7 | 18.9 | 48.5 |
| phasestep on the extracted cpf, signoff/cpf.toml (new) | 44.7 | | | 44.7 |
| spur, ten samples a corner | 5.9 | 7.2 | 5.6 | 18.7 |
| model | 5.1 | 4.8 | 5.2 | 15.2 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 13.6 |
| osc | 3.8 | 3.7 | 4.0 | 11.5 |
| glitch, schematic | 3.8 | 4.5 | 3.0 | 11.3 |
| pump | 3.5 | 3.5 | 3.5 | 10.5 |
| divider | 1.9 | 1.8 | 2.0 | 5.7 |
| startup (-40 C and 100 C) | 1.1 | 1.1 | 1.1 | 3.4 |
| bandtemp | 1.0 | 1.0 | 1.0 | 3.1 |
| pfdmiss | 0.5 | 0.6 | 0.5 | 1.6 |
| divider_top (slow at -40 C only) | | 1.3 | | 1.3 |
| rz, with the rz fault's run | 0.4 | 0.3 | 0.3 | 2.2 |
| build, unit tests, DRC, LVS, extraction, logic bench and the layout fault | | | | 8.9 |

The phase-step bench is the new part: its two 2 us runs on the extracted cpf
are one ngspice process, so it sets the run's end. The two extracted benches
together are 107 CPU-minutes, a third of the run.

## Revision 5889aa6

The whole `.ci/run` of revision 5889aa6, on a clean clone with an empty HOME
and CI unset (signoff reads CI only to refuse --record, which the run does
not use) on an 8-core machine with nothing else running, took 110.9
minutes of wall time and 551 CPU-minutes (user 548.2, system 2.9, from
`/usr/bin/time` around the run), over the 200 CPU-minute budget by 351 and
within 10 minutes of CI's 120-minute limit. Both configurations ended
SIGNOFF OPEN, with 35 of 46 spec items passed in signoff/dipra.toml and
every figure in report.json equal, at the README's rounding, to the run of
9a8104c that the README quotes. The revision draws the pump
anew, so LVS of signoff/cpf.toml matches and its glitch bench runs on the
extracted cpf at three corners for the first time since the pump's rebuild
(no figure, 28 minutes of wall time after signoff/dipra.toml had ended).

This machine is slower than the one of the earlier runs: the pfdmiss bench
at typ alone on the idle machine after the run took 55.7 CPU-seconds against
34.8 there, and under the run's full load every unchanged bench took about
twice its earlier share. signoff/dipra.toml's spec group alone took 65
minutes of wall time, and for its last part the agree bench at fast ran on
its own.

Shares, sampled once a second by run folder (541 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners | Revision 1913a66 |
|---|---|---|---|---|---|
| lock | 47.5 | 45.8 | 51.4 | 144.7 | 76.9 |
| agree, transistor step at reltol 1e-4 | 29.4 | 34.7 | 44.5 | 108.7 | 54.9 |
| glitch on the extracted cpf, signoff/cpf.toml | 27.9 | 24.3 | 26.4 | 78.6 | not run |
| model | 10.8 | 10.6 | 11.2 | 32.6 | 15.6 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 32.2 | 16.6 |
| spur, ten samples a corner | 9.3 | 8.6 | 11.0 | 28.9 | 15.8 |
| osc | 8.7 | 8.5 | 8.8 | 26.0 | 12.1 |
| pump | 7.4 | 7.1 | 7.7 | 22.2 | 11.7 |
| glitch, schematic | 7.5 | 7.8 | 5.8 | 21.1 | 10.1 |
| divider | 4.1 | 4.0 | 3.9 | 12.0 | 6.9 |
| startup (-40 C and 100 C) | 3.1 | 3.2 | 3.1 | 9.3 | 3.7 |
| bandtemp | 2.7 | 2.6 | 2.6 | 7.9 | 3.6 |
| pfdmiss | 1.2 | 1.2 | 1.1 | 3.6 | 1.7 |
| divider_top (slow at -40 C only) | | 2.7 | | 2.7 | 1.5 |
| rz, with the rz fault's run | 0.8 | 0.9 | 0.9 | 5.0 | 2.7 |
| build, unit tests, DRC, LVS, extraction, logic bench and faults | | | | 5.7 | 2.7 |

The rows do not change in what they run except the glitch on the extracted
cpf, which adds 78.6 CPU-minutes; the rest of the rise is the machine. The
two configurations run one after the other, so the extracted glitch bench's
three runs also add their whole time to the wall time, while the agree
bench's tail leaves seven of the eight cores idle. The budget is missed either
way (pending row `ci-cpu`).

## Revision 1913a66

The whole `.ci/run` of revision 1913a66, on a clean clone with an empty HOME
and CI unset (signoff reads CI only to refuse --record, which the run does
not use) on an 8-core machine with nothing else running, took 42.3
minutes of wall time and 243 CPU-minutes (user 241.8, system 1.7, from
`/usr/bin/time` around the run), over the 200 CPU-minute budget by 43. Both
configurations ended SIGNOFF OPEN, with 35 of 46 spec items passed in
signoff/dipra.toml as at revision 9a8104c. The revision changes documents and
the pending list only.

Shares, sampled once a second by run folder (237 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners | Revision 9a8104c |
|---|---|---|---|---|---|
| lock | 25.3 | 24.6 | 27.0 | 76.9 | 74.5 |
| agree, transistor step at reltol 1e-4 | 15.5 | 16.9 | 22.5 | 54.9 | 53.7 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 16.6 | 14.9 |
| spur, ten samples a corner | 5.1 | 5.1 | 5.7 | 15.8 | 18.1 |
| model | 5.2 | 5.1 | 5.3 | 15.6 | 16.7 |
| osc | 3.9 | 4.0 | 4.1 | 12.1 | 12.9 |
| pump | 3.9 | 3.9 | 3.9 | 11.7 | 11.5 |
| glitch, schematic | 3.5 | 3.7 | 2.9 | 10.1 | 11.4 |
| divider | 2.3 | 2.4 | 2.2 | 6.9 | 6.6 |
| startup (-40 C and 100 C) | 1.4 | 1.1 | 1.2 | 3.7 | 3.7 |
| bandtemp | 1.2 | 1.1 | 1.3 | 3.6 | 3.6 |
| pfdmiss | 0.6 | 0.6 | 0.6 | 1.7 | 2.1 |
| divider_top (slow at -40 C only) | | 1.5 | | 1.5 | 1.4 |
| rz, with the rz fault's run | 0.5 | 0.4 | 0.4 | 2.7 | 2.5 |
| signoff/cpf.toml, build, unit tests, logic bench, logic fault | | | | 2.7 | 2.4 |

The benches move by up to 2.3 CPU-minutes each way against the run of
9a8104c with the same decks and netlists, so we take that as the spread of
this machine under full load. The budget is still missed (pending row `ci-cpu`).

## Revision 9a8104c

The whole `.ci/run` of revision 9a8104c, on a clean clone with an empty HOME
and CI=true on an 8-core machine with nothing else running, took 41.3
minutes of wall time and 243 CPU-minutes (user 241.1, system 1.7, from
`/usr/bin/time` around the run), over the 200 CPU-minute budget by 43. Both
configurations ended SIGNOFF OPEN.

Shares, sampled once a second by run folder (236 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners | Revision d42905b |
|---|---|---|---|---|---|
| lock | 24.2 | 24.0 | 26.3 | 74.5 | 61.9 |
| agree, transistor step at reltol 1e-4 | 15.2 | 17.1 | 21.5 | 53.7 | 44.3 |
| spur, ten samples a corner | 5.7 | 5.9 | 6.5 | 18.1 | 13.7 |
| model | 5.6 | 5.3 | 5.8 | 16.7 | 13.2 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 14.9 | 12.5 |
| osc | 4.2 | 4.1 | 4.5 | 12.9 | 10.1 |
| pump | 3.8 | 3.7 | 4.1 | 11.5 | 9.7 |
| glitch, schematic | 3.8 | 4.3 | 3.3 | 11.4 | 8.8 |
| divider | 2.3 | 2.2 | 2.1 | 6.6 | 5.3 |
| startup (-40 C and 100 C) | 1.2 | 1.2 | 1.3 | 3.7 | 3.3 |
| bandtemp | 1.4 | 1.1 | 1.1 | 3.6 | 3.1 |
| pfdmiss | 0.7 | 0.7 | 0.8 | 2.1 | 1.6 |
| divider_top (slow at -40 C only) | | 1.4 | | 1.4 | |
| rz, with the rz fault's run | 0.5 | 0.4 | 0.4 | 2.5 | 2.3 |
| signoff/cpf.toml, build, unit tests, logic bench, logic fault | | | | 2.4 | 3.1 |

This revision adds the divider_top bench (1.4 CPU-minutes) and 2 ns to the
divider bench's run (about 2 %), and a 14 uA reference of nine transistors
to the bias block, which every bench with the bias block carries. The rest
of the rise is in benches whose decks and netlists this revision did not
change in any way that bears on their time: the pfdmiss bench, which holds
no bias block, took 2.1 CPU-minutes against 1.6, and the osc, pump and
glitch benches 20 to 30 % more. The pfdmiss bench at typ alone on the idle
machine took 34.8 CPU-seconds after the run, against 0.7 CPU-minutes in it,
so this machine is slower than the one of the run of d42905b, and full
load slows it by a further fifth. The budget is missed here either way
(pending row `ci-cpu`). On a 2-core machine this run would take about 120
minutes, CI's limit.

## Revision d42905b

The whole `.ci/run` of revision d42905b, on a clean clone with an empty HOME
and CI=true on an 8-core machine with nothing else running, took 33.8
minutes of wall time and 197 CPU-minutes (user 195.7, system 1.4, from
`/usr/bin/time` around the run), within the 200 CPU-minute budget by 3. Both
configurations ended SIGNOFF OPEN, and every figure of signoff/dipra.toml
equals that of revision 4674dad below: the only change between them is in
the layout script, whose geometry only signoff/cpf.toml reads.

Shares, sampled once a second by run folder (192 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners | Revision 4674dad |
|---|---|---|---|---|---|
| lock | 20.2 | 19.7 | 22.0 | 61.9 | 63.4 |
| agree, transistor step at reltol 1e-4 | 12.3 | 14.0 | 18.0 | 44.3 | 45.5 |
| spur, ten samples a corner | 5.2 | 4.6 | 3.9 | 13.7 | 16.3 |
| model | 4.4 | 4.2 | 4.6 | 13.2 | 16.2 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 12.5 | 13.4 |
| osc | 3.4 | 3.3 | 3.4 | 10.1 | 12.1 |
| pump | 3.3 | 3.1 | 3.3 | 9.7 | 10.0 |
| glitch, schematic | 3.1 | 3.2 | 2.5 | 8.8 | 10.7 |
| divider | 1.8 | 1.6 | 1.9 | 5.3 | 5.0 |
| bandtemp | 1.1 | 1.0 | 1.0 | 3.1 | 3.5 |
| startup (-40 C and 100 C) | 1.1 | 1.1 | 1.1 | 3.3 | 3.2 |
| pfdmiss | 0.5 | 0.5 | 0.6 | 1.6 | 1.7 |
| rz, with the rz fault's three runs | 0.4 | 0.4 | 0.4 | 2.3 | 2.2 |
| signoff/cpf.toml (DRC, LVS, extraction, the glitch bench stopping at once, layout fault) | | | | 1.8 | 1.9 |
| build, unit tests, logic bench, logic fault | | | | 1.3 | 1.7 |

The same benches took 211 CPU-minutes in the run of revision 4674dad, which
shared the machine for its first 20 minutes, so the margin under the budget
is within the spread that load alone gives (pending row `ci-cpu`). On a
2-core machine this run would take about 99 minutes of CI's 120.

## Revision 4674dad

The whole `.ci/run` of revision 4674dad, on a clean clone with an empty HOME
and CI=true on an 8-core machine, took 37.8 minutes of wall time and 211
CPU-minutes (user 209.9, system 1.5, from `/usr/bin/time` around the run),
against the 200 CPU-minute budget (pending row `ci-cpu`). Both
configurations ended SIGNOFF OPEN. For its first 20 minutes a pump study
ran its model and glitch benches beside it, two simulations at most; after that the
machine was its own.

Shares, sampled once a second by run folder (207 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners | Revision 4b02bce |
|---|---|---|---|---|---|
| lock | 21.0 | 20.1 | 22.3 | 63.4 | 111.2 |
| agree, transistor step at reltol 1e-4 | 12.9 | 14.4 | 18.2 | 45.5 | 83.5 |
| spur, ten samples a corner | 6.4 | 5.1 | 4.8 | 16.3 | 24.6 |
| model | 5.4 | 5.2 | 5.6 | 16.2 | 25.4 |
| cz_unit_on_tune fault (model bench at three corners) | | | | 13.4 | 22.6 |
| osc | 4.0 | 3.9 | 4.2 | 12.1 | 17.4 |
| glitch, schematic | 3.8 | 4.0 | 2.9 | 10.7 | 17.5 |
| pump | 3.3 | 3.3 | 3.4 | 10.0 | 17.9 |
| divider | 1.6 | 1.6 | 1.8 | 5.0 | 9.4 |
| bandtemp | 1.1 | 1.1 | 1.3 | 3.5 | 5.3 |
| startup (-40 C and 100 C) | 1.1 | 1.0 | 1.1 | 3.2 | 4.8 |
| pfdmiss | 0.6 | 0.6 | 0.5 | 1.7 | 2.5 |
| rz, with the rz fault's three runs | 0.4 | 0.3 | 0.4 | 2.2 | 3.6 |
| signoff/cpf.toml (DRC, LVS, extraction, the glitch bench stopping at once, layout fault) | | | | 1.9 | 2.6 |
| build, unit tests, logic bench, logic fault | | | | 1.7 | 2.6 |

The lock and agree decks are the ones of revision 4b02bce but for a
parameter and the agree bench's pause points, which took 1 to 2 % off its
Newton iterations (`doc/notes/agree-bench.md`, CPU time). Most of the
difference from that run is the machine's load: then another lock run shared
it for 18 minutes and every core was busy to the end, and the same decks ran
1.5 to 1.8 times longer in CPU time. Of the changes since, KLU and a coarser
step cap in the model bench's free-node run took about a tenth off the model
bench and its fault (`doc/notes/model-bench-cpu.md`), and the glitch bench's
first visits now start from the level before (about 5 %,
`doc/notes/glitch-bench.md`). The cuts tried on the lock, agree, spur and osc
benches that moved a figure beyond its spread were not kept (their notes).
On a 2-core machine this run would take about 106 minutes, close to CI's 120.

## Revision 4b02bce

The whole `.ci/run` of revision 4b02bce, on a clean clone with an empty HOME
and CI=true on an 8-core machine, took 61.5 minutes of wall time and 356
CPU-minutes (user 353.8, system 2.3, from `/usr/bin/time` around the run),
against the 200 CPU-minute budget (pending row `ci-cpu`). Both
configurations ended SIGNOFF OPEN. For its first 18 minutes a lock bench run
at fast shared the machine with it, so every share below carries some of
that load.

Shares, sampled once a second by run folder (351 CPU-minutes in the samples):

| Bench | typ | slow | fast | All corners | Before (revision 46a3ce9) |
|---|---|---|---|---|---|
| lock | 36.5 | 35.4 | 39.3 | 111.2 | 86.7 |
| agree, transistor step at reltol 1e-4 | 24.1 | 26.3 | 33.1 | 83.5 | 33.5 |
| model | 8.4 | 8.4 | 8.6 | 25.4 | 35.2 with its fault |
| cz_unit_on_tune fault (model bench at three corners) | | | | 22.6 | |
| spur, ten samples a corner | 8.5 | 8.3 | 7.8 | 24.6 | 17.0 |
| glitch, schematic | 6.4 | 6.4 | 4.7 | 17.5 | 37.4 with the extracted run |
| pump | 6.0 | 5.8 | 6.1 | 17.9 | 7.9 |
| osc | 5.8 | 5.7 | 5.9 | 17.4 | 14.7 |
| divider | 3.0 | 3.1 | 3.3 | 9.4 | 7.3 |
| bandtemp | 2.0 | 1.6 | 1.7 | 5.3 | 3.6 |
| startup (-40 C and 100 C) | 1.6 | 1.6 | 1.6 | 4.8 | 5.8 |
| pfdmiss | 0.9 | 0.9 | 0.7 | 2.5 | 2.3 |
| rz, with the rz fault's three runs | 0.7 | 0.7 | 0.6 | 3.6 | 3.0 |
| signoff/cpf.toml (DRC, LVS, extraction, the glitch bench stopping at once, layout fault) | | | | 2.6 | |
| build, unit tests, logic bench, logic fault | | | | 2.6 | 3.7 |

The lock bench grew because its settling run now follows the reset schedule
(56, 15, 65, 1, 15, 18, 19), which reaches the nominal state 1.89 us after
the hop against 1.42 us for the earlier values, and the agree bench doubled
because its transistor step runs at reltol 1e-4 on a pump whose model settles
later (1.24 to 1.74 us). The pump bench's free-node and dummy-node runs added
about 3 CPU-minutes a corner. The glitch bench on the drawn cpf stops at once,
because the drawing no longer matches the rebuilt pump, which saved about
28 CPU-minutes there. On a 2-core machine this run would take about three
hours, over CI's 120 minutes.

## Revision 46a3ce9

The whole `.ci/run` of revision 46a3ce9, on a clean clone with an empty HOME
and CI=true on an 8-core machine, took 48.2 minutes of wall time and 261
CPU-minutes (user 259.7, system 1.6, from `/usr/bin/time` around the run).
It ran signoff/dipra.toml and, for the first time, signoff/cpf.toml (DRC,
LVS, extraction, the glitch bench on the extracted cpf and the layout
fault), and it added the spur and glitch benches to signoff/dipra.toml. The
model, agree and osc benches were made cheaper in the same revision
(`doc/notes/model-bench-cpu.md`, `doc/notes/vco-osc-bench-time.md`), which
paid for about half of what the new benches cost. The run is still over the
200 CPU-minute budget (pending row `ci-cpu`).

Shares, sampled once a second by run folder as before (258 CPU-minutes in
the samples); glitch holds both configurations, about 3 CPU-minutes a corner
on the schematic and 9.5 on the extracted cpf:

| Bench | typ | slow | fast | All corners | Plan |
|---|---|---|---|---|---|
| lock | 28.5 | 27.5 | 30.7 | 86.7 | 90 |
| glitch, schematic and extracted | 12.4 | 12.5 | 12.5 | 37.4 | 12 |
| model, with the cz_unit_on_tune fault's three runs | 12.0 | 11.4 | 11.7 | 35.2 | 12 |
| agree | 9.6 | 11.0 | 12.9 | 33.5 | 21 |
| spur, ten samples a corner | 5.2 | 5.9 | 5.9 | 17.0 | 12 |
| osc | 4.9 | 4.8 | 5.1 | 14.7 | 12 |
| pump | 2.8 | 2.7 | 2.5 | 7.9 | 18 with divider, pfdmiss and rz |
| divider | 2.2 | 2.4 | 2.6 | 7.3 | |
| startup (-40 C and 100 C) | 2.0 | 2.0 | 1.8 | 5.8 | |
| bandtemp | 1.2 | 1.1 | 1.2 | 3.6 | |
| rz, with the rz fault's three runs | 1.0 | 1.0 | 1.0 | 3.0 | |
| pfdmiss | 0.8 | 0.8 | 0.6 | 2.3 | |
| build, unit tests, logic bench, logic fault, DRC, LVS, extraction, layout fault | | | | 3.7 | 8 |

The lock bench took less than in the run before (86.7 against 109.1
CPU-minutes) with the same bench; the machine was less loaded in its last
quarter hour, when the lock runs were the only ones left. What is left to win
back is listed with the benches' own rows in `signoff/pending` (`lock-cpu`,
`model-cpu`, `agree`, `osc-cpu`) and in their notes. The glitch bench on the
extracted cpf is the largest new item: the extracted netlist holds about
7,400 capacitors, and KLU already took it from 976 to 600 CPU-seconds at typ.

## Revision 5df0220

The whole `.ci/run` of revision 5df0220, on a clean clone with an empty HOME
and CI=true on an 8-core machine, took 43.0 minutes of wall time and 262
CPU-minutes (user 259.8, system 1.9, from `/usr/bin/time` around the run).
The run of revision 8cddcd9 before it, which differed in the lock bench's
tight-reltol tail (0.45 us there, 1 us here), took 40.8 minutes and 248
CPU-minutes. That is well over the 200 CPU-minute budget, and
on a 2-core machine the run would take over CI's 120 minutes. The row
`ci-cpu` in `signoff/pending` holds it. The revision before these changes
took 206 CPU-minutes; this one added the model-row fault, tune curves to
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

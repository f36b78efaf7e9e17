# CPU time of the lock runs

The whole loop on transistors holds 1084 PSP devices at typ: 370 in the pump
and filter, 339 in the swallow counter, 176 in the PFD, 82 in the prescaler,
46 in the output buffer, 44 in the oscillator and 27 in the bias cell. With
the 3 GHz tank the time step stays near 10 ps, and a lock run from a 0.6 ns
phase error through the wide state and six steps needs about 3 us, which
would take hours a corner. That is far over the 30 minutes a corner that the
specification allows, so the lock bench uses the two-run form.

## How the bench keeps its CPU time down

- The settling run ends 0.5 us after the logic's last step, plus the 32
  periods that are judged (2.3 us). It starts with vtune and Cz at the lock
  point of the fitted curve, so the loop starts with a phase error alone.
  Ending it 0.1 us after the last step (1.9 us) saved about a fifth of its
  time, but at slow the error was still drifting then, and the frequency
  error over the judged periods came to 11.4 ppm (lock bench run at slow,
  latest oscillator), so the 0.5 us stays. Only the last 1 us runs at
  reltol 1e-4 (`tight_reltol` in the bench, `doc/notes/lock-step-times.md`);
  a whole run at that reltol would cost about twice as much.
- Pass one of the ten-period run has no PFD and no pump, and stops at 28 ns,
  just past the fb edges that pass two needs (R0 to R2 and the fall after R0).
- Pass two clears the PFD with one reference edge right after R0
  (`doc/notes/lock-sign-hold.md`), so its checked periods start at R2 and it
  runs 126 ns where it ran 136 ns.
- Each oscillator fit point starts the tank with a 0.1 pC current pulse on
  tp, as the tune-port run does, and times cycles 20 to 40, so it stops at
  15 ns. Without the pulse it timed cycles 30 to 60 and stopped at 23 ns,
  because the tank started from rounding and was still settling. In hand
  runs at typ (band 7, on the inputs of the lock bench at revision 17b8bb8)
  the frequency over each window against cycles 80 to 110 read:

  | Window | Kick | 0.15 V | 0.6 V |
  |---|---|---|---|
  | cycles 30 to 60 (before) | none | +14.8 ppm | -17.9 ppm |
  | cycles 20 to 40 | none | +100.9 ppm | +62.2 ppm |
  | cycles 20 to 40 (now) | 0.1 pC | +28.0 ppm | -15.5 ppm |

  The kicked short window is as close as the old one. Back to back at
  0.6 V (load average 12) the new point took 16.5 CPU-s against 23.1.
- The fit decks use KLU. A fit point at typ took 15.9 s with KLU against
  20.3 s with Sparse, and the two frequencies agreed within 6 ppm (the
  start-up from rounding came 0.33 ns earlier with KLU).
- The band search's mid-window points are reused in the oscillator table, and
  the table points, the tune-port run, pass one and the logic's build run side
  by side, one thread each, at most two at a time (`jobs_at_once` in
  `benches/lock.sh`). The settling run and pass two run side by side. The
  phase before put ten processes on the cores at once, and in a typ run of
  revision 5df0220 the fit points took 21.6 to 22.6 CPU-s each there against
  14.7 and 15.9 CPU-s for the two band-search points that ran alone before
  them.
- n31 and band drive no block in the settling run and the probe, so their five
  kit buffers are left out there (20 of about 640 devices in the settling
  run), and the bench reads them at the logic's bridges.
- The transistor runs use KLU. On the settling run's first 0.3 us it took
  95 s against 121 s for Sparse (ad hoc runs at typ), and the phase error of
  the two agreed within 0.1 ps over the first ten periods.
- ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which the
  logic's bridges are. `set xtrtol=7` keeps the time-step control that the
  settling run had before the logic went in.

## Time-step cap of the settling run

The time step of the settling run stays capped at 100 ps between pump pulses,
because a larger cap moves the result. In ad hoc runs at typ with KLU, a
200 ps cap saved 25 % and a 400 ps cap 40 % of the first 1.6 us, but the wide
state took a visibly different path (the phase error 0.2 us in was -514 ps
with 100 ps, -460 ps with 200 ps and -261 ps with 400 ps). A settling run at
slow with the 200 ps cap (old oscillator, 20 cycles a step, lock-point start)
took 17 435 points against 26 920, but overshot to -543 ps against -605 ps,
and ended at a static error of -62 ps with 4.7 ps peak to peak against -48 ps
with 1.6 ps.

## Measured

The bench prints the CPU time of each part (user plus system, single-threaded
ngspice) and the settling run's time points before and after the switch to
the tight reltol. The table gives `signoff sim signoff/dipra.toml lock --corner C
-j 2` runs, each corner beside the others on a machine that other work kept at
a load average of 7 to 17 on its 8 cores, so every figure carries some of that
load. Revision 17b8bb8 has the fit points of 23 ns without a kick and up to
ten processes at once. Revision f372fb6 has this revision's fit and at most
two (its fast run was stopped in the settling run), and revision cae1bec the
same bench with the rebuilt pump. The shorter fit points took 21 to 23 % off
the fit at typ and slow, about 35 CPU-s a corner. All times are CPU-seconds unless marked, and every run is on the
schematic with the reset schedule.

| Part | Simulated time | typ, 17b8bb8 | slow, 17b8bb8 | fast, f372fb6 | typ, cae1bec | slow, cae1bec | fast, cae1bec |
|---|---|---|---|---|---|---|---|
| oscillator fit (8 or 9 runs) | 23 ns each, 15 ns from f372fb6 on | 151.2 | 162.6 | 124.6 | 117.2 | 128.5 | 151.2 |
| tune port | 24.5 ns | 20.9 | 18.2 | 21.5 | 25.5 | 23.3 | 29.2 |
| logic build (Verilator) | | 11.9 | 11.3 | 14.2 | 17.1 | 16.5 | 15.1 |
| probe | 1.47 us | 11.3 | 11.1 | 12.4 | 12.7 | 14.3 | 12.1 |
| settling run | 2.30 us | 1127.2 | 1151.0 | | 1136.8 | 1099.8 | 1645, stopped |
| ten periods, pass one | 28 ns | 65.5 | 50.7 | 94.4 | 81.6 | 80.4 | 106.5 |
| ten periods, pass two | 126 ns | 605.7 | 577.7 | | 682.8 | 630.2 | 762.9 |
| whole `signoff sim`, CPU-minutes | | 33.4 | 33.2 | | 34.7 | 33.4 | 45.5 |

With the rechosen reset values (revision 60c3117, load average 5 to 7) the
bench took 36.4 CPU-minutes at typ and 35.9 at slow, the settling run 1268
and 1273 CPU-s of it (24 570 time points before the switch at typ, 21 901
after) and pass two 658 and 628.

Two more runs, with the bench's parts one at a time (a local override of
`jobs_at_once`) and other work at a load average of 7 to 11, give the part
times below. The slow run has the 3e-4 tail, which was not kept (section
"Tail at reltol 3e-4").

| Part | typ, 07d0197 | slow, d1079a4 (3e-4 tail) |
|---|---|---|
| oscillator fit | 93.4 (8 runs) | 81.9 (9 runs) |
| tune port | 19.2 | 16.1 |
| logic build | 13.3 | 13.5 |
| probe | 13.1 | 10.4 |
| settling run | 1200.4 | 673.8 |
| ten periods, pass one | 76.2 | 55.6 |
| ten periods, pass two | 604.6 | 385.9 |
| whole `signoff sim`, CPU-minutes (user plus system) | 33.8 | 20.7 |
| wall time, minutes | 36.6 | 15.9 |

The fast settling run of revision cae1bec stopped with a time step too small
at 0.383 us, and ngspice then resumed it from time zero up to its end, which
the bench now prevents (`doc/notes/lock-fast-timestep.md`), so its CPU time
holds both attempts.

The settling run holds the bias, PFD, pump and filter and the kit buffers on
transistors, pass one the oscillator, dividers, buffer and bias (538
devices), pass two every block (1084 devices before the pump's rebuild), and
the fit and tune-port runs the oscillator with its coil, bias, prescaler and
buffer.

The settling run and pass two are about 85 % of the bench. At typ the
settling run's first 1.3 us (hold opening, wide state and states 5 to 1 at the
default reltol) took 18 064 time points and its last 1 us at reltol 1e-4
21 957, and the tail's points cost more Newton iterations each, so the tail is
about two thirds of the run. Pass two's time step sits at the 10 ps cap,
which is 32 points a cycle at 3.1 GHz and already fewer than the 50 that
frequency work asks for, so the cap can't grow, and the ten checked periods
need 100 ns of it.

## Against the 20-minute aim

Twenty CPU-minutes a corner is 1200 CPU-s. The fit, the tune port, the
logic's build, the probe and pass one take about 250 CPU-s together, which
leaves about 950 CPU-s for the settling run and pass two against the 1700
to 1800 that they take. Neither can lose that much on the runs it is judged on
today:

- Pass two is ten checked periods of 10 ns on all 1084 devices at the 10 ps
  cap, and its 24 ns lead-in is the time to R2, which the pump's enable needs
  (R0 comes 2 ns after the reset's release, the checked periods start at R2).
- The settling run is the reset schedule's 189 cycles after the hold opens,
  0.5 us of settling and the 32 judged periods. The earlier reset values
  took 142 cycles, and the present ones add 0.47 us at the default reltol, about
  150 CPU-s by the rate of the first 1.3 us. At slow the phase error still
  drifts by about 7 ps through the judged periods with 0.5 us
  (`doc/notes/lock-step-times.md`), so the run can't be shorter.

What would reach 20 minutes changes the numerics of a judged run, and each
needs a convergence check first: a larger time-step cap in the settling run
(its quiet 79 points a period in the tail, section above, but the wide state's
path moved with the cap), a tail at a looser reltol, or a second settling run
that starts from the first one's state at the last step and runs the tail
alone. Looser tails were tried at reltol 3e-4 and at trtol 1, and both read
the slow corner's frequency error further below a 1e-5 reference than the
bench's tail does (section "Tail at reltol 3e-4"). The other two were not
tried.

## Tolerance of the tight tail

The noise that the tight tail removes comes from the time step, not from the
Newton tolerance. We checked this with the PFD, pump, filter and bias on
transistors at typ in the nominal state and the loop open, fb from the same
divider stand-in 40 ps ahead of the reference and vtune at the lock point. The
net charge of each period was read from the filter voltages 8 ns after each
reference edge. The table gives the mean of periods 5 to 15,
the noise from period to period (rms of the differences over the square root
of 2), and the cost of the 163.5 ns run. These were ad hoc runs with other
simulations on the machine, so the CPU times carry the load average in
parentheses, and the Newton iterations (ngspice's `rusage`) are the steadier
measure.

| Setting | Net charge, fC | Noise, fC | Time points | Newton iterations | CPU-s |
|---|---|---|---|---|---|
| default (reltol 1e-3, trtol 7) | -3.46 | 0.334 | 2157 | | 61 (4) |
| reltol 1e-4, as the tail runs | -2.28 | 0.038 | 3608 | 16 419 | 110 (9), 115 (7) |
| reltol 1e-5 | -2.09 | 0.013 | 6695 | | 167 (11) |
| reltol 1e-4, trtol 70 | -3.39 | 0.388 | 2156 | | 50 (11) |
| reltol 3e-4 | -2.24 | 0.077 | 2707 | | 68 (11) |
| reltol 2e-4 | -2.64 | 0.096 | 3017 | 13 271 | 70 (12) |
| trtol 1 | -2.49 | 0.031 | 3296 | 14 118 | 73 (10), 95 (13) |
| trtol 2 | -2.98 | 0.097 | 2780 | 11 848 | 59 (9) |
| chgtol 1e-16 | -2.93 | 0.193 | 4092 | | 111 (13) |

A tight Newton tolerance with a loose step (reltol 1e-4, trtol 70) is as noisy
as the default. Trtol 1 at the default reltol is as quiet as reltol 1e-4 with
9 % fewer time points and 14 % fewer iterations, but its mean charge sits
0.4 fC from the reltol 1e-5 run against 0.2 fC for reltol 1e-4. We did not try
breakpoints at the divider stand-in's edges. The trtol 70 run puts the noise
in the steps through the pump pulse rather than at the edges' Newton solution,
so we expect little from them.

In the deck, trtol has to change through xtrtol (`set xtrtol=1` before the
resume), because ngspice sets trtol from xtrtol whenever an XSPICE device is
present. We ran the settling run at slow with the sign-off run's own inputs
and netlist (revision 5df0220) and the tail at trtol 1 in place of reltol 1e-4.
Its phase error matched the sign-off run to every printed digit up to the
switch and stayed within 0.34 ps of it after. The tail took 19 015 time points
against 21 024, and the run took 975 CPU-s against 1129 (load average 6 to 11
here, the whole CI run there). The judged figures moved, though.

| Slow settling run, schematic | perr_start_ps | perr_pp_ps | ferr_ppm | CPU-s |
|---|---|---|---|---|
| sign-off run, tail at reltol 1e-4 | 661.4 | 2.23 | 7.19 | 1129 |
| tail at trtol 1 | 661.4 | 2.50 | 8.07 | 975 |
| tail at reltol 1e-5 | 661.4 | 3.47 | 11.21 | 1654 |

The reltol 1e-5 run was meant as the reference for the other two, but it
reads well apart from both (next section).

The lock bench at typ with the trtol 1 tail read 676.49 ps, 1.01 ps, 3.27 ppm,
no count or sign error and 24.98 mW, and its settling run took 1016 CPU-s
against 1057 in the unchanged bench an hour earlier (load average 3.5 to 11
in both). Its netlist already had the pump's and filter's wire estimates taken
out, which moved perr_start_ps by 0.02 ps, so it is not a clean comparison.
The frequency error at slow went over 8 ppm, which leaves too little of the
margin to the 10 ppm limit, for a saving of 4 to 14 % of the settling run. The
tail stays at reltol 1e-4.

## Convergence of the slow corner's frequency error

The slow corner's frequency error over the judged periods depends on the
tail's tolerance by more than its margin. In the three slow settling runs
above the phase error is the same up to the switch at 1.28 us. After it, the
reltol 1e-5 run moves smoothly and keeps drifting to the end, from -38.6 ps to
-42.1 ps over the judged periods, while the reltol 1e-4 and trtol 1 runs
wobble by about 0.3 ps about a smaller drift.

| Slow settling run | Tail time points | Phase error at 1.964 us, ps | at 2.274 us, ps | ferr_ppm |
|---|---|---|---|---|
| tail at reltol 1e-4 (sign-off run) | 21 024 | -39.14 | -41.37 | 7.19 |
| tail at trtol 1 | 19 015 | -38.94 | -41.44 | 8.07 |
| tail at reltol 1e-5 | 40 740 | -38.63 | -42.10 | 11.21 |

At slow the loop is still settling from the last step at the end of the
run, and the tighter tail shows more of that settling. We have not shown that
reltol 1e-5 has converged either. Its switch from the default tolerance moves
the pump's net charge by 1.4 fC against 1.2 fC for reltol 1e-4 (open-loop
table above), and the loop takes that step in the same nominal state that
the judged periods measure. A run whose tight tail starts well before the
last step, or one that runs longer after it, would tell the two apart. Until
then the 7.19 ppm of the sign-off run can't be taken as the slow corner's
figure, and the 10 ppm row may be missed there.

At typ the same reltol 1e-5 tail, on the sign-off run's inputs, read 0.88 ps
and 2.83 ppm against 1.13 ps and 3.65 ppm, with the phase error about 2 ps
further negative (-43.82 ps to -44.70 ps over the judged periods). It took
41 417 tail points against 21 966 and 1502 CPU-s (load average 1.4 to 4.6).
There the sign-off figures lie on the safe side.

On the rebuilt pump with the rechosen reset values, a reltol 1e-5 tail was run
at all three corners (section "Tail at reltol 3e-4"). It read 2.83, 5.10 and
1.78 ppm at typ, slow and fast against 3.85, 4.46 and 4.24 ppm for the bench's
1e-4 tail, so the bench's figure is within 2.5 ppm of the reference at every
corner and is 0.63 ppm low at slow. Both stay well under the 10 ppm limit
there.

## Tail at reltol 3e-4

In the open-loop table above, reltol 3e-4 cost 38 % less than 1e-4 with twice
the noise and about the same mean charge, so we ran the settling run's tail at
3e-4 at all three corners. Each corner had four settling runs on the same
inputs and netlist, with the tail at 1e-4 (the bench), at 3e-4, at the
default reltol with trtol 1, and at 1e-5 as the reference. Only the settling
run was rerun, because nothing else in the bench changes with its tail. Up to
the switch at 1.77 us the four runs of a corner agree to every printed digit.

| Corner | Tail | Tail time points | perr_pp_ps | ferr_ppm | Mean phase error over the judged periods, ps |
|---|---|---|---|---|---|
| typ | 1e-4 | 21 881 | 1.19 | 3.85 | -41.65 |
| typ | 3e-4 | 16 926 | 0.74 | 1.96 | -46.21 |
| typ | 1e-5 | 41 359 | 0.88 | 2.83 | -44.13 |
| typ | trtol 1 | 19 927 | 0.63 | 2.05 | -42.13 |
| slow | 1e-4 | 20 994 | 1.38 | 4.46 | -43.07 |
| slow | 3e-4 | 15 918 | 0.43 | 1.17 | -46.41 |
| slow | 1e-5 | 40 824 | 1.58 | 5.10 | -44.68 |
| slow | trtol 1 | 19 095 | 1.16 | 3.75 | -43.49 |
| fast | 1e-4 | 22 445 | 1.31 | 4.24 | -38.24 |
| fast | 3e-4 | 17 541 | 0.17 | 0.35 | -37.64 |
| fast | 1e-5 | 41 860 | 0.55 | 1.78 | -40.36 |
| fast | trtol 1 | 20 509 | 0.35 | 0.16 | -37.97 |

The inputs are those of three `signoff sim` runs of the lock bench, all on the
schematic: at typ the bench of revision 07d0197 (its own settling run is the
typ 1e-4 row), at slow the bench with the 3e-4 tail of revision d1079a4 (its
own settling run is the slow 3e-4 row), and at fast the sign-off run of
revision 9452cc6 (the fast 1e-4 row). The blocks of the three revisions
differ in comments only. The other rows are hand runs of the settling deck
on those inputs. The figures were read with `lockmeas settle` as the bench
reads them, and it reproduced the bench's own figures for the three rows
that the bench ran.

The 3e-4 tail takes 22 to 24 % fewer time points than 1e-4. We give no CPU
times here, because these runs went with up to three of them and other work
on the machine (load average 7 to 11 on 8 cores), and the CPU times did not
follow the work: the typ run at 1e-5, with nearly twice the tail points,
took 1147 CPU-s against 1200 for the 1e-4 run. The settling run at 3e-4 took 752 CPU-s
at typ and 674 at slow.

At typ and fast the 3e-4 tail reads the judged figures closer to the
reference than 1e-4 does (typ 0.14 ps and 0.87 ppm off, against 0.32 ps and
1.02 ppm; fast 0.38 ps and 1.43 ppm, against 0.76 ps and 2.46 ppm). At slow it
does not. There it reads 1.17 ppm against 5.10 ppm for the reference, 3.9 ppm
low, while 1e-4 is 0.63 ppm off, and it reads perr_pp 1.15 ps low. The 3e-4
tail also reads low at typ and fast, where 1e-4 reads high, so it is off on
the side that hides a miss. The tail stays at 1e-4 (revision c18b6ba, with
the value passed to the deck as `tight_reltol`).

The trtol 1 tail (`set xtrtol=1` before the resume, in place of the reltol)
took 8.6 to 9.0 % fewer tail time points than 1e-4. It came closer to the
reference than 1e-4 at typ (0.78 ppm off) and fast (1.62 ppm), but at slow it
read 3.75 ppm, 1.35 ppm below the reference against 0.63 ppm for 1e-4, and
like 3e-4 it read low at every corner. For about 4 % of the settling run that
is not worth the slow corner's margin, so it was not kept either. The
settling runs with it took 749, 721 and 753 CPU-s at typ, slow and fast.

The mean phase error over the judged periods moves by 2 to 5 ps between the
tolerances at every corner. It is the static error that the pump's net charge
sets in the nominal state (section "Tolerance of the tight tail"), and the
frequency error is its drift over the 31 judged periods, so 1 ps of drift
there is 3.2 ppm.

## Other places looked at

None of these saves time without moving a figure or shortening a run below
what its figure needs.

- Fit points. In the sign-off runs vtune swings from -0.02 V to 1.26 V on the
  pump's ripple in the wide state, and spends 29 to 44 ns in all outside 0.3 V
  to vdd - 0.3 V. With the 0.15 V and vdd - 0.15 V points left out of the
  table (the table held at its ends), the stand-in's phase over those swings
  would differ by up to 0.19 cycles (62 ps) at slow, 0.09 cycles at typ and
  0.06 cycles at fast, worked out from the runs' vtune. Both points stay.
- Pass two's length. The checked periods need the reference edges up to
  100 ns after the first checked one and the fb edge beside the last, so the
  102 ns leaves 2 ns, under 1 % of the run.
- The 0.5 us after the last step. In the sign-off runs the phase error still
  drifts by 2.3 ps over the judged periods at slow (7.19 ppm), by 1.2 ps at typ
  and by 0.4 ps at fast, so the run can't end sooner.
- Pass two's lead-in. Starting the checked periods at R1 would save 10 ns
  (8 % of pass two), but R1 comes 4.7 ns after the pump's enable at typ
  (enable at 9.85 ns, R1 at 14.54 ns), inside the pump's turn-on.
- The tight tail from the last step on instead of the last 1 us. That is
  0.17 us less at reltol 1e-4, about 3 % of the settling run by its time
  points, and it would put the tolerance's own move of the phase error into
  the nominal state alone, as the 0.45 us tail did at fast. Not tried.
- A larger time-step cap in the tail alone. The cap is the `.tran` card's, and
  we found no way to change it between the two parts of one run. A second run
  would have to start from the first one's state, which we did not try. It
  would save less than the quiet part suggests. In one tail period at fast
  (2.50 to 2.51 us of the sign-off run of revision 9452cc6) 81 of the 226 time
  points sit at the 100 ps cap, 98 fall in the 0.9 ns from the reference's
  rising edge through the pump pulse, and 38 at the reference's and fb's
  falling edges 5 ns later. A 400 ps cap would take out about 60 of the 226,
  the cheapest ones.

The whole-transistor run stays a make target (`make lock-full`) that has not
been run to its end. It stands in `signoff/pending` as `lock-full`.

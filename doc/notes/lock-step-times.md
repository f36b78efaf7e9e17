# Step times in the lock run

The settling run uses the logic's own step times. The bench builds dipra_ctrl
with preset registers for the channel, cal_done and the band only, so the step
registers t0 to t6 keep the reset values of `rtl/dipra_ctrl.sv` (56, 15,
65, 1, 15, 18 and 19 fb cycles). Nothing in the bench holds the values
themselves. The wrapper `benches/lock_ctrl.sv` prints the step registers when
the logic turns the pump on, and the probe times each step in fb cycles
(`lockmeas steps`, falling fb edges from en_cp's rise to bw6's fall and from
each bw fall to the next). The bench fails unless the probe's steps come
after t0 + t1, t2, t3, t4, t5 and t6 cycles as printed, and it prints the
seven values as t0_cycles to t6_cycles.

| Part | fb cycles |
|---|---|
| wide state (t0 + t1) | 71 |
| states 5 to 1 (t2 to t6) | 118 |
| hold opening to the nominal state | 189 |

The run's length follows the schedule. The probe stops one fb period after
the last step, and the settling run ends 0.5 us after that step plus the 32
judged periods (2.77 us with the reset values). A schedule that ends later
makes the run longer by the same time, and the tight-reltol tail stays the
last 1 us.

## The reset schedule at the three corners

Lock bench runs with the logic's reset values (schematic, `signoff sim
signoff/dipra.toml lock --corner C`). Revision 17b8bb8 has the pump before
its rebuild, revision cae1bec the rebuilt pump (one always-on input stage
for the replica amplifier) with this revision's bench.

| Run | Corner | perr_start_ps | perr_pp_ps | ferr_ppm | count_err | sign_err | power_mw |
|---|---|---|---|---|---|---|---|
| revision 17b8bb8 | typ | 676.5 | 1.19 | 3.85 | 0 | 0 | 24.98 |
| revision 17b8bb8 | slow | 661.4 | 6.55 | 21.13 | 0 | 0 | 20.62 |
| revision cae1bec | typ | 674.6 | 0.87 | 2.82 | 0 | 0 | 24.75 |
| revision cae1bec | slow | 660.0 | 10.79 | 34.80 | 0 | 0 | 20.38 |
| revision 60c3117, rechosen values | typ | 674.6 | 1.60 | 5.17 | 0 | 0 | 24.75 |
| revision 60c3117, rechosen values | slow | 660.0 | 1.05 | 3.40 | 0 | 0 | 20.38 |

Limits: perr_start_ps at least 500, perr_pp_ps at most 10, ferr_ppm at most
10, count_err and sign_err 0, power_mw at most 35 at typ. The fast corner,
started at revision f372fb6 (the same bench with the shorter fit points), was
stopped before its end when the rebuilt pump came in, and at revision cae1bec
its settling run stopped with a time step too small in the wide state
(`doc/notes/lock-fast-timestep.md`), so fast has no figures in this table.
The sign-off runs since give it figures (README, results).

Revisions 17b8bb8 and cae1bec ran the earlier reset values (40, 40, 6, 8,
11, 15 and 22, 142 cycles to the nominal state, a settling run of 2.30 us).
Revision 60c3117 runs the present ones. With them on the rebuilt
pump (revision 60c3117, last two rows of the table) typ and slow meet every
lock row, and the fast corner was not run. A hand run of the bench's probe deck on the merged logic (typ inputs of
revision cae1bec) printed 56, 15, 65, 1, 15, 18 and 19 and timed the steps
at 71, 65, 1, 15, 18 and 19 fb cycles, as the bench requires.

## Why slow missed with the earlier values

At slow the loop has not settled when the judged periods begin. With the
pump before its rebuild (revision 17b8bb8) the phase error in the nominal
state walks from -22 ps at 1.65 us to -37 ps at the end of the run, and its
rate falls only slowly, from about 27 ps/us (27 ppm) at 1.8 us to 21 ppm over
the judged periods, a decay time of about 1.2 us. At typ the same walk is
1.3 ps over the judged periods (3.85 ppm). The rebuilt pump (revision
cae1bec) makes the walk longer at slow: the phase error is still rising
through states 2 and 1, peaks at -6 ps at 1.65 us, early in the nominal
state, and then walks down to -28 ps at the end at 42 falling to 34 ppm, a
decay time of about 2 us, so the judged periods read 34.8 ppm and 10.8 ps
peak to peak. The walk is the one described under the earlier runs below: each
state settles to the static phase error that its own net charge at zero
phase error sets, states 5 to 1 pass in 62 cycles, and the nominal state, the
slowest, is left with most of the move. By the decay above, the slow corner
would need about 0.9 us more after the last step to come under 10 ppm with
the pump before its rebuild, and about 2.5 us more with the rebuilt one,
which we did not run. The cure belongs to the pump (net charge
close to zero in every state, so the states' static errors agree) and to the
schedule (step times chosen on that pump), not to the bench.

## Earlier runs with a preset schedule

Until this revision the bench preset t0 to t6 to 20 fb cycles each, because
with the reset values the slow corner had missed both settling rows (15.5 ps
and 50.1 ppm on the oscillator of that time). The pump's net charge at zero
phase error differs by state (at slow, from the model bench: -30 fC in state
6, -37, -30, -27, -14 and -6 fC in states 5 to 1 and -3 fC in state 0), so
the static phase error that each state settles to walks from about -5 ps in
the wide state to about -35 ps in states 3 and 2. The reset schedule passes
states 5 to 1 in 62 cycles, faster than the loop follows that walk, and
leaves most of it to the nominal state, whose slow response is still moving
at the end of the run. The 20-cycle schedule gave the middle states more
time.

The last 1 us of the settling run, which holds the 32 judged periods, runs
at reltol 1e-4 (`benches/lock_settle.cir`). At the default the pump's up and
down edges wander by 1 to 2 ps from period to period, a numerical noise that
put several ppm on the slow corner's frequency error over 32 periods. In the
last two slow runs below, the whole run at the default read 4.02 ps and
11.7 ppm, and the run with the tight tail 0.96 ps and 1.58 ppm. The
oscillator's bias also changed between the two (smaller NMOS gate shift,
lower upper varactor tap), so the pair is not a clean comparison. The tightening
itself moves the phase error by about 4 ps within 0.1 us of the switch,
before the judged window opens. In the sign-off run with a 0.45 us tight
tail that move was slower at fast, where the phase error still drifted from
-33 to -40 ps through the judged periods and the frequency error read
10.09 ppm, so the tight tail now starts 1 us before the end.

### Runs

Settling runs (schematic), fb 0.7 ns late at the first compare with the pump
on. The old oscillator is the one with the flat ends outside 0.3 V to
vdd - 0.3 V, the new one keeps its slope to the rails, and the latest is the
one that stood in the tree at the end of these runs.

| Run | Oscillator | Start | Schedule | Corner | perr_pp_ps | ferr_ppm |
|---|---|---|---|---|---|---|
| lock bench, sign-off run before these changes | old | vtune at vmid | reset | typ | 0.92 | 0.17 |
| the same | old | vtune at vmid | reset | slow | 15.3 | 49.5 |
| the same | old | vtune at vmid | reset | fast | 0.85 | 2.47 |
| settling run alone, 2.10 us | old | lock point | reset | slow | 16.9 | 54.4 |
| settling run alone, 2.08 us | old | lock point | 20 cycles a step | slow | 1.58 | 5.10 |
| settling run alone, 1.90 us | new | lock point | reset | slow | 2.49 | 7.20 |
| lock bench, 1.88 us | new | lock point | 20 cycles a step | slow | 3.18 | 7.89 |
| settling run alone, 1.40 us | new | lock point | 30, 30, 3, 4, 6, 8, 11 | slow | 22.6 | 13.3 |
| lock bench, 1.90 us | latest | lock point | reset | typ | 0.50 | 1.14 |
| lock bench, 1.90 us | latest | lock point | reset | slow | 4.01 | 11.4 |
| lock bench, 2.30 us | latest | lock point | reset | slow | 15.5 | 50.1 |
| lock bench, 2.23 us | latest | lock point | 20 cycles a step | slow | 4.02 | 11.7 |
| lock bench, 2.23 us, last 0.45 us at reltol 1e-4 | latest, lower upper tap | lock point | 20 cycles a step | slow | 0.96 | 1.58 |
| sign-off run, last 0.45 us at reltol 1e-4 | tail filtered | lock point | 20 cycles a step | fast | 3.13 | 10.09 |

### Why the old oscillator failed at slow

With fb late the oscillator has to speed up, and band 8 of the old oscillator
was nearly flat above its lock point at slow (3.0047 GHz at 0.69 V, 3.0041 GHz
at 0.84 V). The wide state could pull it only about 1600 ppm fast, so the
error took 0.35 us to reach zero, wound the filter up on the flat part and
overshot to -745 ps at 0.75 us. The reset schedule left the wide state at
0.85 us, in the middle of the recovery, and passed states 5 to 1 in 62
cycles, so the loop entered the nominal state still moving, and its error
still drifted by 19 ps over the last 0.45 us of the run. The 20-cycle schedule stepped
down during the overshoot, which kept it smaller.

The new oscillator's band 9 keeps about 55 MHz/V above the lock point at
slow, so the overshoot is over by 0.8 us and the reset schedule settled
before its last step in the run with the oscillator as it stood then.

### Shorter schedules

A shorter schedule would shorten the run, but the one we tried (the reset
values halved after a 60-cycle wide state) stepped down while the loop was
still recovering from the wide state's overshoot and missed both rows at
slow.

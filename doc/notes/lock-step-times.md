# Step times in the lock run

The settling run presets the logic's step times (t0 to t6) to 20 fb cycles
each (`lock_step_times` in `benches/lock_stimulus.sh`), not to the reset
values of 40, 40, 6, 8, 11, 15 and 22 that the loop model chose
(`doc/notes/hop-step-times.md`). The step times are registers, so this is a
preset like the channel and the band. The model covers the reset schedule
with its own hop runs. The wide state and states 5 to 1 take 20 cycles each,
and the nominal state starts 140 cycles after the hold opens.

With the reset schedule the slow corner missed both settling rows in the lock
bench on this revision's oscillator (15.5 ps and 50.1 ppm, table below). The
pump's net charge at zero phase error differs by state (at slow, from the
model bench: -30 fC in state 6, -37, -30, -27, -14 and -6 fC in states 5 to 1
and -3 fC in state 0), so the static phase error that each state settles to
walks from about -5 ps in the wide state to about -35 ps in states 3 and 2.
The reset schedule passes states 5 to 1 in 62 cycles, faster than the loop
follows that walk, and leaves most of it to the nominal state, whose slow
response was still moving at the end of the run. The 20-cycle schedule gives
the middle states more time.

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

## Runs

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

## Why the old oscillator failed at slow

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

## Shorter schedules

A shorter schedule would shorten the run, but the one we tried (the reset
values halved after a 60-cycle wide state) stepped down while the loop was
still recovering from the wide state's overshoot and missed both rows at
slow.

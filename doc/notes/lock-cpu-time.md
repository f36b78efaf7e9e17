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
  reltol 1e-4 (`doc/notes/lock-step-times.md`); a whole run at that reltol
  would cost about twice as much.
- Pass one of the ten-period run has no PFD and no pump, and stops at 28 ns,
  just past the fb edges that pass two needs (R0 to R2 and the fall after R0).
- Pass two clears the PFD with one reference edge right after R0
  (`doc/notes/lock-sign-hold.md`), so its checked periods start at R2 and it
  runs 126 ns where it ran 136 ns.
- Each oscillator fit point counts 30 cycles from the 30th and stops at 23 ns
  (60 cycles from the 20th in 30 ns before). Over the same tank at typ the
  frequency from cycles 30 to 60 was 23 ppm above the one from cycles 20 to
  80, because the tank is still settling.
- The fit decks use KLU. A fit point at typ took 15.9 s with KLU against
  20.3 s with Sparse, and the two frequencies agreed within 6 ppm (the
  start-up from rounding came 0.33 ns earlier with KLU).
- The band search's mid-window points are reused in the oscillator table, and
  the table points, the tune-port run, pass one and the logic's build run side
  by side, one thread each. The settling run and pass two run side by side.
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
ngspice). The table gives the lock bench at each corner
(`signoff sim signoff/dipra.toml lock --corner CORNER`, one after the other),
in seconds, with the blocks as they stood at the time. Other simulations kept
the machine's 8 cores loaded (load average 5 to 9) during every run, which
inflates CPU time: the settling run's deck at typ took from 21 to 28 ms a
time point between runs, the higher figure at a load average of 8 to 12.

| Part | Devices on transistors | Simulated time | typ | slow | fast |
|---|---|---|---|---|---|
| oscillator fit (8 or 9 points and the tune port) | oscillator, coil, bias, prescaler, buffer | 23 ns or 24.5 ns each | 199 | 199 | 199 |
| logic build (Verilator) and probe | kit buffers | 2 us | 33 | 37 | 34 |
| settling run | bias, PFD, pump and filter, kit buffers | 2.3 us | 555 (1.9 us) | 763 | 820 |
| ten periods, pass one | oscillator, dividers, buffer, bias (538 devices) | 28 ns | 78 | 63 | 86 |
| ten periods, pass two | every block (1084 devices) | 126 ns | 509 | 550 | 693 |
| whole bench, CPU-minutes | | | 23.0 | 27.0 | 30.7 |
| whole bench, wall minutes | | | 11.9 | 15.9 | 17.0 |

The typ column is from the run that ended the settling run 0.1 us after the
last step, so its settling run was 1.9 us long. The bench took 31.0, 29.5 and 35.0 CPU-minutes at typ, slow and fast before
these changes (CI run of the revision before). Pass two is now the largest
single part. Its time step sits at the 10 ps cap, which is 32 points a cycle
at 3.1 GHz and already fewer than the 50 that frequency work asks for, so the
cap can't grow, and the ten checked periods need 100 ns of it.

The whole-transistor run stays a make target (`make lock-full`) that has not
been run to its end. It stands in `signoff/pending` as `lock-full`.

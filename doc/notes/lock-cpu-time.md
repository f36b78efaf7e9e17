# CPU time of the lock runs

The whole loop on transistors holds 1084 PSP devices at typ: 370 in the pump
and filter, 339 in the swallow counter, 176 in the PFD, 82 in the prescaler,
46 in the output buffer, 44 in the oscillator and 27 in the bias cell. With
the 3 GHz tank the time step stays near 10 ps, and a lock run from a 0.6 ns
phase error through the wide state and six steps needs about 3 us, which
would take hours a corner. That is far over the 30 minutes a corner that the
specification allows, so the lock bench uses the two-run form.

## How the bench stays near 30 CPU-minutes

- The settling run ends 0.5 us after the logic's last step, plus the 32
  periods that are judged (2.3 us at typ, where it used to run 3.0 us).
- The band search's mid-window points are reused in the oscillator table, and
  the table points, the tune-port run, pass one of the ten-period run and the
  logic's build run side by side, one thread each.
- Pass one of the ten-period run has no PFD and no pump. It only has to find
  fb's edges, and the oscillator, dividers and bias cell are what set them.
- The settling run and pass two run side by side.
- The transistor runs use KLU. On the settling run's first 0.3 us it took
  95 s against 121 s for Sparse (ad hoc runs at typ), and the phase error of
  the two agreed within 0.1 ps over the first ten periods.
- ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which the
  logic's bridges are. `set xtrtol=7` keeps the time-step control that the
  settling run had before the logic went in.

The time step of the settling run stays capped at 100 ps between pump pulses.
In ad hoc runs at typ with KLU, a 200 ps cap saved 25 % and a 400 ps cap 40 %
of the first 1.6 us, but the wide state took a visibly different path (the
phase error 0.2 us in was -514 ps with 100 ps, -460 ps with 200 ps and -261 ps
with 400 ps), so the cap stays.

## Measured

The bench prints the CPU time of each part (user plus system, single-threaded
ngspice). The table gives the lock bench at each corner
(`signoff sim signoff/dipra.toml lock --corner CORNER`, one after the other),
in seconds, with the blocks as they stood at the time. Other simulations kept
the machine's 8 cores loaded (load average 6 to 11) during every run, which
inflates CPU time: an oscillator fit point took 17 s on the idle machine and
20 to 26 s in these runs.

| Part | Devices on transistors | Simulated time | typ | slow | fast |
|---|---|---|---|---|---|
| oscillator fit (8 or 9 points and the tune port) | oscillator, coil, bias, prescaler, buffer | 30 ns or 24.5 ns each | 167 | 194 | 236 |
| logic build (Verilator) and probe | kit buffers | 1.6 us | 24 | 33 | 29 |
| settling run | bias, PFD, pump and filter, kit buffers | 2.28 us | 882 | 776 | 889 |
| ten periods, pass one | oscillator, dividers, buffer, bias (538 devices) | 45 ns | 96 | 60 | 131 |
| ten periods, pass two | every block (1084 devices) | 136 ns | 701 | 538 | 791 |
| whole bench, CPU-minutes | | | 31.3 | 26.8 | 34.7 |
| whole bench, wall minutes | | | 17.5 | 16.4 | 19.6 |

The bench is over the 30 CPU-minutes at typ and fast. An earlier typ run of
the same form (settling run ending 0.6 us after the last step, blocks of an
hour before) took 29.4 CPU-minutes, with pass two at 561 s against 701 s
here, so the load and the block changes between runs move the total by a few
minutes. Pass two's time step sits mostly at the 10 ps cap (14 900 points in
136 ns at fast). That is 32 points a cycle at 3.1 GHz, already fewer than the
50 that frequency work asks for, so the cap can't grow.

Not yet tried: a shorter pass one (it runs 10 ns past the edge it needs), KLU
in the oscillator fit decks, and a settling run that stops once the error has
settled rather than at a fixed time. Together we expect them to save one or
two minutes a corner, which would not bring fast under 30 on a loaded machine.

The first loop's bench took about 50 CPU-minutes a corner in the same form,
all of it in one thread.

The whole-transistor run stays a make target (`make lock-full`) that has not
been run to its end. It stands in `signoff/pending` as `lock-full`.

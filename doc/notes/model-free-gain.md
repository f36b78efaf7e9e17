# Model: the pump's gain at a free tune node

The phase margin used to take each state's pump gain as the mean of its up
and dn DC currents at vdd/2. In the loop, though, every pulse moves vtune by
tens of mV within a nanosecond, and each closing out switch shares the
drain nodes' charge with vtune (`doc/notes/model-drain-sharing.md`), so the
charge that a ps of phase offset puts on the filter is not the legs' DC
current. The margin now takes the charge per second of offset that the
model bench measures at a free tune node in each state (`pump_gain`,
`model/params.md`). The hops still run on the DC tables and the sharing
lines.

## Measurement

`benches/char/pump_free.cir` runs bias and cpf with Cz behind Rz as in the
loop, vtune loaded by a capacitor of the tune port that the bench measured
at that corner and by the 30 fF of top-level wire, and up, upb, dn and dnb
from PWL sources through an inv_2 and an inv_4, as the PFD's output stage
drives them. Both pulses last `pfd_reset`. Each state from 6 down to 0 gets
three compare edges: zero offset, up early by the state's offset, dn early
by it. The offset is 10 ps in the wide state and grows by the square root of
2 a state below, so that each state's pulse moves vtune by a similar few
tens of mV, which is what a locked loop sees. The charge of a period is the
change of Cz v(cz) + Cp v(vtune) from 3 ns before its compare edge to 4.5 ns
after it (the bw moves come at 5 ns), and `dipra_model gainfit` gives each
state's gain as the difference of the two offset periods over twice the
offset. Its known-answer test (`free gain` in `tests/model/test_model.cpp`)
uses charges of known gain on a drift, in the run's order, and checks that
swapped, missing or garbled charges and a zero offset fail, and that the
margin takes the gain where the file gives it.

The period at zero offset after each move is there for the move's own
transient. A form without it (two periods a state) read the wide state
within 1 % but states 5 and 4 5.5 % and 16 % low (typ, hand runs). A step
cap of 0.1 ns read the gains within 2 % of a 5 ps cap at a thirteenth of the
CPU time. The PWL drivers have no PFD in them, so the run needs no tight
tolerance.

## Results

Model bench on the netlists of revision e76c295 (schematic), model figures.
Gain at a free node against the DC mean at vdd/2, in mA:

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ | 0.092 / 0.099 | 0.190 / 0.199 | 0.374 / 0.397 | 0.693 / 0.795 | 1.200 / 1.590 | 1.657 / 3.179 | 1.933 / 6.359 |
| slow | 0.075 / 0.087 | 0.150 / 0.174 | 0.293 / 0.347 | 0.569 / 0.694 | 1.012 / 1.388 | 1.324 / 2.777 | 2.147 / 5.553 |

So the wide state delivers 30 % of its DC current at typ and 39 % at slow,
and the loss falls to 4 to 13 % in states 0 to 2. Least margin of each state
over the sixteen bands, with the free-node gain and (in brackets) with the
DC tables as before:

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ, deg | 64.3 (65.0) | 64.4 (64.8) | 64.1 (64.6) | 63.0 (64.2) | 61.0 (63.5) | 55.4 (62.3) | 46.1 (59.5) |
| slow, deg | 67.1 (67.6) | 66.9 (67.4) | 66.5 (67.0) | 65.9 (66.4) | 64.6 (65.4) | 59.6 (63.8) | 55.9 (61.0) |

The wide state's crossover at typ falls from 9.6 MHz to 2.4 MHz, about that
of state 4 with the DC tables, so on this pump the loop is not widened
eightfold. `pm_min_deg` reads 46.09 deg at typ and 55.87 deg at slow, both
set by the wide state. The zero-offset periods put +57 fC (state 6) and
+8 fC (state 5) on the free node at typ, and -3 to -20 fC in states 0 to 4.

## On the pump with the fixed input stage

The pump of revision 6dc41d9 (one always-on input stage for the replica
amplifier, twelve reservoir units) delivers less at a free node, and its
switched drain nodes share more: 4.58 pF below and 5.07 pF above the dummy
node in the wide state at typ against 2.20 and 3.10 pF before, with a dummy
node time constant of 15.2 ns. Model bench on the netlists of revision
1d9c0bf (schematic), gain against the DC mean in mA, and least margin of
each state with the free-node gain (and with the DC tables):

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ, mA | 0.080 / 0.099 | 0.161 / 0.199 | 0.305 / 0.397 | 0.566 / 0.795 | 0.984 / 1.590 | 1.393 / 3.179 | 1.476 / 6.358 |
| slow, mA | 0.062 / 0.087 | 0.127 / 0.174 | 0.245 / 0.347 | 0.497 / 0.694 | 0.870 / 1.388 | 1.199 / 2.777 | 1.294 / 5.553 |
| typ, deg | 62.9 (65.0) | 62.8 (64.8) | 62.0 (64.6) | 60.8 (64.2) | 58.5 (63.5) | 52.8 (62.3) | 41.6 (59.5) |
| slow, deg | 65.5 (67.5) | 65.7 (67.3) | 65.2 (66.9) | 64.9 (66.2) | 63.3 (65.2) | 58.2 (63.6) | 47.8 (60.9) |

At fast the wide state gave 1.744 against 7.846 mA (22 %) and state 0
0.101 against 0.123 mA. The wide state delivers 22 to 23 % of its DC current
at every corner, and
`pm_min_deg` reads 41.6 deg at typ and 35.14 deg at fast, under the 45 deg
of the row, and 47.75 deg at slow, each set by the wide state at a crossover
near 2 MHz.
That agrees with the review's estimate of 38 to 49 deg for a pump at 16 to
30 % of its gain. The margin row now fails where the pump fails, which is
what the change is for. The pump's own note on its free-node gain
(`doc/notes/cp-free-node-gain.md`) gives the causes.

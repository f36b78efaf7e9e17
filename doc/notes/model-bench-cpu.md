# Model and agree benches: CPU time

Both benches spend their time in transient runs on transistors, and in each
such run the cost goes with the number of time points. The oscillator's tune
curves step at 6 ps (50 steps a cycle) through 44 ns a band, or 114 ns for
bands 0 and 15 with the band change between them, so they are fixed by what
they read. The pump's net-charge run is the other large piece: PFD, bias and
cpf at a reltol of 1e-4, about 150 to 190 time points for a period at zero
error and 290 to 315 for one with the early reference edge (ad hoc run of
the old form at typ). In the agree bench the transistor step outweighs
everything else.

## Where the time went

CPU-seconds of each ngspice run at typ in the sign-off run of revision
5df0220 (CI, every core busy), with the time points of the run:

| Run | Model bench | Agree bench | Time points |
|---|---|---|---|
| `pump_seq` | 206 | 98 | 5074 (model), 2351 (agree) |
| `osc_edge` | 115 | | 19183 |
| `osc_band7`, `osc_band11` | 49, 50 | 49 (band 11) | 7447, 7451 |
| `osc_probe` | | 14 | 2069 |
| `pump_dc` | 32 | 16 | |
| `div_swallow` | 16 | 17 | 886 |
| `pump_stepq` | 15 | | 490 |
| `osc_ac`, `rz_ac` | 12, 2 | 10, 2 | |
| `agree_step` | | 566 | 17580 |
| `dipra_model figures` | 23 (ad hoc, the same parameters) | | |

## What changed

The model bench's net-charge run held 27 periods: two in each state from 6
down to 0, three after the move from 0 to 6 with the reference edge 1 ns
early, six at rest, and the two tune steps that give the drain-node sharing.
The six rest periods were there only to let the dummy node come back after
the early edges before the steps, and at slow they had not done so: the last
of them read -68.6 fC against -30.2 fC at rest. The steps now run on their
own (`pump_share`, six periods): two periods at zero error in the wide state
from the operating point, then the steps. Up to 20 ns that run is the same
as the start of the old one, so it gives the wide state's net charge and
`pfd_reset` exactly as before. The sequence run (`pump_seq`) keeps one wide
period before the first move in place of two and drops the steps, 16
periods in all. That moved state 5's net charge by 0.7 fC (-29.76 against
-30.49 fC) and the other states' by less than 0.01 fC (ad hoc run at typ on
the netlists of revision 5df0220), inside the 1 fC to which the charge
repeats at this reltol.

The agree bench's run of 12 periods is now the same six-period step run and
a run of two periods (one at zero error, one with the early edge), which
gave the same `pfd_delay` as the old third period (648.29 ps, ad hoc run at
typ).

`div_swallow` stops at 3 ns rather than 4. The first fb edge comes at 2.20
ns at slow, the latest corner, and an edge after the end fails the measure.
The values are the same as before to the last digit.

`dipra_model figures` built one Verilator context for each of about 4400
hops, and each context started seven worker threads on this machine. The
context is now made with one thread, which took the figures at typ from
25.2 to 19.5 CPU-s (back to back, load average 14) with the same output to the
last digit. The model's unit tests pass.

Time points at typ:

| Run | Before | After |
|---|---|---|
| model bench, net charge and sharing | 5074 | 3025 + 1144 |
| agree bench, net charge and sharing | 2351 | 487 + 1144 |
| `div_swallow` | 886 | 668 |

## Tried and not kept

| Change | Time saved | Why not kept |
|---|---|---|
| tune curves with 4 ns of start-up in place of 8 ns (band 11, typ) | 9 % of a curve run | tune port 432.9 fF against 425.9 fF, level 0 V 0.19 MHz higher, so the port still carries start-up drift after 8 ns |
| sharing steps after one period at zero error in place of two (typ) | one period | the up step's first charge moved 7 fC and `share_above` 0.6 % |
| `div_swallow` with a 10 ps step cap in place of 5 ps (typ) | 40 % of the run | the delay moved 0.12 ps, where halving the cap to 2.5 ps moved it 0.05 ps |

## What was left as it was

The curve runs' 6 ps step is the 50 steps a cycle that frequency needs, the
4 ns dwell is discussed in `doc/notes/char-model-bench.md`, and the 30 ns
after the band change is both the window of `band_settle` and the creep that
band 15's curve must not read. The net-charge runs keep their reltol of
1e-4 (`doc/notes/char-pump-qnet.md`). The agree bench's transistor step
keeps its length, a quarter more than the model's settling and 0.15 us,
because a transistor loop that settles later than that misses the 20 % row
anyway and the bench must see it settle to say so.

## Results

Figures before (sign-off run of revision 5df0220) and after (this change,
runs with `signoff sim` on the same netlists, schematic, model figures on
the measured parameters). Every other parameter that the model reads came
out the same to the last digit.

| Figure | typ | slow | fast |
|---|---|---|---|
| `hop_us` | 3.86, 3.86 | 5.13, 5.12 | 3.71, 3.71 |
| `hop_onestep_us` | 1.91, 1.91 | 2.37, 2.37 | 2.47, 2.47 |
| `pm_min_deg` | 59.35, 59.35 | 60.83, 60.83 | 55.86, 55.86 |
| `pump_share 6` below (pF) | 2.003, 1.980 | 2.566, 2.734 | 2.105, 2.069 |
| `pump_share 6` above (pF) | 3.050, 3.079 | 3.684, 3.689 | 3.044, 3.035 |
| `dummy_tau` (ns) | 22.9, 23.3 | 24.9, 23.5 | 13.8, 14.0 |
| `pump_qnet 5` (fC) | -30.49, -29.76 | -37.09, -37.06 | -32.72, -32.73 |
| agree `settle_err_pct` | 29.5, 29.3 | 27.2, 27.2 | 27.1, 27.1 |
| agree `peak_model_ppm` | 4201, 4195 | 3508, 3499 | 2711, 2711 |

The sharing moved by 1 to 2 % at typ and fast, about as much as it differs
between the model and agree benches' own runs of the old form (1.97 and
2.00 pF below at typ). At slow it moved 7 % below and 6 % in `dummy_tau`,
because the old run read the steps before the dummy node had come back. The
agree bench's settling errors are lower bounds, since the transistor trace
had not settled at any corner, and the model's settling came out 0.01 us
longer at typ, so the run was 0.0125 us longer.

CPU time of the bench (user and system of `signoff sim`, other
runs sharing the machine):

| Run | Load average | typ | slow | fast |
|---|---|---|---|---|
| model, revision 5df0220, ngspice runs only (CI sign-off run) | every core busy | 497 | 462 | 479 |
| model, revision 5df0220, back to back with the next row | 6.7 to 8.6 | 469 | | |
| model, this change | 8.6 to 7.6, 11.4 to 10.3, 10.2 to 12.1 | 377 | 357 | 449 |
| agree, revision 5df0220, ngspice runs only (CI sign-off run) | every core busy | 772 | 880 | 1010 |
| agree, this change | 5.1 to 5.0, 10.2 to 9.8, 5.8 to 7.1 | 735 | 868 | 876 |

The two typ runs of the model bench back to back, run by run (CPU-s):

| Run | Before | After |
|---|---|---|
| `pump_seq` | 195 | 101 |
| `pump_share` | | 42 |
| `osc_edge` | 100 | 86 |
| `osc_band7`, `osc_band11` | 39, 42 | 33, 35 |
| `pump_dc` | 29 | 26 |
| `div_swallow` | 14 | 10 |
| `pump_stepq`, `osc_ac`, `rz_ac` | 12, 10, 2 | 11, 10, 2 |

The curve runs did the same work in both and still came out 15 % apart, and
the agree bench's transistor step at typ took 497 and 535 CPU-s in two runs
of the same deck, so the machine moves these figures by that much. The time points are the firmer
measure: the net-charge and sharing runs hold 18 % fewer at the model bench
and 31 % fewer at the agree bench.

## What is left

The model bench stays over its 4 CPU-minutes a corner. Its floor with these
runs is the three curve runs (about 150 CPU-s at typ), the two pump runs
(about 140), the pump tables (26) and the model's figures (19). The agree
bench stays well over its 7 CPU-minutes, since its transistor step alone
took 497 to 728 CPU-s, about 0.4 CPU-s a simulated ns. Its
cost a simulated ns is the only lever left there. The deck
(`benches/agree_step.cir`) was not changed here, and its 100 ps step cap is
the one at which the lock bench's settling run found that larger caps moved
the result (`doc/notes/lock-cpu-time.md`).

## Free-node gain and sharing in every state

The margin now takes each state's gain at a free tune node and the model
takes the drain-node sharing of every state (`doc/notes/model-free-gain.md`,
`doc/notes/model-drain-sharing.md`), which adds runs to the model bench. To
pay for part of them, the PFD-driven sharing run (`pump_share`, six periods
at reltol 1e-4, about 42 CPU-s at typ) is gone. Its two periods at zero
error, which gave the wide state's net charge and `pfd_reset`, are now the
first two of `pump_seq` (17 periods in place of 16), and the wide state's
sharing comes from the same short PWL-driven run as every other state's. In
the agree bench that run takes the place of `pump_share` too, and its
`pump_seq` holds two periods at zero error and one with the early edge. On
the same netlists the net charges and both PFD times came out as before to
within 0.01 fC and to the last digit (typ). The figures command runs each
distinct hop once, and the reset step times repeat many (state 4's single
cycle does not spread), so it takes about 8 CPU-s in place of 20.

CPU-seconds of the ngspice runs at typ, model bench (`signoff sim`, load
average 8 to 11 from other runs, so about a quarter above the same runs on a
quiet machine; the runs that did the same work took 260 CPU-s against
203):

| Run | Before | After |
|---|---|---|
| `pump_seq` | 103 | 133 |
| `pump_share` | 40 | |
| `pump_sharing6` to `pump_sharing0` | | 19, 19, 15, 12, 9, 12, 11 (six periods each) |
| `pump_free` | | 43 |
| the other runs | 233 | 294 |
| all ngspice runs | 376 | 564 |

Normalised to the quiet machine, the bench grows by about 90 CPU-s a
corner. The sharing runs have since dropped their second period at rest,
which moved no charge by more than 0.2 fC. A free-node run without its
zero-offset period after each move (14 periods in place of 21) would save
about a third of that run, but it read states 5 and 4 5.5 % and 16 % low.

## Solver, free-node step cap and sharing length

Three changes took about a tenth off the bench, with every figure the same
or inside its convergence spread. Every characterisation run now solves
with KLU (`.option klu` from `run_deck`), the free-node run caps its time
step at 0.25 ns in place of 0.1 ns, and the sharing runs stop at 50 ns,
just after their last window, in place of 51 ns.

KLU took 7 to 12 % off the pump and band runs and nothing off `osc_edge`.
In hand runs at typ it read band 11's levels and tune port the same to the
last printed digit, the sequence run's net charges within 0.001 fC (the
wide state's enable periods within 0.6 fC of 6.3 pC) with `pfd_delay`
648.0 against 648.1 ps, the sharing of the wide state the same to six
digits, and the pump tables within 0.04 %, which is the DC solution's own
tolerance.

The free-node run measures a voltage at the window ends, not an integral,
so a coarser cap costs little there. At typ it read these gains in mA
(hand runs, schematic, KLU, states 0 to 6):

| Cap | 0 | 1 | 2 | 3 | 4 | 5 | 6 | Time points |
|---|---|---|---|---|---|---|---|---|
| 0.05 ns | 0.0800 | 0.1606 | 0.3053 | 0.5524 | 0.9838 | 1.3912 | 1.4790 | 4903 |
| 0.1 ns | 0.0799 | 0.1607 | 0.3051 | 0.5660 | 0.9838 | 1.3934 | 1.4765 | 2933 |
| 0.25 ns | 0.0799 | 0.1608 | 0.3050 | 0.5660 | 0.9840 | 1.3927 | 1.4765 | 1814 |
| 0.5 ns | 0.0799 | 0.1607 | 0.3049 | 0.5659 | 0.9835 | 1.3916 | 1.4755 | 1459 |
| 1 ns | 0.0799 | 0.1606 | 0.3049 | 0.5653 | 0.9818 | 1.3852 | 1.4745 | 1291 |

At slow the measure scatters more. Against a 0.05 ns cap the 0.1 ns cap
read the states 0.5 to 4.7 % off and the 0.25 ns cap 0.4 to 3.7 % off, and
the wide state 2.4 % high with both (model bench, schematic, revision
ed83e42 against 879b055, and hand runs of the same deck):

| Cap | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| 0.05 ns | 0.0620 | 0.1227 | 0.2539 | 0.5013 | 0.8630 | 1.1452 | 1.2645 |
| 0.1 ns | 0.0617 | 0.1271 | 0.2446 | 0.4967 | 0.8695 | 1.1989 | 1.2945 |
| 0.25 ns | 0.0618 | 0.1273 | 0.2553 | 0.4969 | 0.8698 | 1.1759 | 1.2945 |

So the 0.25 ns cap moves no gain by more than the 0.1 ns cap's own distance
from a finer one, and `pm_min_deg`, which the wide state sets, did not
move.

### Results

`signoff sim`, model bench, schematic, revision ed83e42 (before) against
879b055 (after) on the same netlists, CPU-seconds of each ngspice run:

| Run | typ before | typ after | slow before | slow after |
|---|---|---|---|---|
| `osc_edge` | 69 | 69 | 65 | 64 |
| `osc_band7`, `osc_band11` (typ), `osc_band9`, `osc_band13` (slow) | 29, 29 | 26, 26 | 28, 28 | 23, 23 |
| `pump_seq` | 79 | 70 | 80 | 65 |
| `pump_free` | 31 | 22 | 24 | 17 |
| `pump_sharing6` to `pump_sharing0` | 11, 12, 10, 9, 8, 8, 8 | 10, 10, 9, 10, 8, 8, 8 | 14, 10, 8, 8, 8, 7, 7 | 10, 8, 8, 7, 7, 6, 6 |
| `pump_dc` | 25 | 20 | 18 | 18 |
| `div_swallow`, `pump_stepq`, `osc_ac`, `rz_ac` | 7, 8, 9, 1 | 7, 8, 7, 1 | 8, 7, 6, 2 | 7, 6, 6, 1 |
| all ngspice runs | 353 | 319 | 328 | 282 |
| whole bench (user and system) | 365 | 329 | 336 | 292 |

The typ pair ran side by side at a load average of about 9, and the slow
pair overlapped for most of its length at 7 to 10. `hop_us`, `hop_onestep_us` and
`pm_min_deg` came out the same at both corners (3.43 us, 4.53 us and
41.6 deg at typ, 3.48 us, 5.57 us and 47.75 deg at slow), and so did every
other printed figure but `qnet6_fc` at slow (-37.729 against -37.730 fC).

### Tried and not kept

| Change | Saved | Why not kept |
|---|---|---|
| reltol 3e-4 in `pump_seq`, with KLU (typ) | about a fifth of the run (49 against 61 CPU-s) | state 4's net charge moved by 1.4 fC and states 2 and 0 by 1.0 and 0.7 fC, against the 1 fC to which the charge repeats, `pfd_reset` by 1.9 ps and `pfd_delay` by 4.3 ps |
| reltol 2e-4 in `pump_seq`, with KLU (typ) | about a fifth of the run (48 against 61 CPU-s) | the net charges moved by 0.2 to 1.1 fC (state 1 most) and `pfd_delay` by 1.8 ps, against the 1 fC and 1 ps to which they repeat at 1e-4 |
| `itl2` of 200 or 1000 in `pump_dc` (typ) | none | the sweeps still needed 12 rounds of gmin stepping, and 1000 took longer |
| sharing runs at a 0.2 ns cap (states 0, 3 and 6, typ) | 30 % of the time points | state 0's capacitances came out 2.1 and 1.7 % off a 0.05 ns cap, against 0.2 and 0.4 % at 0.1 ns, since the charge is integrated from the probe current's samples |
| node sets from `pump_dc`'s operating point in the sharing runs | none | the sharing run's operating point still went to gmin stepping (540 against 564 iterations) |
| trap with `xmu` 0.45 in the sharing runs | | gear does the same without a damping factor to choose (`doc/notes/model-sharing-ringing.md`) |

### Where the rest goes

A pump run pays about 1 CPU-s to read its netlist and about 1.6 CPU-s for
an operating point that needs gmin stepping, so the eleven pump runs spend
about 30 CPU-s before their first time step. One ngspice session for several
sharing states would save only the netlist reading, because every
transient finds its own operating point from scratch. `pump_dc` spends
most of its 20 CPU-s in about 14 rounds of gmin stepping, one at the
operating point and one at most state changes of both sweeps, where the
tune level jumps from vdd back to 0 V with a leg more switched on. A sweep
that turns round at each state would avoid the jump, but the agree bench
edits that sweep line to keep the wide state alone. The tune curves (121
CPU-s) and the sequence run (70 CPU-s) are fixed by their step and
tolerance, so the bench stays near 5 CPU-minutes a corner against its 4.

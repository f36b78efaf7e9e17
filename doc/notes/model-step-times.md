# Nominal step times

The bring-up code writes seven step times (t0 to t6, in fb cycles of 10 ns)
before the first hop. The sequencer holds the wide state for t0 + t1 and then
spends t2 in state 5, t3 in state 4 and so on, with t6 in state 1 before it
reaches the nominal state. We use

| t0 | t1 | t2 | t3 | t4 | t5 | t6 |
|---|---|---|---|---|---|---|
| 40 | 40 | 6 | 8 | 11 | 15 | 22 |

They are the reset values RESET_T0..RESET_T6 in `rtl/dipra_ctrl.sv`, which
the model's build and `tests/cases/logic/make_params.sh` both read
(`doc/notes/hop-step-times.md`).

## How they were chosen

The wide state has to finish the acquisition. A hop leaves a band residual of
up to a whole tune window (0.3 V to vdd - 0.3 V), and the wide state first
slews and then settles at its natural frequency of about 2.6e7 rad/s (8 MHz
crossover). Getting from 1 % to 1 ppm at a damping near 1 takes about
ln(1e4) / 2.6e7, or 0.35 us, after roughly 0.2 us of slewing. We give it 0.8 us (t0 = t1 = 40),
which leaves room for the -15 % case (0.68 us) and for less pump current at
a slow corner.

In each later state S the loop's natural frequency is
wn(S) = sqrt(Icp(S) Kvco / (N Cz)), which at the planned numbers (100 uA
times 2^S, 80 MHz/V, N = 30, Cz = 25 pF) is 3.27e6 rad/s times 2^(S/2).
Each state is held for one radian of its own natural frequency, 1 / wn(S),
which is long enough for the charge of the step that entered it to be taken
up by the new, narrower loop and short enough that the schedule ends about
0.6 us after the wide state. That gives 54, 76, 108, 153 and 216 ns for
states 5 to 1, which we set as 6, 8, 11, 15 and 22 cycles.

## Check in the model

The loop model confirms the choice on the planned numbers
(`build/bin/dipra_model figures tests/cases/model/plan_typ.params`, a file
written by `tests/cases/model/plan_params.sh`, model figures). The worst of
the 4374 spread hops is 1.72 us, the forced residuals give 1.51 us, and the
one-step schedule (wide for t0 + t1, then nominal) gives 1.32 us. Single hops up to 3.10 GHz
(`dipra_model hop ... --steps`) took 1.51 us with the nominal times, 2.89 us
with 40 cycles in every state and 1.11 us with 20, 20, 6, 8, 11, 15, 22, so
the hop follows the length of the schedule while the acquisition fits inside
the wide state. We kept the longer wide state to leave room for corners with less pump
current or more band residual than the planned numbers.

On the measured typ parameter file (model bench at typ, schematic netlists)
the spread hops stay within 4.99 us, but the forced residuals take up to
10.79 us for reasons that no step time reaches (`doc/notes/model-hop-typ.md`).

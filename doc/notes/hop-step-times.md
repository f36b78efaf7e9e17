# Step times and reset values

The logic comes out of reset with the nominal schedule in its step-time
registers, so bring-up code only has to write t0 to t6 when it wants
something else.

| t0 | t1 | t2 | t3 | t4 | t5 | t6 |
|---|---|---|---|---|---|---|
| 40 | 40 | 6 | 8 | 11 | 15 | 22 |

The times are fb cycles of 10 ns, and the schedule reaches the nominal
state 142 cycles (1.42 us) after the hop's falling edge. There is one source
for them, the parameters RESET_T0 to RESET_T6 of `rtl/dipra_ctrl.sv`.
`model/rules.mk` reads them into `build/model/nominal_steps.hpp`, which sets
the loop model's `nominalSteps`, and `tests/cases/logic/make_params.sh` reads
them for the logic bench's preset contents. So the model's nominal schedule
and the product's reset values cannot drift apart.

## How they were chosen

We kept the schedule from `doc/notes/model-step-times.md`, because no choice
of step times meets the hop row on the typ parameter file
(`tests/cases/logic/typ.params`). The row fails there on the forced residual,
which the step times do not reach (`doc/notes/hop-residual.md`). What the step
times do move is the spread hops, and these already meet 6 us. We compared
three schedules with the full spread of ±15 % on each step time (model
figures, `dipra_model figures` built with each schedule as its nominal one):

| t0..t6 (fb cycles) | Parameter file | hop_us | Worst spread hop | Worst forced hop | hop_onestep_us |
|---|---|---|---|---|---|
| 40, 40, 6, 8, 11, 15, 22 | `tests/cases/logic/typ.params` | 11.86 | 4.99 | 11.86 | 4.20 |
| 30, 30, 6, 8, 11, 15, 22 | `tests/cases/logic/typ.params` | 11.68 | 4.77 | 11.68 | 4.01 |
| 30, 30, 8, 11, 15, 20, 30 | `tests/cases/logic/typ.params` | 11.69 | 5.03 | 11.69 | 4.01 |
| 40, 40, 6, 8, 11, 15, 22 | `tests/cases/model/whatif_osc_full_qnet0.params` | 4.66 | 2.67 | 4.66 | 2.73 |
| 30, 30, 6, 8, 11, 15, 22 | `tests/cases/model/whatif_osc_full_qnet0.params` | 4.55 | 2.45 | 4.55 | 2.53 |
| 30, 30, 8, 11, 15, 20, 30 | `tests/cases/model/whatif_osc_full_qnet0.params` | 4.37 | 2.25 | 4.37 | 2.53 |

Times are in us. The what-if file has the oscillator and state-0 changes of
`doc/notes/hop-residual.md`, so its rows are not measurements. The shorter
wide state gains about 0.2 us on either file, and longer later states gain
another 0.2 us on the what-if file but lose 0.26 us in the spread hops on the
typ file. None of them brings the forced hop under 4 us. At -15 % a 30-cycle
t0 and t1 (26 cycles each) leave the wide state after 0.52 us, while the ordinary hops at typ
settle in the wide state within 0.8 us, and a slow corner has less pump
current. So we keep t0 = t1 = 40 until the slow and fast parameter files
have been run through the same comparison.

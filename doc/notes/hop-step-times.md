# Step times and reset values

The logic comes out of reset with the nominal schedule in its step-time
registers, so bring-up code only has to write t0 to t6 when it wants
something else.

| t0 | t1 | t2 | t3 | t4 | t5 | t6 |
|---|---|---|---|---|---|---|
| 56 | 15 | 65 | 1 | 15 | 18 | 19 |

The times are fb cycles of 10 ns. The loop stays wide for t0 + t1 = 71
cycles, spends 65 in state 5, 1 in state 4 and 15, 18 and 19 in states 3 to
1, and reaches the nominal state 189 cycles (1.89 us) after the hop's falling
edge. There is one source for them, the parameters RESET_T0 to RESET_T6 of
`rtl/dipra_ctrl.sv`. `model/rules.mk` reads them into
`build/model/nominal_steps.hpp`, which sets the loop model's `nominalSteps`,
and `tests/cases/logic/make_params.sh` reads them for the logic bench's
preset contents. So the model's nominal schedule and the product's reset
values can't drift apart. The lock bench should read them from the RTL as
well ("Dipra architecture", section "Frequency error and settling"), but it
still presets 20 cycles a step (`doc/notes/lock-step-times.md`).

## The rule

The source paper ("Fast-Switching Adaptive Bandwidth Frequency Synthesizer
using a Loop Filter with Switched Zero-Resistor Array", section III) leaves
each state at the first zero crossing of the tune voltage's deviation from
its final value. `dipra_model rule PARAMS` applies it in the model
(`model/cli.md`). It holds one state at a time, 6 down to 1, and reads the
crossing of the per-period mean of vtune against that state's own settled
value. On the parameter files that the model bench wrote at each corner of
revision e76c295 (schematic block measurements, model figures) it gave, in fb
cycles:

| Case | Corner | State 6 | 5 | 4 | 3 | 2 | 1 |
|---|---|---|---|---|---|---|---|
| 3.00 to 3.10 GHz | typ | 11.2 | 16.5 | 76.9 | 23.2 | 54.7 | 3.3 |
| 3.10 to 3.00 GHz | typ | 4.7 | 49.2 | 17.1 | 21.9 | 67.4 | 3.3 |
| 3.00 to 3.10 GHz | slow | 10.6 | 746.7 | 13.4 | 17.0 | 12.8 | 1.5 |
| forced residual, four cases | typ | 23.0 to 29.8 | 47.6 to 65.4 | 4.2 to 4.5 | 5.0 to 6.5 | 6.5 to 10.2 | 10.4 to 13.5 |
| forced residual, four cases | slow | 25.4 to 30.9 | 53.0 to 63.6 | 4.2 to 5.3 | 5.0 to 7.8 | 8.8 to 10.3 | 11.2 to 16.1 |
| forced residual, four cases | fast | 20.1 to 26.2 | 41.1 to 62.8 | 3.6 to 3.9 | 4.8 to 5.1 | 6.3 to 8.0 | 8.1 to 12.0 |

In the ordinary hops the wide state crosses within about 10 cycles, long
before the loop has settled, and the later states then approach their final
value with almost no overshoot, so their first crossing comes late and at
random (747 cycles in state 5 at slow). Only the forced residuals, which
slew across the whole window, ring the way the paper's loop does, and there
the three corners agree. Their longest time in each state over the three
corners is 16, 15, 65, 5, 8, 10, 16, which we call the rule schedule.

## Doing better than the rule

The rule schedule left the wide state too early for the forced hops at slow,
where the stepped hop then took longer than the one-step. Starting from it
we searched one time at a time (scaled by 0.5 to 3), keeping a change when
it shortened the worst of the ordinary and forced hops at nominal times over
the three corners (`dipra_model hop ... --residual`, hand runs on the same
files). That settled on 56, 15, 65, 1, 15, 18, 19. The longer wide state
lets the forced hop finish its slew before the first step, and state 4 is
all but skipped. Schedules held to the old length of 142 cycles did no
better than 3.96 us in the same search.

All figures below are `dipra_model figures` over the same 4378 cases for
both schedules (`model/cli.md`) on the same parameter files, in us:

| t0..t6 | Corner | hop_us | worst spread | worst forced | hop_onestep_us | one-step spread | one-step forced |
|---|---|---|---|---|---|---|---|
| 40, 40, 6, 8, 11, 15, 22 (before) | typ | 3.88 | 2.51 | 3.88 | 4.19 | 1.97 | 4.19 |
| 40, 40, 6, 8, 11, 15, 22 (before) | slow | 5.15 | 3.00 | 5.15 | 5.52 | 2.48 | 5.52 |
| 40, 40, 6, 8, 11, 15, 22 (before) | fast | 3.77 | 2.79 | 3.77 | 4.09 | 2.60 | 4.09 |
| 16, 15, 65, 5, 8, 10, 16 (rule) | typ | 3.78 | 2.84 | 3.78 | 3.82 | 3.01 | 3.82 |
| 16, 15, 65, 5, 8, 10, 16 (rule) | slow | 4.92 | 3.27 | 4.92 | 4.44 | 2.13 | 4.44 |
| 16, 15, 65, 5, 8, 10, 16 (rule) | fast | 2.83 | 2.32 | 2.83 | 4.00 | 2.10 | 4.00 |
| 56, 15, 65, 1, 15, 18, 19 (reset values) | typ | 3.08 | 3.08 | 2.84 | 4.44 | 2.35 | 4.44 |
| 56, 15, 65, 1, 15, 18, 19 (reset values) | slow | 3.48 | 3.48 | 3.45 | 5.49 | 2.37 | 5.49 |
| 56, 15, 65, 1, 15, 18, 19 (reset values) | fast | 3.44 | 3.36 | 3.44 | 4.56 | 2.48 | 4.56 |

The one-step schedule leaves the wide state after t0 + t1, so its figure
moves with the wide time too. Its own best wide time on these files was
about 31 cycles (4.44 us worst over the forced and ordinary hops at the three
corners), still a microsecond slower than the stepped hop with the reset
values. So the stepped hop settles first over the whole case list at every
corner. Hop by hop that does not hold: in the ordinary hops the one-step
schedule settles within 2.5 us, while the stepped schedule is still stepping
at 1.89 us and then settles within 3.5 us. The forced hops, where the one
step leaves a large residual to the slow nominal state, set both figures.

## Again on the merged pump

After the pump with the fixed input stage (revision 6dc41d9) and with the
model bench's sharing of every state and free-node gain, the choice was made
again on the parameter files that the model bench wrote at each corner of
revision 1d9c0bf (schematic, model figures). The rule's forced cases still
agree on the first two states (22.5 to 33.0 cycles wide, 51.8 to 74.7 in
state 5), but states 4 to 1 now creep to their final value in some of them
and cross only after 100 to 750 cycles. The same search as above, started
from the reset values, found nothing better than 0.02 us, so the reset
values stand. In us over the 4378 cases:

| t0..t6 | Corner | hop_us | worst spread | worst forced | hop_onestep_us | one-step spread | one-step forced |
|---|---|---|---|---|---|---|---|
| 56, 15, 65, 1, 15, 18, 19 (reset values) | typ | 3.44 | 3.44 | 3.07 | 4.53 | 2.95 | 4.53 |
| 56, 15, 65, 1, 15, 18, 19 (reset values) | slow | 3.48 | 2.97 | 3.48 | 5.57 | 2.08 | 5.57 |
| 56, 15, 65, 1, 15, 18, 19 (reset values) | fast | 3.47 | 3.39 | 3.47 | 4.93 | 2.41 | 4.93 |
| 17, 16, 75, 2, 10, 13, 13 (rule, forced cases) | typ | 3.75 | 2.41 | 3.75 | 4.01 | 3.13 | 4.01 |
| 17, 16, 75, 2, 10, 13, 13 (rule, forced cases) | slow | 4.81 | 2.93 | 4.81 | 4.64 | 2.63 | 4.64 |
| 17, 16, 75, 2, 10, 13, 13 (rule, forced cases) | fast | 2.94 | 2.94 | 2.54 | 4.13 | 2.90 | 4.13 |
| 40, 40, 6, 8, 11, 15, 22 (first choice) | typ | 3.92 | 2.82 | 3.92 | 4.53 | 2.95 | 4.53 |
| 40, 40, 6, 8, 11, 15, 22 (first choice) | slow | 5.35 | 2.74 | 5.35 | 5.60 | 2.15 | 5.60 |
| 40, 40, 6, 8, 11, 15, 22 (first choice) | fast | 4.17 | 2.83 | 4.17 | 4.93 | 2.45 | 4.93 |

The one-step schedule's best wide time on these files is again about 31
cycles, with 4.51 us worst over the forced and ordinary hops at the three
corners. So the stepped hop with the reset values settles first over the
case list at every corner, by 1.1 to 2.1 us against the one-step at the same
wide time. As before, the one-step settles first in the ordinary hops. Note
that on this pump the margin row fails in the wide state (41.6 deg at typ,
35.1 deg at fast, `doc/notes/model-free-gain.md`), while the hops still run
on the DC tables, so these hop figures are the model's, not yet the pump's.

The reset schedule is 47 cycles longer than the one before, which lengthens
any transistor run that must reach the nominal state, such as the lock
bench's settling run, by about 0.5 us.

# Nominal step times, first choice

The first nominal schedule was 40, 40, 6, 8, 11, 15 and 22 fb cycles for t0
to t6. It held the wide state for 0.8 us, to cover about 0.2 us of slewing
and 0.35 us of settling at its 8 MHz crossover with room for the -15 % case
and a slow corner. Each later state S was held for one radian of its own
natural frequency, wn(S) = sqrt(Icp(S) Kvco / (N Cz)), which at the planned
numbers (100 uA times 2^S, 80 MHz/V, N = 30, Cz = 25 pF) gave 54, 76, 108,
153 and 216 ns for states 5 to 1.

On the planned numbers (`tests/cases/model/plan_typ.params`, model figures)
the worst of the 4374 spread hops was 1.72 us and the forced residuals
1.51 us. On the parameter files that the model bench wrote from the
schematic, the stepped figure was set by the forced hops (3.88, 5.15 and
3.77 us at typ, slow and fast, against 4.19, 5.52 and 4.09 us for the
one-step schedule over the same cases), 5.15 us at slow being close to the
6 us row, and the lock bench's settling run missed its rows at slow with
these times (`doc/notes/lock-step-times.md`). The schedule was replaced by the one
in `doc/notes/hop-step-times.md`, which starts from the source paper's rule.

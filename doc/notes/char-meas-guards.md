# Model bench: measure guards that never fired

## Failure

Writing a known-answer test for the free-node run's charge measure
(`tests/model/test_free_meas.sh`) showed that a run ending inside its last
window still wrote its charges. Two guards were at fault, and the same two
faults sat in `pump_stepq.cir`, `pump_seq.cir` and the first form of
`pump_sharing.cir`.

## Cause

ngspice's control language takes `>` and `<` on a `let` line as output and
input redirection, not as comparisons. `let failed = failed + (q > 0.5)`
wrote a file named `0.5)` into the run folder and left `failed` as it was,
and with several of them on one line it stopped with "ambiguous output
redirect" (nine times in each `pump_stepq` log of the model bench at typ).
`let failed = failed + (up_rise < 0) + (up_fall < 0)` gave 0 with up_rise
at -1 (ngspice-45 here, hand run). In `if` conditions the same operators
work, which is why the guards of `pump_seq.cir` that use `if` did fire.

The second fault is the known one: a failed `meas` keeps the value of the
last one that worked, not the sentinel that the line before set, so the
check on the sentinel's size could not see a window past the end of the
run either.

## Fix

The `let` lines use `gt` and `lt`, and every window is also checked against
the run's last time point (`run_end`), in `pump_free.ctl`,
`pump_sharing.cir`, `pump_stepq.cir` and `pump_seq.cir`. The known-answer
test checks a run that ends inside its last window and one asked for a
compare past its end, and both must fail. None of the bench's runs had a
window past its end, so no figure written before was wrong for this.

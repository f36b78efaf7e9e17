# Lock run with the logic's reset step times

The lock bench presets the logic with step times of 20 fb cycles each, not
with the logic's reset values (40, 40, 6, 8, 11, 15, 22 fb cycles, chosen on
the loop model in `doc/notes/hop-step-times.md`).

With the reset values the settling run (`signoff sim signoff/dipra.toml lock`
at the three corners, schematic, lock wrapper passing the logic's own
defaults) gave:

| Corner | perr_pp_ps | ferr_ppm |
|---|---|---|
| typ | 0.92 | 0.17 |
| slow | 15.3 | 49.5 |
| fast | 0.85 | 2.47 |

The slow corner missed the 10 ps and 10 ppm rows. Both schedules reach the
nominal state at about the same time (140 and 142 fb cycles after the hold
opens), and the run ends 0.83 us later. The reset schedule holds the wide
state for 80 cycles and then passes states 5 to 1 in 62 cycles, where the
20-cycle schedule spends 100, so the loop enters the nominal state with
more error left and 1 MHz of bandwidth needs longer than the run gives to
take it out.

So the nominal schedule and the lock run's length disagree at slow. Either
the step times move toward longer middle steps (the model's hop time would
show the cost) or the settling run grows, which the CI budget does not allow
today. Until that is settled the lock run keeps the 20-cycle schedule, and
the row `lock-step-times` in `signoff/pending` holds the case.

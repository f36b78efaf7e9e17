# Figure names in the rz bench

## Failure

The first rz bench printed its figures as `rz.rz_kohm_s0 = 24.99`. ngspice wrote the lines to the log, but `signoff sim signoff/dipra.toml rz --corner typ` reported that no line of the form `name = number` was printed.

## Cause

The sign-off reader takes the bare figure name and adds the bench name itself. A name that already carries the bench prefix is not read.

## Fix

The deck prints `rz_kohm_s0 = 24.99` and the sign-off run reports it as rz.rz_kohm_s0. Other decks that print `BENCH.name` have the same problem.

A second trap met in the same deck: `ac lin 2 1e6 100e6` gave a single point in ngspice 45, so each frequency is now its own `ac lin 1` run.

# Agree bench: model against transistors on the wide-state step

The agree bench (`bash benches/model.sh agree`) runs the 100 MHz step in wide
mode twice, once in the loop model and once in ngspice, and compares the two.
The loop stays in state 6 throughout and N goes from 30 to 31 in the band that
stores the 3.10 GHz channel. The step starts locked, with vtune at the window
edge away from the band's 3.10 GHz lock point, so the loop has to cross the
whole window. At typ the band was 9 with its lock point at 0.84 V, so the
step starts at 0.3 V.

## Transistor run

Bias, PFD, pump and filter are transistors (`benches/agree_step.cir`). The
oscillator and divider are stand-ins, fitted in the same bench at that
corner:

| Stand-in | Fitted from |
|---|---|
| tune port | a capacitor of the value read by the osc bench's ramp method (515 fF at typ) |
| f(vtune) | the band's seven transient levels from 0.15 V to vdd - 0.15 V, linear between them |
| divider | fb rises `div_delay` after the oscillator's phase passes 30 cycles, then every 31 |

The divider follows the timing contract. N is taken at the reload half a
period after the step, so the period from 10 ns to 20 ns is the first with 31
cycles, as in the model. fb and the reference reach the PFD through kit
buffers. The run starts at zero phase error, with the oscillator edge that
made the first fb edge one `div_delay` before it, which is how the model
starts too.

The trace is the oscillator's mean frequency over each reference period,
read from the stand-in's phase at the compare edges. Both traces go through
the model's own `dipra_model stepfig`, so the settling time (last period more
than 100 ppm off 3.10 GHz) and the peak error after the first crossing come
from one measurement. The run lasts the model's settling time plus 0.5 us,
at most 3 us. stepfig fails a trace that has not settled by its end, so a
transistor loop that settles much later than the model fails the bench
rather than passing it.

## Results

All figures are from the agree bench's own runs (schematic blocks, model
figures beside transistor figures). The last row is the bench as it stands.
Slow and fast have not been run with it.

| Run | Band, start | Model settling | Transistor settling | Model peak | Transistor peak |
|---|---|---|---|---|---|
| typ, earlier blocks | 10, 0.9 V | 0.37 us | 0.63 us | 4185 ppm | 3645 ppm |
| typ | 9, 0.3 V | 0.84 us | over 2 us | 1197 ppm | not reached |
| slow | 12, 0.84 V | 0.29 us | over 0.79 us | 3347 ppm | not reached |
| typ, last run | 11, 0.9 V | 0.56 us | 0.90 us | 3605 ppm | 3706 ppm |

The last run gives `settle_err_pct = 37.8` and `peak_err_pct = 2.7`, so the
peak agrees within the specification's 20 % and the settling time does not.
In every run the transistor loop settled later than the model.

The first three rows ran on the blocks of an earlier hour and with faults of
the bench that are now mended (state 6's net charge read while its legs were
still coming up, the first period's phase read 25 ps early, and the trace
digits below). The first gave 41 % on settling and 15 % on the peak. In the second typ row and at slow the transistor trace had
not settled by the end of its run, so stepfig refused it and the bench
failed. A run of the same deck to 2 us (ad hoc, typ) was still 516 ppm off at
1.96 us.

That run shows where the two part. Band 9 reaches 3.10 GHz at 0.84 V, and
above 0.9 V its tune curve is nearly flat (3.1016 GHz at 0.9 V, 3.1037 GHz at
1.05 V, about 14 MHz/V). On transistors, vtune overshoots to 1.13 V and stays
above 1 V for about 600 ns while the phase error slowly turns round, because
the loop gain is nearly gone there. The model overshoots into the same flat
part, to its 1197 ppm peak, but comes back within 1 us. We have not found
which difference between the two loops holds the transistor run there for
so long.

Those runs also read the trace with too few digits. The stand-in's phase,
thousands of cycles, kept about six digits where the deck printed it, which
put steps of 32 ppm in the trace. The deck now prints the phase less that of
the target, which stays within a few cycles, and the script adds the target
back.

## CPU time

The last typ run took 601 s of CPU time, 435 s of it (wall clock) in the
transistor run of 1.06 us, with another simulation sharing the machine. That
is over the 7 CPU-minutes of the plan. The transistor run costs about 5 CPU-
minutes per simulated microsecond, and its length follows the model's
settling time.

## In the sign-off run

The sign-off run of the revision that added the bench (`.ci/run` on a clean
clone) gave the same typ figures, 37.8 % and 2.7 %. At slow (band 12, step
from 0.84 V toward 0.56 V, 1.03 us run) and at fast the transistor trace ended
outside 100 ppm, so stepfig refused it and the bench gave no figure. The
transistor loop again settles later than the model by more than the 0.5 us
of extra run.

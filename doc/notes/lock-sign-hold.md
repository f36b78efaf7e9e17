# Pump sign in the first checked period

## Failure

In the first loop's ten-period run at slow, the first of the ten checked
periods read +0.9 fC of pump charge while fb came 342 ps early, so
`lock.sign_err` was 1 (typ and fast read 0). The hold switch opened 2 ns before
that compare edge, by a bench source, inside the period whose charge is
counted (from half a reference period before the edge to half a period after).
Whatever the switch let through while it opened was read as pump charge.

## Fix

The pump enable and the hold now change on an fb falling edge, as the logic
does, and outside every checked period. The run goes as follows, with R0, R1,
... the fb rising edges after the reset and F0 the fall after R0, all found in
pass one.

| Time | Event |
|---|---|
| R0 | fb's first edge; with no reference the PFD raises dn, and the pump is still disabled |
| R0 + 2.5 ns | one reference edge clears the PFD; its reset pulse comes while the pump is disabled |
| F0 + 0.2 ns | en_cp rises and the hold opens; the PFD is idle, so nothing conducts |
| R1 +- 0.2 ns | the reference runs from here, and the first compare with the pump on is at R1 |
| R2 +- 0.2 ns | the first checked compare |

The checked periods start 5 ns before R2, about 10 ns after the hold opened.
An earlier form stopped the PFD on its missing-reference flop at R1 and
cleared it after R2, which cost two more fb periods of pass two on every
block. Both forms rely on the PFD leaving its operating point idle or with dn
raised. In pass two at slow (lock bench run of this change) Cz stayed within
0.01 mV from the hold's opening to R1, so no stale pump output conducted
there.

## Result

Ten-period run of the lock bench (`signoff sim signoff/dipra.toml lock`),
every block on transistors (schematic), with the blocks as they stood at the
time of these runs:

| Corner | sign_err | Periods checked | count_err |
|---|---|---|---|
| typ | 0 | 10 | 0 |
| slow | 0 | 10 | 0 |
| fast | 0 | 10 | 0 |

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
... the fb rising edges after the reset, found in pass one.

| Time | Event |
|---|---|
| R0 | fb's first edge; with no reference the PFD raises dn, and the pump is still disabled |
| R1 | fb finds dn high, so the PFD stops the pump and raises refmiss |
| fb falls after R1, plus 0.2 ns | en_cp rises and the hold opens; nothing conducts |
| R2 | fb again, the PFD stays stopped |
| R2 + 2.5 ns | one reference edge clears the PFD; its reset pulse is the only charge before the checks |
| R3 +- 0.2 ns | the reference runs from here; the first checked compare is at R3 |

The checked periods start 5 ns before R3, 2 ns after the clearing edge and
about 10 ns after the hold opened. The run is one fb period longer than before.

## Result

Ten-period run of the lock bench (`signoff sim signoff/dipra.toml lock`),
every block on transistors (schematic), with the blocks as they stood at the
time of these runs:

| Corner | sign_err | Periods checked | count_err |
|---|---|---|---|
| typ | 0 | 10 | 0 |
| slow | 0 | 10 | 0 |
| fast | 0 | 10 | 0 |

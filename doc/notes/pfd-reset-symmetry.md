# PFD reset gate: lead and lag responses differed by 9 ps

## Cause

The reset was a single NOR2 of up_qn and dn_qn. A NOR2 rises later when its outer PMOS input is the last to fall, so the reset came about 8 ps later when ref was the later edge. With one flop output on each pin the up and dn paths were also loaded differently. The pfdmiss bench gave lead_ps = 499 and lag_ps = -509 (schematic, typical corner), an offset of about 4.5 ps around zero.

## Fix

Two NOR2 cells with swapped inputs now drive the reset node together, so each flop output sees one outer and one inner input. The same bench now gives lead_ps = 506.0 and lag_ps = -505.8, and equal up and dn widths at zero phase error within 0.2 ps.

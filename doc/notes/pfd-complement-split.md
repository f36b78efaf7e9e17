# PFD complement split: keeper stalled short pulses

## Cause

The first split stage took the gated flop output straight from a NOR2_1 into an inverter and a pass gate, with a cross-coupled keeper of 0.3 um and 0.45 um devices between the two branches. The NOR2's stacked PMOS could not flip the keeper quickly, so the split nodes moved about 200 ps late. At zero phase error the pulse left at the split was about 50 ps wide, and the output drivers never reached mid-rail. Every short pulse (both outputs at zero phase error, the trailing output with 500 ps of lead or lag) was lost, which is a dead zone.

## Fix

An inv_2 predriver now feeds the split inverter, the pass gate and the keeper. The split inverter is built from its own devices with a 1.4 um PMOS, so its rise matches the pass gate. This brought the up/upb and dn/dnb skew to 2.8 ps in the pfdmiss bench (schematic, typical corner).

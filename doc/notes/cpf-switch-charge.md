# Array switch charge on vtune

## Failure

The first array had switches of 1.4u NMOS and 3.7u PMOS per 1/R0, driven by a plain inverter pair (on from two inverters, off from one), with every PMOS well on cz. Stepping bw from all ones to all zeros put a 14 mV peak on vtune at 0.3 V, with 4.7 mV left after 30 ns. Turning all branches on gave 4 mV. Both figures are schematic figures from the ad hoc deck glitch.sp at typ, with the array and lfcaps alone and 0.7 pF standing in for the oscillator port, so the pump is not in them. The limit for the whole filter is 3 mV.

## Cause

Three effects added up, all with the same sign on the tap side of each switch. The switch PMOS opened one inverter delay before the NMOS, so its charge flowed to cz through the still-closed NMOS while the tap-side dummy PMOS dumped its full charge on the isolated tap. The tap-side dummy PMOS had its well on the tap, so its gate-to-well capacitance coupled the whole gate swing onto the tap. And the switches were wide enough that the residual of a few fC was several mV on 1 pF.

## Fix

An always-on pass gate now delays off by about one inverter, so both halves of the switch open together. The tap-side dummy PMOS wells were moved to cz. The switch and dummy widths were halved (0.7u NMOS and 1.9u PMOS per 1/R0) and the resistors shortened for the larger switch resistance. The same deck now gives 2.7 mV peak for all six branches opening at once (vdd - 0.3 V) and 0.65 mV for all six closing. The cost is a tracking error of 3.6 % at typ from the rz bench, against 1.8 % before.

The pump's own glitch adds to the 2.7 mV, and the glitch bench has not been run on this array, so the 3 mV limit is not yet shown to hold.

# Net charge of equal up and down pulses

## Cause

With equal up and down pulses of 150 ps in the wide state, the pump delivers a net charge of 78 fC a period (pump bench, typ, schematic). Almost all of it flows within 150 ps of the pulse edges. The sink leg switches on before the source leg, and the source leg's current continues after the pulse, so the two paths are not aligned at the switches. The up switch gates come through a NOR and an inverter, and the down switch gates come through a NAND and an inverter.

## Attempt

Making the up-side NOR and inverter stronger raised the error to 227 fC, so that change was reverted. The mismatch is not only a difference in gate delay. It also depends on where each switch starts to conduct, which is near vdd - |Vtp| for the PMOS switches and near Vtn above the sink node for the NMOS switches.

## Open

The turn-on and turn-off points of each switch pair have to be measured against up and dn edge by edge, and then the drivers can be skewed to match. The same charge has not been measured in the nominal state.

# Replica amplifier drive in the wide state

## Cause

The replica amplifier is two rectifying cells (an NMOS pair for the top of the window, a PMOS pair for the bottom) whose diode currents, less a reference of about 40 % of the tail, are mirrored tenfold into the pull-up and pull-down outputs. With tails of 18 % of the pump current, both pairs ran out of tail headroom near mid window in the wide state, and the output gates charged slowly from the dead band. The dummy node then moved by up to 345 mV during 0.5 ns single-sided pulses at 6.4 mA (schematic, typ, ad hoc transient at out = vdd - 0.3 V).

## Partial fix

The tails were doubled to 36 % of the pump current, the input pairs were widened to lower their gate-source voltage, and the reservoir was raised to one 75 um by 75 um cap_cmim (8.4 pF). The pump bench at typ (schematic) now gives dummy_dev_mv = 204 mV. This is still too large, because at out = 0.3 V a 200 mV drop takes the sinks that are steered to the dummy node out of saturation.

## Open

The amplifier needs either more gate-drive current for its output devices during the pulse, or a larger reservoir. Both cost area or wide-state power, which is already about 10 mA at typ with the pump included.

# Replica amplifier drive in the wide state

## Cause

The replica amplifier is two rectifying cells (an NMOS pair for the top of the window, a PMOS pair for the bottom) whose diode currents, less a reference of about 40 % of the tail, are mirrored tenfold into the pull-up and pull-down outputs. With tails of 18 % of the pump current, both pairs ran out of tail headroom near mid window in the wide state, and the output gates charged slowly from the dead band. The dummy node then moved by up to 345 mV during 0.5 ns single-sided pulses at 6.4 mA (schematic, typ, ad hoc transient at out = vdd - 0.3 V).

## First fix

The tails were doubled to 36 % of the pump current, the input pairs were widened to lower their gate-source voltage, and the reservoir was raised to one 75 um by 75 um cap_cmim (8.4 pF). The pump bench at typ (schematic) then gave dummy_dev_mv = 204 mV.

## Second fix

A 0.5 ns pulse at 6.4 mA takes 3.2 pC from the dummy node, and the amplifier answers in about a nanosecond, so within the pulse the reservoir carries nearly all of it. Four 8.4 pF units gave 87 mV and eight gave 48 mV (typ, schematic, pump bench pulse case at mid window). Eight units read 49.9 mV at the fast corner, so the reservoir is now ten 75 um by 75 um cap_cmim units, 84 pF and about 56000 um2, which roughly doubles the area of the drawn block.

| Corner | dummy_dev_mv |
|---|---|
| typ | 40.0 |
| slow | 36.1 |
| fast | 42.9 |

These are schematic figures from `signoff sim signoff/dipra.toml pump` at each corner, worst over 0.3 V, vmid and vdd - 0.3 V.

## Open

A faster output stage would save most of that area. Its gate drive has to come from somewhere other than the tails, which already cost about 3 mA in the wide state.

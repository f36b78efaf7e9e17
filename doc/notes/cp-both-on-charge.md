# Net charge at zero phase error

## Cause

With equal up and down pulses of 150 ps from pulse sources, the first pump left 78 fC a period in the wide state (pump bench, typ, schematic). Almost all of it flowed within 150 ps of the pulse edges, because the sink switches turned on before the source switches and the source switches turned off after the sink switches. Making the up-side NOR and inverter stronger raised the error to 227 fC, so that was reverted.

## Measurement

The pump bench now drives up and dn from the PFD block itself, with ref and fb from one 100 MHz clock through kit inverters, so the pulses have the detector's locked width, its edges and its complement skew. bw climbs one leg at a time on fb's falling edge, and the charge into the held tune node is integrated over the second full reference period in each state (qnet0_fc to qnet6_fc, positive into vtune).

A first run gave 521 fC in the wide state, 82 ps of pump current. It came from the bench: fb carried a 40 fF wire estimate and ref 20 fF, both driven by an inv_1, so dn started about 70 ps after up. With equal loads the same pump gave 49 fC.

## Fix

The switch drivers turn each switch on fast and off slowly (see the note on the pump's leg enable time). The remaining error came from the source switches opening later than the sink switches. The pull-up that turns the out source switch off was widened from 0.4 to 0.6 um per driver unit, which gave 6 fC at 0.55 um and -20 fC at 0.7 um in state 6, before the icp capacitors (typ, schematic, ad hoc runs of the bench's zero-phase case in state 6 alone).

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| qnet, fC, typ | -1.4 | -4.3 | -7.9 | -14.6 | -9.6 | -12.9 | -22.9 |
| qnet, fC, slow | -3.5 | -5.1 | -8.7 | -16.8 | -30.6 | -33.8 | -39.1 |
| qnet, fC, fast | -1.2 | -1.9 | -5.2 | -13.4 | -17.2 | -20.3 | -22.5 |

These are schematic figures from `signoff sim signoff/dipra.toml pump` at each corner, after the capacitors on icp were added for the leg enables (they moved the wide-state figure at typ from -6.6 fC to -22.9 fC). The net charge does not scale with the pump current. A likely reason is that the small legs share one driver size (0.6 units) while the large legs' drivers scale with the leg, but that has not been checked.

## Open

The tune node is held at vmid only. The net charge at the ends of the tune window has not been measured.

# Pump sink matching

## Cause

The sg13_lv_nmos sink changes its current by 10 % to 25 % over the tune window (0.3 V to vdd - 0.3 V) because of its low output resistance, and lengthening it to 4 um still leaves about 10 %. With the sinks mirrored from a diode, up and down currents differed by 26 % at typ (schematic, ad hoc DC runs in the pump's run folder). Part of that error came from the diode's narrow 1 um finger against the 5 um fingers of the legs.

## Fix

The sink bias (nbias) is now set by a slow loop. A replica leg of half a unit, built from the same finger widths as the legs and carrying always-on copies of the steering switches, is compared with out by a complementary-input amplifier of 2 uA tails, and the amplifier drives nbias. Up and down then match at whatever voltage out sits. The pump bench at typ (schematic) gives match_pct = 0.37 % over both states and the three tune voltages.

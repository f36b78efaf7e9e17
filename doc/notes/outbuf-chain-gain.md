# Output buffer: CML-to-CMOS chain without enough gain

## Failure

The first version fed the AC-coupled CML outputs into a self-biased NOR stage (pd as the second input) followed by two inverters and the driver. In the schematic transient at typ, 3.1 GHz and 1 V peak differential input, the NOR output swung only 0.45 V to 0.81 V and the outputs stayed near vdd. The series PMOS of the NOR and its fanout of about 3 left the stage with a gain near 1.6 at 3.1 GHz.

## Fix

The first stage is now a plain inverter at fanout 1, followed by three stages at fanout 2 up to the driver. Power-down opens the feedback resistor through a transmission gate and clamps the stage input instead of stacking a PMOS in the signal path. The CML swing was raised from about 0.3 V to 0.5 V, because the slow corner (ss, 1.14 V, 100 C) still lost swing at the smaller value. With the fix the outputs switch rail to rail at typ (schematic, ad hoc transient runs `e_typ_31` and `e_typ_30`).

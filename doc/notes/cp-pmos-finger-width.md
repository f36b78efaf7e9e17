# PMOS finger width

## Cause

The amplifier's bias devices were first drawn as single fingers up to 230 um wide. In the kit's PSP model a single sg13_lv_pmos finger wider than about 10 um loses most of its current: at the same bias, 40 um in one finger gave 22 uA and 40 um in four fingers gave 183 uA (schematic, typ). The wide-state tails and references of the replica amplifier were starved, and the amplifier ran as a class-A stage with 6 mA of shoot-through.

## Fix

Every device in the pump now keeps its fingers at 10 um or less, and the per-leg bias devices take one finger per unit of leg weight.

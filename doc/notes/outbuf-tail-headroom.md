# Output buffer: CML tail in triode

## Failure

With the input gates biased at 0.835 V, the tail node of the CML pair sat at 0.14 V. The tail mirror was in triode and carried about 0.71 mA instead of the 1 mA that its ratio gives, so the current no longer followed ibuf.

## Fix

The gate bias divider now gives 0.935 V, and the tail node sits at 0.21 V. The tail carries 0.84 mA at the typical operating point (schematic, typ, operating point of the ad hoc deck `buf_op`). It is still slightly below the 20:1 ratio, because of the drain voltage difference against the 50 uA diode at an L of 0.5u.

# Output buffer: duty cycle set by the chain's edge balance

## Failure

With four inverting stages per side and no link between the two sides, the output duty cycle was 61 % at a PMOS to NMOS width ratio of 2 and 40 % at a ratio of 1.5 (schematic, typ, 3.1 GHz). The two outputs were equally distorted, so outp and outn crossed 36 ps apart. The input stage's trip point is correct, but every following stage stretches one edge, and the stretch depends on the edge rates.

## Fix

Cross-coupled keepers link the two chains at the second and third stage outputs, which forces the outputs to be complementary. Keepers at half the strength of the stage they load latched the chain at its operating point and the signal could not flip them. At a quarter of the stage they hold the duty cycle at 50.2 % with 0.8 ps between the output crossings (schematic, typ, 3.1 GHz, run `e_typ_31`).

The keepers are a latch, so the chain ahead of them must keep enough swing to overpower them. A variant with a 1.5 times larger driver loaded the second stage so much that the latch held at the slow corner. The driver was therefore kept at 32u/16u.

## Power-down

Holding both first-stage inputs high in power-down made both chains take the same state, so each keeper fought a stage and the block drew 2 mA. The n-side input is now clamped low and the p-side input high. In power-down outp is high and outn is low, and the block draws 53 nA (schematic, typ, run `e_typ_pd`).

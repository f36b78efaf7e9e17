# Prescaler modulus timing

## Sampling point

The prescaler does not use mc directly. A master-slave CML flip-flop clocked by A (the divider's output state) samples mc and passes it to the next-state gate. The value taken on the rising edge of A sets the length of the cycle that this edge starts, which is 2 input periods for mc=0 and 3 for mc=1. The CMOS output follows A by the converter delay (141 ps typ, 156 ps slow, 131 ps fast). mc is therefore sampled shortly before out rises, and a change of mc made after a rising edge of out takes effect on the next output cycle.

The sampling instant was found by stepping mc (30 ps ramp) at a swept time before a known out edge at 3.3 GHz with a 0.5 V per side input, and noting which cycle first divided by 3 (schematic, ad hoc mc-step runs at each corner).

| Corner | mc sampled before out rises (50 % of mc) | Disturbed zone |
|---|---|---|
| typ (tt, 1.2 V, 27 C) | 180 ps | 165 to 195 ps |
| slow (ss, 1.14 V, 100 C) | 205 ps | 190 to 220 ps |
| fast (ff, 1.26 V, -40 C) | 165 ps | 150 to 180 ps |

Inside the disturbed zone the retiming flip-flop resolves slowly and the next out edge moves by up to 0.5 input period, but the total count stays right. Outside it the output edges are clean.

## Window for the swallow counter

mc must be stable from 225 ps to 150 ps before each rising edge of out at every corner. It may change at any time from 150 ps before a rising edge of out to 225 ps before the next one. After a rising edge the counter thus has the output period less 225 ps to settle mc: 420 ps at 3.1 GHz and 381 ps at 3.3 GHz when the current cycle is a /2 cycle.

## Failure at the slow corner

A test source of two kit flip-flops (sg13g2_dfrbp_1 Johnson counter clocked by out, mc high for two cycles and low for two) gave the right 3, 3, 2, 2 pattern at typ and fast at 3.3 GHz and at slow at 3.1 GHz. At slow and 3.3 GHz its mc arrived 278 to 371 ps after out rose, past the window, and 7 of 22 cycles had the wrong length. The prescaler side was improved by taking the rising edge of out from the fast pull-down of the converter and driving the load from one inv_4, which cut the converter delay from 175 ps to 141 ps at typ. The remaining requirement is on the swallow counter, whose mc path must meet the window above. The kit's static flip-flop does not meet it at slow and 3.3 GHz, so the counter's mc should come from a faster stage such as a TSPC flop.

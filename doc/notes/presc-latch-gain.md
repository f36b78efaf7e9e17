# Prescaler latch gain

## Failure

The first prescaler latches had 1 kOhm rppd loads, 6 um sampling pairs and a 300 uA tail. They divided at 3.3 GHz but stuck at 1 GHz, with A resting near 1.07 V on both sides and no output edges. A DC sweep of one latch in track mode gave a differential gain of only 1.2. The data pair sits on the clock pair at about 0.45 V, so body effect and the 0.27 V swing left too little gain for the four-latch loop to regenerate at low rates. It worked at 3.3 GHz only because the clock edges kicked the loop along.

## Fix

The loads went to 1.4 kOhm (0.38 V swing), the sampling pairs to 12 um and the regenerative pairs to 8 um. The next-state gate was widened to match. The latch gain is now 2. At typ (schematic, ad hoc static-modulus runs) the divider works from 1 GHz up to 5.25 GHz for /2 and 4.5 GHz for /3.

# Swallow counter: band at the compare edge

## Why the band must move at the compare edge

The counter used to latch n31 and band together at the reload on fb's falling edge, with the swallowed cycle between the reload and the next compare edge. The first compare edge after a hop then came 14 cycles of 3.00 GHz (4.667 ns) before the hop against 15 cycles of 3.10 GHz (4.839 ns) after it, a phase step of about 172 ps on every hop, roughly 1 pC on Cp in the wide state.

Now n31 is taken at the reload and the swallowed cycle is the 4th prescaler cycle after the compare edge, so the seven cycles from the reload to the next compare edge are divide-by-2 for either N. band0..3 change on the prescaler edge that makes fb rise, and the oscillator runs the whole next fb period in the new band. When the logic presents a channel just after compare edge k, N changes at the reload half a period later, band at edge k+1, and the period from k+1 to k+2 holds the new N in the new band.

What is left is the delay from the oscillator edge behind the compare edge to the bank switch. That time still runs at the old frequency, so the first period after a hop is off by the delay times (1 - f_old / f_new), about 3.2 % of it for 3.0 to 3.1 GHz and 3.3 % the other way. The divider bench's own row allows 20 ps, so the delay must stay under about 600 ps at every corner, and the prescaler alone takes about 250 ps of it at typ.

## Design

| Part | What it does |
|---|---|
| pending0..3 | kit flip-flops that take band_in at the reload, like n31 |
| band_flop | TSPC on the raw clk, takes the decode of state 00000011 (q5 low, q6 high) one edge ahead of the compare edge |
| band_arm | TSPC on the inverted clk, passes that on at the falling edge just before the compare edge |
| load gates | and2 and nand2b per bit, from band_armed and pending |
| swallow_band_latch | static latch with clk on top of its write stack and a long-channel keeper, drives 20 fF of bank switch |

The write stack is already open on every input but clk when the compare edge arrives, so band follows clk through one stack and one inverter. The arming flop can only rise after a falling edge of clk, so the write never opens during the high phase before the compare edge, and it is gone before the next rising edge. At the slow corner q6 settles so late that the decode is sometimes still seen at the compare edge itself, which arms the latch for one more edge. That write repeats the same pending value. Taking band_in at the reload is what makes this harmless, and under the timing contract band_in does not move between the reload and the compare edge anyway.

## Attempts

Each line is a schematic run of the divider bench (3.00 to 3.10 GHz on the band-driven oscillator stand-in), either the sign-off form or an ad hoc copy with only the reset and the hops.

| Version | Band after the clk edge | hop up, hop down (ps) | Run |
|---|---|---|---|
| kit clock gate (lgcp) into four kit flip-flops (dfrbp_2) | about 360 ps | 20.8, -17.5 | sign-off form, typ |
| latch written by a pulse from nand3 of clk, decode and a delayed clk | never written, the pulse reached half swing | none | ad hoc, typ |
| latch with clk on top, enable from the ring decode | 245 ps | 14.8 (up only) | ad hoc, typ |
| the same with two-high stacks and per-bit load gates | 223 ps | 14.0 (up only) | ad hoc, typ |
| decode registered on raw clk and on the falling edge, window closed by a delayed clk | 155 ps rising, 209 ps falling | 7.3, -16.5 | sign-off form, typ |
| the same with a wider PMOS write stack and an inv_4 for the inverted clk | 159 ps rising, 166 ps falling | 9.2, -13.9 at typ; 17.8, -15.1 at slow | ad hoc at typ, sign-off form at slow |
| window from the raw-clk flop and the inverted clk, no falling-edge flop | 267 ps at slow, the window opened late | 15.1, -13.0 | ad hoc, slow |
| falling-edge flop feeding the load gates, with band_in straight into them | | the band moved one period early | ad hoc, slow |
| this design | about 250 ps before fb rises at typ (fb is about 410 ps after clk) | 8.3, -14.3 at typ; 16.9, -14.4 at slow; 7.8, -11.5 at fast | sign-off form |

The clock gate and the kit flip-flop together took about 360 ps from clk to band into 20 fF, which is why the band path is hand-written. fb follows clk by about 410 ps at typ and 550 ps at slow, most of it in the clock buffer and the ring stage, in a 645 ps cycle at 3.1 GHz. That is why nothing on the band path is decoded from the ring in the cycle it is used. The run where the band moved early showed the decode being caught at two edges at slow while band_in had already changed, and led to the pending copy.

## Bench

The oscillator stand-in integrates its frequency on a capacitor in cycles. In one ad hoc run the phase node started at a huge value because the .ic on it was missing, and the sine of that phase ran at about 1.6 GHz. The integrating source is now zero at time zero, so the phase starts at 0 with or without the .ic.

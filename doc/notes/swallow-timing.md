# Swallow counter timing

The counter is a twisted ring of eight TSPC flip-flops with 15 states, and fb is q0 through a buffer. Its rising edge is the PFD's compare edge. q0 is high for the 8 states from 10000000 to 11111111, so the compare edge is the prescaler edge into 10000000 and the reload (fb's falling edge) is the edge into 01111111. A TSPC flop on the raw clk decodes state 11000000 and holds mc high for the 4th prescaler cycle after the compare edge when n31_latched is 1, which gives N = 2 x 15 + n31. The ring pulls itself back into this cycle from any state, as the note on the self-starting ring describes.

| Event | Edge | What changes |
|---|---|---|
| compare edge | prescaler edge into 10000000, fb rises | band0..3 take the copy of band_in made at the last reload |
| swallowed cycle | 4th prescaler cycle after the compare edge | divide-by-3 when n31_latched is 1 |
| reload | prescaler edge into 01111111, fb falls | n31_latched and the band copy take n31 and band_in |
| reload to next compare edge | 7 prescaler cycles | always divide-by-2, 14 oscillator cycles |

So when the logic presents a channel just after compare edge k, the period from k to k+1 still divides by the old N in the old band, N changes at the reload, band at edge k+1, and the period from k+1 to k+2 holds the new N in the new band. How close band gets to the compare edge is covered in the note on band at the compare edge.

rst_n clears every flop at once, straight from the pin. A two-flop synchroniser holds the input of the first stage low until about the third clock edge after rst_n rises, so no dynamic node is caught halfway at the release, and the first fb period after a reset is a full one. band stays 0 until the first reload after the reset has copied band_in, so it reaches the oscillator at the second compare edge.

## Divider bench

The bench drives presc and swallow from an oscillator stand-in whose frequency follows the band bits that the counter drives (3.00 GHz at code 6, 3.10 GHz at code 10, 25 MHz a code), through 50 Ohm a side with 0.3 V peak. A kit flip-flop on fb stands in for the logic and presents each channel just after a compare edge. The run starts the ring in a wrong state, then pulses rst_n, then hops 3.0 to 3.1 GHz and back.

| Figure | Meaning | typ | slow | fast |
|---|---|---|---|---|
| ratio30 | oscillator cycles per fb period at n31 = 0, after the wrong-state start | 30.000 | 30.000 | 30.000 |
| ratio31 | oscillator cycles per fb period at n31 = 1, the period after the hop | 31.000 | 31.000 | 31.000 |
| hop_step_ps | worst deviation from 10 ns of the periods before and after each hop | 14.3 | 16.9 | 11.5 |
| hop_up_ps, hop_down_ps | first period after the band moved, 3.0 to 3.1 GHz and back | 8.3, -14.3 | 16.9, -14.4 | 7.8, -11.5 |
| before_up_ps, before_down_ps | the period holding the reload, before the band moves | 2.7, 2.0 | -0.1, 0.0 | 1.1, 1.2 |
| wrong_state_periods | fb periods from the wrong start to the first correct period | 1.00 | 1.01 | 0.98 |
| band_after_fb_ps | band3 rising against fb rising (negative is before) | -251 | -213 | -190 |
| reset_to_fb_ns | rst_n rising to the first fb rising edge | 2.02 | 2.19 | 1.89 |
| duty_pct | fb high time at N = 30 | 53.6 | 53.8 | 53.5 |
| power_uw | swallow supply at N = 30, 3.0 GHz, with its output loads | 435 | 379 | 500 |

All are schematic figures from `signoff sim signoff/dipra.toml divider` at each corner (typ is tt, 1.2 V, 27 C; slow is ss, 1.14 V, 100 C; fast is ff, 1.26 V, -40 C). The runs took 359 to 425 CPU-seconds a corner (user plus system) on a machine shared with seven other runs, against 137 for the old 75 ns bench measured on a quieter machine. Note that band moves about 200 ps before fb rises, because fb still has to go through the ring stage and the fb buffer. The oscillator edge behind that compare edge is already past by then, and that is what counts.

The periods before each hop read up to 2.7 ps long at typ and fast. The likely cause is the band latches pulling on clk through their write stacks as they switch, which delays that compare edge (not checked). The PFD would see it as part of the hop, so it is left in hop_step_ps.

## Limits of this version

No mismatch or temperature crossing runs were made. The power is up from about 0.31 mW at typ and reaches 0.50 mW at fast, mostly the two extra TSPC flops, the clock inverter and the write stacks on clk. The bench's oscillator stand-in switches each band bit between 37.5 % and 62.5 % of vdd, and the real bank switch has not been measured against that.

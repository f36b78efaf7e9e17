# Swallow counter timing

The counter is a twisted ring of eight TSPC flip-flops whose feedback skips one state, so it has 15 states and q0 is high for 8 of them. fb is q0 through a buffer. A ninth TSPC flop registers a decode of the ring and holds mc high for the 12th prescaler cycle when the latched n31 is 1, which gives N = 2 x 15 + n31. The reload is the falling edge of fb, where five kit flip-flops take n31 and band_in0..3 together. rst_n clears every flop at once, but a two-flop synchroniser holds the input of the first stage low until about the third clock edge after rst_n rises, so no dynamic node is caught halfway at the release.

All figures are schematic figures. The three corners come from `signoff sim signoff/dipra.toml divider` (3.0 GHz input), the edge delays from an ad hoc copy of that bench at typ, and the reset figures from an ad hoc run of the counter alone on a 1.55 GHz square clock at typ.

## fb and the reload at typ

| Event | Time |
|---|---|
| fb rises after the rising edge of out | 337 ps |
| fb falls after the rising edge of out | 365 ps |
| fb high time at N = 30 | 5.36 ns of 10.0 ns |
| n31_latched changes after fb falls | 262 ps |
| band0..3 change after fb falls (20 fF each) | 313 ps |
| mc rises after fb falls | 3 prescaler cycles |
| fb rises after rst_n rises (645 ps clock) | 1.3 to 1.6 ns |

The fb period that holds a reload already counts with the new n31, because the swallowed cycle comes after the reload. A bw change clocked on the same falling edge of fb therefore lines up with the new band and the new N. After a reset the first fb period is a full 15 prescaler cycles.

## Divider bench results

| Figure | typ | slow | fast |
|---|---|---|---|
| ratio30 | 30.000 | 30.001 | 30.000 |
| ratio31 | 31.000 | 31.000 | 31.000 |
| ratio_reload (the period holding the reload) | 31.001 | 31.005 | 31.000 |
| latch_skew_ps | 50 | 71 | 34 |
| duty_pct | 53.6 | 53.8 | 53.5 |
| power_uw (swallow alone, with its output loads) | 308 | 268 | 354 |
| reload_delay_ps (fb falling to band0) | 313 | 438 | 221 |

The latch skew is the difference in load between band0 (20 fF) and n31_latched (one gate), and it is well under the 645 ps prescaler period at 3.1 GHz. An ad hoc copy of the bench at slow with a 3.1 GHz input also counted 30 and 31.

## Limits of this version

The ring has no self-correction, so it relies on rst_n to start in a valid state. With clk stopped, the TSPC output nodes float and the ring state leaks away, but band and n31_latched are held by static flip-flops. No mismatch or temperature crossing runs were made.

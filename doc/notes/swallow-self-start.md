# Swallow counter: self-starting ring

The ring is a twisted ring of eight TSPC flip-flops with 15 counting states. A plain twisted ring with the feedback nand(q6, q7) has 124 of its 256 states on other cycles, and nothing brings it back from them. Its dynamic nodes also leak whenever clk stops (pd, or an oscillator that does not run), so an upset or a restart without rst_n could leave it dividing by a wrong N until the next rst_n.

## Feedback

The feedback now depends on q0 as well:

| q0 | Input of stage 0 |
|---|---|
| 1 | nand(q6, q7) |
| 0 | nor(q4, q6) |

On the counting cycle both terms give the same input as the plain ring, so N and the fb waveform are unchanged. Every other state reaches the counting cycle within 11 clocks, which is less than one fb period. The gates are an a21oi and a nor3 (each with run_n as a third input, so the ring still holds 00000000 until the reset synchroniser lets it go) and a mux2 selected by q0.

The function was picked by enumerating all 256 states for every feedback of up to four ring outputs, with a short script that is not part of the project. No feedback of three outputs or fewer pulls every state in, and of the four-output ones this has the shortest worst case. The slowest starts need 11 clocks, for example 10101110 (q0 first), which lies on a wrong cycle of the plain ring.

## Check in the divider bench

The divider bench starts the ring in 10101110 by .ic on the q and qb nodes of every stage, with rst_n high and the static flip-flops preset to n31 = 0 and band 6. It then reports `wrong_state_periods`, the time of the first fb rising edge from which every period is 30 cycles of 3.00 GHz within 0.01 cycle, in units of the 10 ns fb period. The same good periods give `ratio30`.

| Figure | typ | slow | fast |
|---|---|---|---|
| wrong_state_periods | 1.00 | 1.01 | 0.98 |
| ratio30 after it | 30.000 | 30.000 | 30.000 |

These are schematic figures from `signoff sim signoff/dipra.toml divider` at each corner. A single fb rising edge comes from the wrong states before the counting cycle is reached, and the next one already starts a correct period.

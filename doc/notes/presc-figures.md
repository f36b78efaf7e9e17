# Prescaler figures

The prescaler is a CML divide-by-2/3 of four latches and one next-state gate, clocked from the tank through 150 fF cap_cmim couplers rebiased to 0.93 V. Every tail mirrors the 50 uA icml reference. A 5-transistor comparator and one inv_4 turn A into the CMOS output, and a two-latch CML flip-flop retimes mc as described in the modulus timing note.

All figures below are schematic figures from ad hoc transient runs with a differential sine through 100 Ohm per side (0.6 V common mode), 30 fF on out, and a 50 uA source into icml. Supply current excludes that reference.

| Figure | typ | slow | fast |
|---|---|---|---|
| Supply current at 3.1 GHz, /2 (mA) | 1.87 | 1.77 | 1.97 |
| Power at 3.1 GHz, /2 (mW) | 2.25 | 2.01 | 2.48 |
| Highest input tried that divides by 2 (GHz) | 5.25 | 4.5 | not run |
| Highest input tried that divides by 3 (GHz) | 4.5 | 4.25 | not run |
| Duty cycle of out at 3.1 GHz, /2 and /3 | 0.51, 0.31 | 0.55, 0.32 | 0.48, 0.30 |
| out 10-90 % rise and fall into 30 fF (ps) | 110, 88 | 146, 122 | 89, 70 |
| Delay from A to out rising (ps) | 141 | 156 | 131 |
| Supply current with pd=1 (uA) | 0.3 | not run | not run |

The frequency search used a 0.25 GHz grid, so the next step up (5.5 and 4.75 GHz at typ, 4.75 and 4.5 GHz at slow) failed. The divider still works with 0.1 V peak per side (0.2 V peak differential) at 3.3 GHz in both moduli at typ, slow and fast.

Each input loads the tank with 36 fF in parallel with about 25 kOhm at 3.1 GHz (typ, large signal, 0.5 V per side). The kit's cap_cmim model has no bottom-plate capacitance, so a drawn coupler will add to this. The 10 fF wire estimate on each clock net is included.

With pd=1 every tail gate is pulled to vss, the bias divider is cut and out is held low. The bias block shares the pd pin, so its 50 uA stops too. If it did not, that current would flow into the power-down switch.

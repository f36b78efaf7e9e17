# Rz tracking and the array's switches

## Failure

In the first loop's sign-off run the rz bench read Rz times the square root of Icp 11.6 % away from state 0 at the slow corner (ss, 1.14 V, 100 C), against the 5 % of our own row rz_tracking. Typ read 3.6 % and fast 4.9 %, so fast was close to the limit as well. The worst case was state 6 at vdd/2, where the array gave 3.67 kOhm against the 3.29 kOhm that R0 (26.31 kOhm at that corner) asks for. All of these are schematic figures.

## Cause

Each branch is an rhigh resistor with a transmission gate at its cz end, and each resistor had been shortened by its switch's resistance at typ. R0 had no switch. A transmission gate is weakest near vdd/2, where both halves see only about half the supply as gate drive, and at ss, 1.14 V and 100 C the switches there grow well past their typ value. That extra resistance appeared only in the switched branches, so Rz(s) times 2^(s/2) rose with s. At the slow-and-cold crossing (ss, 1.14 V, -40 C) the same array read 28.5 % in an ad hoc deck with the rz bench's AC sweep on the array alone.

## Fix

R0 now runs through an always-on copy of the branch switch, sized per 1/R0 like the others (0.7 um NMOS and 1.9 um PMOS, PMOS well on cz), and its resistor is shortened from 16.80 um to 14.98 um for the 2.7 kOhm of that switch. With the same switch share in R0 and in every branch, a switch spread moves every state's Rz by the same fraction and the ratio between states holds. The copy never switches, and the branch switches and dummies are unchanged, so the charge that a bw step puts on vtune stays where it was.

| Corner | rz.track_err_pct before | after | rz.switch_q_fc before | after |
|---|---|---|---|---|
| typ | 3.65 | 0.28 | -0.978 fC | -0.978 fC |
| slow | 11.60 | 0.61 | -0.804 fC | -0.804 fC |
| fast | 4.89 | 0.39 | -1.177 fC | -1.177 fC |

The "after" figures are from `signoff sim signoff/dipra.toml rz` at each corner on this revision. The "before" figures come from the same deck run by hand on the earlier array, and its tracking figures equal those of the first loop's sign-off run. All of them are schematic figures.

The ad hoc array deck gave the following worst tracking errors at the crossings, before and after the fix (schematic).

| Crossing | before | after |
|---|---|---|
| ss, 1.14 V, -40 C, high-R and high-C passives | 28.5 % | 1.5 % |
| ss, 1.14 V, 100 C, low-R and low-C passives | 25.0 % | 0.8 % |
| ff, 1.14 V, 100 C, low-R and low-C passives | 3.5 % | 0.4 % |
| ff, 1.26 V, -40 C, high-R and high-C passives | 6.8 % | 0.2 % |

## What it costs

Rz now carries the switch's spread in every state, where before only the wider states did. State 6 barely moves (3.67 to 3.73 kOhm at slow and vdd/2, rz bench), while state 0 follows it (26.3 to 29.9 kOhm there). In the ad hoc array deck at typ, state 0 now runs from 23.9 kOhm at vdd - 0.3 V to 26.0 kOhm at vdd/2, where it used to be flat at 25.0 kOhm. The pump reference follows rhigh but not the switches, so Icp times Rz in the nominal state is about 14 % higher at slow and vdd/2 than before. At the slow-and-cold crossing the same deck gives 48.9 kOhm for state 0 at vdd/2, 35 % above the 36.3 kOhm of the earlier array. The loop model must therefore take Rz per state and per tune level from this bench, not a single value per state.

## Other ways we weighed

These were weighed and not simulated.

- Wider switches shrink their share of each branch, but they put more charge on vtune at every step, and the glitch budget has no room for that.
- A longer resistor with a proportionally smaller switch keeps the same share, so the same spread remains.
- Boosted or bootstrapped gates need a rail above vdd, which the IP does not have, and a charge pump's ripple on the switch gates would couple onto vtune.
- There is no node in the array where the switches would sit in stronger inversion, because every node of the array sits at the tune voltage.

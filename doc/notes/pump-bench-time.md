# Pump bench: CPU time

The pump bench took about 4.3 CPU-minutes a corner in the last sign-off run
and 216 s at typ on its own (`signoff sim`, schematic). Its analyses share the
time as below (ad hoc run of the deck at typ with the analysis time printed
after each one):

| Part | Analysis time |
|---|---|
| DC currents, states 0 and 6, four sweeps of three points | 14 s |
| wide-state pulses at three tune voltages, 20 ns each | 50 s |
| leg enables, 430 ns | 48 s |
| net charge of the seven states, 136 ns | 72 s |

Every operating point in the deck ends in dynamic gmin stepping, and one costs
3 to 5 s.

## Changes kept

| Change | Effect at typ |
|---|---|
| enable run with steps of up to 1 ns between edges, not 0.2 ns | 48 s to 32 s; `enable_ns` 1.0397 both ways, `enable_disturb_pct` 0.07657 to 0.07674 |
| `noopiter`, so each operating point starts with gmin stepping | about 1.3 s less an operating point, same figures |
| wide-state runs with steps of up to 40 ps, not 20 ps | 54 s to 34 s for a deck of the three runs alone; worst `dummy_dev_mv` 40.04 to 40.00 |

With the first two, the bench took 196 s at typ (`signoff sim`, schematic),
with every figure as before except `enable_disturb_pct` above,
`enable_glitch_pct` (1.2719 to 1.2718) and the state-6 quiescent current
(10420 to 10417 uA). The run after a power-down release (see the note on the
pump's start after power-down) then added about 7 s. With all of it the bench
took 169, 143 and 202 CPU-seconds at typ, slow and fast. The machine was
shared with other simulations, and the same deck varied by up to 30 s between
runs, so the gain is about 45 s a corner against the 216 s before.

## Tried and dropped

| Change | Result |
|---|---|
| `.options klu` | no clear gain: 192 s with it and the 1 ns enable steps, within the spread of runs without it on the shared machine |
| net-charge run with steps of up to 100 ps, not 25 ps | 56 s against 72 s, but `qnet6_fc` read -49.1 fC against -22.9 fC |
| wide-state runs with steps of up to 100 ps, not 20 ps | about 4 s less a run than 20 ps, but the worst dummy excursion read 39.92 mV against 40.04 mV, three times the error of 40 ps for little more time saved |

The net-charge figures also move the other way. With steps of up to 12.5 ps
the run took 133 s and gave -27.9 fC in state 6 and -1.9 fC in state 0,
against -22.9 fC and -1.4 fC at 25 ps. So the printed net charges carry an
error of about 5 fC from the step.

The bench still takes 2.4 to 3.4 CPU-minutes a corner. What is left is mostly the
net-charge run, whose step cannot grow, and the three wide-state runs.

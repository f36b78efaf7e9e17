# Pump: alternating gate current of the fixed input stage

## Failure

With the replica amplifier's input stage always on (see the pump design note), the pump bench
failed its power-down case at slow and fast. At fast the current of the state-0 leg into the
held output swung by 0.8 uA, 0.65 % of its 122.6 uA, from one 10 ns time step to the next
over the last 0.5 us of the run, so the bench's check that the final mean has settled to
0.2 % refused it ("the current after the power-down release did not settle"). At slow the same
check read 0.18 uA on 86.7 uA against 0.17 allowed.

## Cause

Nothing in the circuit moved. In a hand run of the power-down case at fast (the bench's own
deck with only that case, schematic) dummy, icp and nbias were constant to seven digits while
the output current alternated, starting about 2 us after the release, when the current was
still rising fast, and decaying by only 3 % over the next 3 us. Zero-volt sources in series
with every connection of out inside a copy of the pump put the alternation in the gate current
of the input pairs: 0.245 uA in Xa1 and 0.165 uA in Xb1, against 21 nA in the matching
amplifier's input and nothing in the legs. It is the trapezoidal rule's undamped mode of a
capacitor between a held node and a very stiff one, which the bench's 10 ns steps do not damp.
With tails that followed bw the pairs ran at 18 uA in state 0 and the mode stayed small.

A 2 pF cap_cmim on each tail node made it larger (1.0 uA), so the stiff node is not the tail.

## Fix

The pairs' gates on out and on dummy now sit behind 2 kOhm of rhigh each (Xrsense,
Xrdsense). The gate node then has a time constant of about 0.2 ns, which the integration
damps within a few steps, and the resistor adds a pole near 800 MHz, well above the
amplifier's crossing. The same hand run gave 0.016 uA of spread over the last 0.5 us. The
pump bench then gave `pump.pd_start_us` of 3.20, 4.29 and 2.29 us at typ, slow and fast
(schematic, runs pump-f13c-typ, -slow and -fast).

# Model: charge shared by the pump's drain nodes

## Failure

On the agree bench at typ (band 11, step from 0.9 V toward the 3.10 GHz lock
point at 0.52 V, before the oscillator change of this revision), the model
settled to 100 ppm in 0.40 us while the transistor loop was still 900 ppm off
at the end of its 0.65 us run. The two traces part from the first compare
edge after N changes: the mean frequency of the second period was 2456 ppm
over 3.10 GHz in the model and 6999 ppm on transistors.

## Cause

At that compare edge fb led by about 400 ps, and on transistors the dn pulse
pulled vtune from 0.91 V to 0.02 V within 0.35 ns, as in the model. When up
closed its out switches at the reset, though, vtune rose to 0.54 V during the
0.3 ns that both were on, and to 0.81 V within 0.2 ns after both had opened.
The model rose only to 0.22 V and then crept back with Rz(6) Cp, about 3.6 ns.
The node voltages of the transistor run show why (agree deck, typ, 16 ns,
schematic). The source drain of the 32-unit leg sat at 0.98 V and the sink
drain at 0.43 V while steered to the dummy node, which itself stayed near
0.9 V. So each out switch that closed shared the drain node's charge with
vtune, and the 84 pF reservoir kept the dummy node where vtune had been.
The sinks' bias line moved by only 26 mV, so the sources and sinks
themselves stayed put.

The same effect shows with vtune held. In the wide state at zero phase error,
with vtune and Cz's node stepped together from 0.6 V to 0.3 V on an fb
falling edge, the next two periods put +466 fC and +303 fC on vtune against
-33 fC before the step. A step to 0.9 V gave -1142 fC and -634 fC, to 0.15 V
+2094 fC and to 1.05 V -2913 fC (typ, schematic, ad hoc run of the model
bench's net-charge deck). That is about 2 to 3 pF of drain capacitance that
moves vtune towards the dummy node, which follows vtune with a time constant
of about 20 ns.

## Fix

The model keeps the dummy node's voltage, which follows vtune with the time
constant `dummy_tau`. Each out switch that closes moves vtune by
CS / 2 / (Cp + CS / 2) of its distance from the dummy node, with CS the
state's `pump_share`, taken below or above the dummy node as vtune sits
(`model/params.md`). The unit test `pump share` checks the pull-back with
both capacitances, a slow and a following dummy node, and the file's checks.

The model and agree benches read the values from two steps of the held tune
node. vtune and Cz's node step 0.3 V down from vdd/2 and, 20 ns later, to
0.3 V above it, and the charge of the two periods after each step gives the
capacitance below and above the dummy node and the time constant
(`dipra_model sharefit`, with its known-answer test `share figures`). The
runs integrate with gear, because a capacitor on the held node rang under
trap (`doc/notes/model-sharing-ringing.md`).

The reading depends on where the dummy node stands before the steps. A first
form of the run put the steps right after the periods with the early
reference edge, which draw whole pulses from the dummy node. At slow it read
3.58 pF below in the model bench, after three such periods, against 2.44 pF
in the agree bench, after one. Another put them 20 ns after a bw move from
0 to 6 and read 3.59 pF below and 12.6 ns at typ. Six periods at rest after
the early edges were not enough at slow, where the last of them still read
-68.6 fC against -30.2 fC at rest. So the PFD-driven steps ran on their own, after two
periods at zero error from the operating point.

## Every state

The first form measured the wide state alone and wrote the other states as
0. The model bench now gives every state a run of its own
(`benches/char/pump_sharing.cir`), with the pulses from PWL sources through
the PFD's output stage of kit inverters rather than through the PFD, so the
runs need no tight tolerance, and the agree bench runs the same deck in the
wide state. The state's own net charge at zero error (a period at rest
before the steps) is taken out of the four charges before the fit. Without
the PFD one period at rest is enough: a second one left every charge of
state 5 within 0.2 fC (typ, hand runs). In the wide state at
typ that was -33 fC against +466 fC in the first period after the step down,
so leaving it in had put about 7 % less capacitance below. A state whose
four charges stay under 2 fC after that is written as sharing nothing.

Model bench at typ on the netlists of revision e76c295 (schematic), in pF
below and above the dummy node, and the dummy node's time constant from the
step down:

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| below | 0.139 | 0.165 | 0.211 | 0.360 | 0.750 | 1.359 | 2.204 |
| above | 0.173 | 0.186 | 0.240 | 0.452 | 0.962 | 1.762 | 3.100 |
| tau (ns) | 14.9 | 18.2 | 21.1 | 22.6 | 18.0 | 19.1 | 23.0 |

The first PFD-driven form read 1.98 and 3.05 pF in the wide state on the
same netlists. Even the nominal state shares 0.14 pF against a Cp of
1.03 pF, because every leg's drain nodes sit at the dummy node while they
are steered there. With every state in the model the worst hop at typ went
from 3.08 to 3.69 us (a spread hop from 3.10 to 3.00 GHz), with the reset
step times of `doc/notes/hop-step-times.md`.

The pump with the fixed input stage (revision 6dc41d9) shares more in the
upper states. Model bench on the netlists of revision 1d9c0bf (schematic),
pF below and above the dummy node:

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ | 0.121, 0.129 | 0.151, 0.165 | 0.207, 0.244 | 0.389, 0.480 | 0.885, 1.094 | 2.034, 2.362 | 4.579, 5.071 |
| fast | 0.170, 0.189 | 0.187, 0.214 | 0.245, 0.295 | 0.424, 0.532 | 0.972, 1.201 | 2.267, 2.665 | 4.942, 5.991 |

`dummy_tau` read 15.2 ns at typ, 27.1 ns at slow and 9.3 ns at fast, so the
dummy node still follows vtune far slower than the 2 ns that the
architecture asks, and no state's sharing falls under the 2 fC floor.

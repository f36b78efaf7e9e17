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

The model and agree benches read the wide state's values from two steps at
the end of the net-charge run. vtune and Cz's node step 0.3 V down from vdd/2
and, 20 ns later, to 0.3 V above it, and the charge of the two periods after
each step gives the capacitance below and above the dummy node and the time
constant (`dipra_model sharefit`, with its known-answer test `share
figures`). At typ the agree bench read 1.97 pF below, 3.10 pF above and
22.9 ns (16.9 ns from the step up). The other states are not measured and
are written as 0, so the model takes the effect in the wide state only.

The reading depends on where the dummy node stands before the steps. A first
form of the run put the steps right after the periods with the early
reference edge, which draw whole pulses from the dummy node. At slow it read
3.58 pF below in the model bench, after three such periods, against 2.44 pF
in the agree bench, after one. Another put them 20 ns after a bw move from
0 to 6 and read 3.59 pF below and 12.6 ns at typ. Six periods at rest after
the early edges were not enough at slow, where the last of them still read
-68.6 fC against -30.2 fC at rest, so both benches now run the steps on
their own, after two periods at zero error in the wide state from the
operating point (`doc/notes/model-bench-cpu.md`). At slow that read 2.73 pF
below against 2.57 pF after the rest periods.

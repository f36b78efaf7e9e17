# Agree bench: the pump's capacitance while a side conducts

The change that this note describes (the `pump_cap` deck, `dipra_model capfit`, the
`pump_cup` and `pump_cdn` rows and their use in the model) was tried and not landed, so it
is not in the project: the model bench did not measure the new rows, so the agree bench
would have judged a different model from the one that gives the hop and margin rows. It is the third recorded attempt on the agree rows
(`doc/notes/agree-bench.md`, Attempts).

## Failure

At typ the agree bench's model settled in 0.78 us and peaked at 3026 ppm,
while the transistor loop settled in 1.03 us and peaked at 2444 ppm (band 12,
step from 0.3 V, schematic, the bench's run before this change). The
transistor loop climbed faster in the first 100 ns and so gathered less
phase error to work off later.

## What the transistor loop does

We ran the bench's transistor deck for its first 200 ns with more nodes
saved, and the model's step with its `--detail` output, on the same
parameter file (typ, schematic, ad hoc runs in the agree run folder). Per
reference period, from 3 ns before each compare edge:

| Period | up - dn, transistors | Charge, transistors | vtune peak, transistors | up - dn, model | Charge, model | vtune peak, model |
|---|---|---|---|---|---|---|
| 1 | -178 ps | -19 fC | 0.34 V | -230 ps | -156 fC | 0.30 V |
| 2 | -97 ps | -8 fC | 0.34 V | -130 ps | -137 fC | 0.29 V |
| 5 | 136 ps | 155 fC | 0.65 V | 150 ps | 312 fC | 1.11 V |
| 7 | 254 ps | 544 fC | 1.01 V | 260 ps | 380 fC | 1.19 V |
| 9 | 339 ps | 609 fC | 1.09 V | 350 ps | 405 fC | 1.19 V |
| 13 | 378 ps | 569 fC | 1.14 V | 460 ps | 417 fC | 1.19 V |

The charge is that of Cp and Cz together, and the widths are read at vdd/2
on the PFD outputs with a 10 ps resolution. Two things stand out.

In the slewing periods the model's vtune reached the 1.19 V clamp within
150 ps of up closing, and when dn closed near the rail the sharing of
`doc/notes/model-drain-sharing.md` took about 450 fC back. So the model put
about 400 fC a period on the filter whatever the phase error. On transistors
the up current into vtune during a long pulse was 2.4 to 4.6 mA, not the 6.0
to 6.4 mA of the DC table, vtune peaked at 1.0 to 1.14 V, and no charge
went back when dn closed. The period's charge rose to about 600 fC.

The current is lower because a conducting side carries more than Cp. Its
drain nodes follow vtune through the closed out switch, and near the top of
the window the sources enter their triode region, whose channel charge moves
with vtune as well. The small-signal capacitance of the held tune node at
100 MHz (typ, ad hoc run of the bench's `pump_cap` deck) shows it:

| vtune | 0.1 V | 0.3 V | 0.5 V | 0.7 V | 0.9 V | 1.1 V |
|---|---|---|---|---|---|---|
| pump idle | 573 fF | 550 fF | 628 fF | 809 fF | 548 fF | 550 fF |
| up alone on, extra | 131 fF | 199 fF | 218 fF | 679 fF | 1591 fF | 2491 fF |
| dn alone on, extra | 777 fF | 971 fF | 613 fF | 200 fF | 288 fF | 105 fF |

With 1.6 pF more at 0.9 V, 6.0 mA moves vtune as 2.3 mA would move Cp
alone, which is what the transistor run showed there.

The drain nodes do not rest at the dummy node, either. Steered to the dummy
node, the source drains sat at about 0.76 V, where their dummy switch runs as
a follower, and the sink drains at no more than about 0.42 V, while the dummy
node was at 0.3 to 0.5 V. So a source drain cannot follow vtune below about
0.76 V nor a sink drain above about 0.42 V. In the held-tune steps that the
sharing is fitted from, most of the charge flows while an out switch and its
dummy switch are both on, through the two switches from vtune to the dummy
node (about -5 mA for 100 ps with vtune held at 0.9 V and the dummy node at
0.8 V). That path carries far less when vtune is at a rail and the dummy node
far away, as in the slew.

## Fix

The agree bench measures the capacitance of the held tune node with the pump
idle, with up alone on and with dn alone on, at six levels (`pump_cap`, 27
CPU-s at typ), and `dipra_model capfit` writes the differences as the
`pump_cup` and `pump_cdn` rows of `model/params.md`. While a side conducts,
the model moves vtune with the pump current over Cp plus that side's row at
the present vtune. The sharing stays as it was.

With the rows from the ad hoc run, the model's typ step settled in 1.10 us
and peaked at 2766 ppm, against the transistors' 1.03 us and 2444 ppm of the
previous bench run. The other variants we tried on the same file, all ad hoc,
did worse:

| Model variant | Settling | Peak |
|---|---|---|
| as before | 0.78 us | 3026 ppm |
| no sharing, no extra capacitance | 0.26 us | 2215 ppm |
| extra capacitance, no sharing | 0.50 us | 1717 ppm |
| sharing clipped at 0.69 V and 0.48 V, refitted | 0.43 us | 3167 ppm |
| the same with the extra capacitance | 0.54 us | 3025 ppm |
| sharing as before with the extra capacitance | 1.10 us | 2766 ppm |

On the bench, with the previous oscillator, the change brought the peak
error at typ from 23.8 % to 13.2 % and at slow from 39.7 % to 26.5 %, and
the settling error at slow from 8.2 % to 1.0 %. With this revision's
oscillator the settling error at fast fell from 46 % to 21.3 % and the peak
error stayed within 20 % (4.2 %), while at typ and slow the transistor
traces had not settled by the end of their runs (`doc/notes/agree-bench.md`).

## What is still missing

The model still gets the first periods wrong, where fb leads and dn pulls
vtune into the lower rail. The transistors lost only 19 fC and 8 fC there,
because the dn current into vtune was about 1.9 mA and recovered while both
sides were on, and the sinks' bias line sagged by 24 mV. The model lost 156
and 137 fC. The sharing is still the first-order picture of
`doc/notes/model-drain-sharing.md`, fitted from held-tune steps that mostly
measure the switches' overlap, and the idle capacitance of the held tune node
in the wide state varies from 550 to 809 fF over the window (1.0 pF at
0.6 V in another ad hoc run) while the model takes one `cp`.
The model bench does not measure the new rows yet, so its hop and margin
figures are without them.

# Hop time with the forced residual

The figures below were made before the model bench measured the oscillator
from 0 V to vdd and before the net charge and drain-node sharing were
mended (`doc/notes/char-pump-qnet.md`, `doc/notes/model-drain-sharing.md`).
With those changes and the oscillator whose slope holds towards the rails,
the model bench's runs of this revision give 4.55 us at typ, 5.02 us at slow
and 3.52 us at fast (`signoff sim signoff/dipra.toml model`, model figures on
schematic block measurements), each set by a forced hop from 3.10 to
3.00 GHz.
The causes worked out below still hold: the hop is set by how much the
oscillator can give beyond the window edge the new channel locks at.

Every figure here comes from the loop model (`build/bin/dipra_model figures
FILE`) with the nominal step times 40, 40, 6, 8, 11, 15, 22 fb cycles, after
the both-on fix in `doc/notes/hop-both-on-rail.md`. The typ file is the one
that the model bench wrote at typ from the schematic netlists
(`tests/cases/logic/typ.params`). Every other file, apart from the one in
the slow-corner section, is a what-if written from it by
`tests/cases/model/whatif_params.sh`, so its rows are edits and not
measurements.

## Model check

We read the model's handling of a pinned vtune in `model/loop.cpp` against
its unit tests before trusting the figures. The pump tables of the typ file
fall to zero at the rail each side drives towards, the model reads them as
they are and limits vtune to 0 and vdd (test `clipped pulse`), and Cz and Cp
share charge through Rz as the closed form says (tests `filter step
response` and `charge discharge`). One fault was found and fixed, the
both-on interval near a rail (`doc/notes/hop-both-on-rail.md`). The
oscillator rows are held at their end values outside the bench's grid of
0.15 V to 1.05 V. That is a choice, not a measurement, and it sets the floor
that this hop sits on, so the oscillator table should be measured from 0 V
to vdd.

## Why the forced hop is slow

In the forced case the old channel locks at one window edge and the new one
at the other. On the typ file the worst of the four is 3.10 to 3.00 GHz with
the old lock point at 0.9 V and the new one at 0.3 V. The wide state slews
vtune down by 0.6 V within 0.2 us, and meanwhile the oscillator runs fast, so
fb leads by the time the frequency is right. To unwind that lead the loop must
run below 3.00 GHz, and band 6 has almost nothing to give below its lock
point. Its row rises by only 1.9 MHz from 0.15 V to 0.3 V (12.8 MHz/V, against
80.5 MHz/V across the middle of the window) and the model holds it flat below
0.15 V, where the bench does not measure. So the loop sits on a floor 642 ppm
under the channel and the lead unwinds at about 6.4 ps a period.

Pump current does not help there. Once a dn pulse has pinned vtune to 0 V
the only current that leaves Cz is vz / Rz (about 0.1 mA in the wide state),
and the proportional path can only move the frequency between the floor and
the value at vz. A longer wide state therefore just spends more time on the
same floor. The runs in `doc/notes/model-hop-typ.md` (before the both-on fix)
show that on the typ file. On `whatif_osc_full_qnet0.params` (below), t0 = t1
= 60, 80 and 120 gave 4.86, 5.07 and 5.55 us for the worst forced hop against
4.66 us at 40 (`dipra_model hop FILE --to 30 --residual down --steps ...`).

The pump's own net charge keeps the loop there. At zero phase error the
wide state puts +189 fC a period on vtune (`pump_qnet 6` in the typ file),
which a locked loop cancels with a dn pulse of about 30 ps. With vtune pinned
at 0 V, though, a dn pulse only takes vz / Rz times its width out of Cz, so
balancing 189 fC needs a lead of about 189 fC times 3.26 kOhm / 0.3 V, or
2 ns. So the wide state can settle near 3.00 GHz with a standing lead of
that order instead of unwinding it, and each step down then moves that
balance. The typ trace agrees. From 0.57 us to the end of the wide state at
0.8 us the mean frequency stays within 130 ppm of 3.00 GHz, while vtune reads
under 2 mV at the end of every period. That instant is the reference edge, so
the dn pulse is still on there and fb still leads. With the net charge set
to zero (`whatif_osc_full_qnet_zero.params`) the same hop leaves vtune clear
of the rail by 0.77 us and every step lands within 20 ppm.

## What-if results

The oscillator cases give each band a slope of a quarter, half or all of its
own mid-window Kvco (the slope from vdd/2 - 0.15 V to vdd/2 + 0.15 V) below
0.3 V and above 0.9 V, on a grid that reaches both rails. The rz6 cases scale
the wide state's zero resistor, which is the only way to lower Icp times Rz
there without giving up the eightfold widening. The qnet0 cases put state 1's
net charge (+1.7 fC a period) in state 0 in place of the measured -52 fC.
The qnet_half case does that and then halves every state's net charge, and
the qnet_zero cases set it to zero in every state.

| Parameter file | Change from typ | hop_us | Worst spread hop | Worst forced hop | hop_onestep_us | pm_min_deg |
|---|---|---|---|---|---|---|
| `tests/cases/logic/typ.params` | none | 11.86 | 4.99 | 11.86 | 4.20 | 57.08 |
| `whatif_osc_quarter.params` | slope beyond the window at a quarter of Kvco | 8.55 | 4.99 | 8.55 | 4.20 | 57.08 |
| `whatif_osc_half.params` | slope beyond the window at half Kvco | 5.96 | 4.99 | 5.96 | 4.20 | 57.08 |
| `whatif_osc_full.params` | slope beyond the window at full Kvco | 5.70 | 4.99 | 5.70 | 4.20 | 57.08 |
| `whatif_rz6_half.params` | Rz(6) halved | 11.58 | 4.99 | 11.58 | 4.20 | 36.02 |
| `whatif_rz6_quarter.params` | Rz(6) quartered | 11.13 | 4.99 | 11.13 | 4.04 | 18.39 |
| `whatif_qnet0.params` | state 0 net charge at state 1's | 9.66 | 2.67 | 9.66 | 2.73 | 57.08 |
| `whatif_osc_half_rz6_half.params` | half Kvco beyond, Rz(6) halved | 5.96 | 4.99 | 5.96 | 4.19 | 36.02 |
| `whatif_osc_full_rz6_half.params` | full Kvco beyond, Rz(6) halved | 5.70 | 4.99 | 5.70 | 4.19 | 36.02 |
| `whatif_osc_quarter_qnet0.params` | quarter Kvco beyond, state 0 at state 1's | 7.47 | 2.67 | 7.47 | 2.73 | 57.08 |
| `whatif_osc_half_qnet0.params` | half Kvco beyond, state 0 at state 1's | 5.34 | 2.67 | 5.34 | 2.73 | 57.08 |
| `whatif_osc_full_qnet0.params` | full Kvco beyond, state 0 at state 1's | 4.66 | 2.67 | 4.66 | 2.73 | 57.08 |
| `whatif_qnet_zero.params` | no net charge in any state | 8.50 | 2.06 | 8.50 | 1.45 | 57.08 |
| `whatif_osc_half_qnet_zero.params` | half Kvco beyond, no net charge | 4.45 | 2.06 | 4.45 | 1.45 | 57.08 |
| `whatif_osc_full_qnet_half.params` | full Kvco beyond, state 0 at state 1's, every state's net charge halved | 3.88 | 2.29 | 3.88 | 2.26 | 57.08 |
| `whatif_osc_full_qnet_zero.params` | full Kvco beyond, no net charge | 2.32 | 2.06 | 2.32 | 1.45 | 57.08 |

Times are in us and margins in degrees, all model figures. The what-if files
live in `tests/cases/model/`. The row asks at most 6 us (stretch 4 us) and the
phase margin row at least 45 degrees.

## What the design must change

Two changes are needed together, and neither is enough alone.

The oscillator must keep most of its gain beyond the window. With half its
mid-window Kvco kept from 0.3 V down to 0 V and from 0.9 V up to 1.2 V the
forced hop falls from 11.86 us to 5.96 us, and with the full slope to
5.70 us. A quarter of the slope is not enough (8.55 us). For band 6, the
full slope means about 24 MHz between 0.3 V and 0 V (0.8 % of 3.00 GHz)
instead of the 1.9 MHz that the typ file has down to 0.15 V.

The pump's net charge per period must come down in the upper states. With
the full oscillator slope, halving every state's net charge (state 0 first
put at state 1's value) gives 3.88 us, and none at all gives 2.32 us. The
net charge alone, with the oscillator as it is, leaves 8.50 us. At typ the
wide state's +189 fC would have to drop to about 95 fC, and states 5 and 4
(+81 and +38 fC) with it.

So we recommend the full slope beyond the window and half the net charge,
which gives 3.88 us at typ, under the 6 us of the row and the 4 us stretch.
The sign does not help. A negative net charge holds a lag at the upper
window edge in the same way, through (vdd - vz) / Rz. After its switch-driver
change the pump bench reads -1.4 to -14.6 fC in the seven states
(`doc/notes/cp-both-on-charge.md`), which is close to the qnet_zero cases,
but the model bench's typ file has not been written again since, so the
figures here still carry the old net charge.
Half the slope with no net charge (4.45 us) shows that the two trade against
each other. The state-0 figure of -52 fC in the typ file is far off the trend
of states 1 to 3 (+1.7, +4.5 and +6.6 fC) and should be measured again. On
its own it costs about 1 us in the forced hops (5.70 us against 4.66 us with
the full slope) and sets the spread hops (4.99 us against 2.67 us).

Less Icp times Rz in the wide state does not help. Halving Rz(6) gains
0.3 us on the typ file and nothing once the oscillator is fixed, and it drops
the wide state's phase margin to 36 degrees (band 5), under the 45 degrees of
the phase margin row. Any pump current low enough to keep vtune off the rail
in this hop would undo the eightfold widening.

## Slow corner

No model-bench parameter file at slow or fast was at hand, so the corners
were not run as the row asks. As an indication we took the file that the
agree bench wrote at slow (schematic netlists, vdd 1.14 V), which carries
the measured rows but, as that bench writes it, net charge only in the wide
state (+285 fC a period). The same edits, made by the same script, give:

| Change from the agree bench's slow file | hop_us | Worst spread hop | Worst forced hop | pm_min_deg |
|---|---|---|---|---|
| none | 7.65 | 3.63 | 7.65 | 59.08 |
| slope beyond the window at half Kvco | 6.90 | 3.62 | 6.90 | 58.16 |
| slope beyond the window at full Kvco | 6.07 | 3.62 | 6.07 | 58.16 |
| full Kvco beyond, every state's net charge halved | 5.68 | 3.23 | 5.68 | 58.16 |
| full Kvco beyond, no net charge | 4.57 | 0.62 | 4.57 | 58.16 |

Times are in us (model figures). The recommended pair meets 6 us here by
0.3 us, so the slow corner is where the margin is thinnest, and the fast
corner has not been tried at all.

## Proposal not built

Holding the wide state until the lock detector reports lock was looked at
through the step times, since the RTL was not changed for it. A longer wide
state gave slower forced hops on both files tried (above), because the wide
state itself holds the standing lead on the floor. We therefore do not
propose it. The causes are the oscillator's lack of gain beyond the window
edges and the upper states' net charge, and the two changes above are the
ones we propose.

# Loop model parameter file

The loop model (`build/bin/dipra_model`) takes every gain and charge of the
loop from one plain-text file. The model bench writes it at each corner from
its block measurements, and the logic bench uses a committed one. The format
is the same for every corner.

## Format

One keyword a line, fields separated by white space, SI units throughout. A
`#` starts a comment, which runs to the end of the line, and blank lines are
ignored. Every keyword must appear exactly as many times as the table says.
The model refuses the file (exit status 1, with the line number) when a line
is missing, repeated, unknown or garbled, when a number does not parse, or
when a row has the wrong count of values.

| Keyword and fields | Lines | Meaning |
|---|---|---|
| `dipra-params 1` | 1 | format and version, the first line that is not a comment |
| `corner NAME` | 1 | typ, slow, fast, or a case name |
| `vdd V` | 1 | supply |
| `fref HZ` | 1 | reference frequency (100e6) |
| `cz F` | 1 | zero capacitor |
| `cp F` | 1 | total capacitance on vtune, the oscillator's tune port included |
| `ctune F` | 1 | the oscillator's tune port alone, printed only (it is already inside cp) |
| `rz S OHM` | 7 | zero resistor in state S = 0..6 |
| `pump_v V0 ... Vk` | 1 | vtune grid of the pump tables, ascending, at least 2 points |
| `pump_up S I0 ... Ik` | 7 | current into vtune with up alone on, positive |
| `pump_dn S I0 ... Ik` | 7 | current out of vtune with dn alone on, positive |
| `qnet_v V0 ... Vk` | 0 or 1 | vtune grid of the net charge, ascending, at least 2 points |
| `pump_qnet S Q` or `pump_qnet S Q0 ... Qk` | 7 | net charge into vtune per reference period at zero phase error, signed; one value at vdd/2 without a `qnet_v` line, otherwise one a grid point |
| `pump_enable S T` | 7 | time for state S's current to settle within 1 % after bw moves to S |
| `step_q A B Q` | 8 | charge into vtune when bw moves from state A to state B, signed |
| `pump_share S CB CA` | 0 or 7 | capacitance of state S's switched drain nodes that shares with vtune when an out switch closes, with vtune below (CB) and above (CA) the dummy node |
| `dummy_tau T` | 0 or 1 | time constant with which the pump's dummy node follows vtune; given with `pump_share` and only then |
| `pump_gain S G` | 0 or 7 | charge per second of phase offset that state S delivers at a free tune node, positive |
| `osc_v V0 ... Vm` | 1 | vtune grid of the oscillator table, ascending, at least 2 points |
| `osc_f BAND F0 ... Fm` | 16 | oscillator frequency of band 0..15 on the osc_v grid |
| `band_settle T` | 1 | time constant of the oscillator's frequency transient after a band change |
| `pfd_delay T` | 1 | reference or fb edge to pump current |
| `pfd_reset T` | 1 | both-on time of up and dn at zero phase error |
| `div_delay T` | 1 | oscillator edge to fb edge |

The eight `step_q` lines are the transitions that the sequencer makes: 0 to 6,
6 to 5, 5 to 4, 4 to 3, 3 to 2, 2 to 1, 1 to 0, and 6 to 0. State S counts the
bw bits that are set (bw[j] is set for S >= j). The pump current is 2^S units
and Rz(S) is close to R0 / 2^(S/2), but the model uses the measured rows as
they are.

A short example (values at the planned numbers, tables cut to three points):

```
dipra-params 1
corner typ
vdd 1.2
fref 100e6
cz 25e-12
cp 1.1e-12
ctune 0.51e-12
rz 0 25000
...
pump_v 0 0.6 1.2
pump_up 0 0 100e-6 100e-6
pump_dn 0 100e-6 100e-6 0
...
step_q 6 5 -2e-15
osc_v 0.3 0.6 0.9
osc_f 6 2.975e9 3.000e9 3.025e9
band_settle 2e-9
pfd_delay 150e-12
pfd_reset 175e-12
div_delay 300e-12
```

## How the model uses the values

Between PFD events the filter (Rz(S) in series with Cz from vtune to ground,
Cp from vtune to ground) is integrated with the pump current read from the
tables at the present vtune. The tables are interpolated linearly and held at
their end values outside the grid, and vtune is limited to 0 and vdd. So a
pump that has run into a rail delivers what its table says there, which is
how the wide state's slewing and clipping come in. The oscillator table is
read the same way.

Note that with up and dn both on, the model adds `pump_qnet` once per
reference period, at the end of the both-on interval, interpolated on the
`qnet_v` grid at the present vtune and held at its end values outside it.
The value must therefore be the whole net charge of a period at zero phase
error (mismatch, switch charge and the both-on pulse together), as a bench
measures it with equal up and dn pulses at the PFD pins and vtune held. During
the both-on interval the model lets flow only the difference between the
tables' imbalance (up minus dn) at the present vtune and the same imbalance
interpolated between the `qnet_v` points (vdd/2 alone without the line).
Inside the window that is a few microamps, but near a rail one side has
dropped out while the other still conducts, so the both-on interval pushes
vtune back from the rail.

When bw moves from A to B, Rz switches at once and `step_q A B` is put on
vtune. A transition that the sequencer does not make (a reset in mid-hop, for
example) is given the sum of the single steps between A and B, with the sign
reversed for an upward move. When legs join (B > A) the state's current rises
from the old current to the new one with a time constant of
`pump_enable B` / ln(100), and a time of 0 makes the step at once. Legs that
leave drop out at once. The model bench reads `pump_enable 6` from the
charge of the periods after the move from 0 to 6 and writes the other states
as 0, since the sequencer joins legs on no other move.

Every leg's source and sink drain nodes rest near the dummy node while the
leg is steered there, and the dummy node follows vtune only slowly through
its reservoir. When up or dn closes its out switches, half of `pump_share S`
shares charge with Cp, so vtune moves by CS / 2 / (Cp + CS / 2) of its
distance from the dummy node, with CB or CA as vtune sits below or above it.
The dummy node follows vtune with the time constant `dummy_tau`. At lock the
two sit together and nothing is shared, so this matters only where vtune
moves far within a few tens of ns, as in the wide state's slewing. The model
bench measures every state and writes 0 for a state that shares nothing
measurable, and leaves out the lines (and `dummy_tau`) when no state
shares.

A band change puts the old band's frequency offset on the oscillator and lets
it decay with the time constant `band_settle`. The PFD adds `pfd_delay` to
both of its inputs and holds both outputs for `pfd_reset` at zero phase
error. An fb edge that finds dn already on (inside the reset delay too) stops
the pump and raises refmiss until the next reference edge clears it, as the
PFD block does.

The divider's fb edges come `div_delay` after the oscillator edge that makes
them. It takes n31 at the reload (fb falling) and puts the swallowed cycle
after the compare edge (fb rising), where it takes band, so a new channel's
first full period holds exactly N cycles in the new band, the first
`div_delay` of it at the old band's frequency. While rst_n is low the divider
stops with fb low and its latches cleared, and after the release its first
compare edge comes 14 oscillator cycles later.

For the phase margin the model takes Kvco of each band as the slope of its
`osc_f` row at its lock point (where the band reaches 3.00 or 3.10 GHz inside
the tune window of 0.3 V to vdd - 0.3 V, otherwise mid window), Icp(S) as
`pump_gain S` where the file gives it and otherwise as the mean of `pump_up`
and `pump_dn` at vdd/2, and `pfd_delay` plus `div_delay` as a pure delay.
`pump_gain` is what the pump delivers when each pulse moves vtune, with the
drain nodes sharing their charge, so the margin sees the gain of the pump as
it is built rather than that of its legs' DC currents. The hops still take
the tables and the sharing lines. A band that reaches neither channel is taken at N = 30, the
higher loop gain of the two.

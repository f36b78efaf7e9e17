# Model bench: what it measures

The model bench (`bash benches/model.sh model`) measures every block once at its
own corner, writes the loop model's parameter file (`params.txt` in its run
folder) and runs `dipra_model figures` on it. Nothing is taken from another
bench. The decks are in `benches/char/` and work on the blocks through their
ports, except where a table below names an inner node. Each run has a folder
of its own, and runs that do not depend on each other go side by side, one
ngspice thread each.

## Runs

| Run | Blocks on transistors | What it gives |
|---|---|---|
| `osc_ac` | oscillator, coil, bias, prescaler, buffer | small-signal resonance of the 16 bands at vdd/2 |
| `osc_edge` | the same | tune curves of bands 0 and 15 from 0 V to vdd, `band_settle` from a band change 0 to 15 at vdd/2 |
| `osc_bandN` | the same | tune curve of band N from 0 V to vdd, for the bands nearest 3.00 and 3.10 GHz; the 3.10 GHz band's run also gives the tune-port capacitance and the prescaler delay |
| `pump_seq` | bias, PFD, cpf | `pump_qnet` of every state, `pump_enable` of the wide state, `pfd_delay`, `pfd_reset` |
| `pump_sharingS` | bias, cpf, kit-cell pulse drivers | `pump_share S` of state S (one run a state), `dummy_tau` |
| `pump_free` | bias, cpf, kit-cell pulse drivers | `pump_gain` of every state, the charge per ps of offset at a free tune node |
| `div_swallow` | swallow counter | counter delay from its clock to fb |
| `rz_ac` | rzarray, lfcaps | `rz` of the seven states and `cz` at vdd/2 |
| `pump_dc` | bias, cpf | `pump_up` and `pump_dn` on a 13-point grid from 0 to vdd, cpf's own capacitance at 100 MHz |
| `pump_stepq` | bias, cpf | `step_q` of the eight bw moves |

The oscillator table is built from the first three runs as described in
`doc/notes/char-oscillator-table.md`. The bands of the two channels are picked
from a first table made of bands 0 and 15 alone, the way the search picks
them (nearest at vdd/2), and then measured. Where the finished table puts a
channel in a band that was not measured, that band is measured as well and
the table made again, so the bands of the hops are always measured ones. At
fast the first pick was band 7 for 3.00 GHz where the finished table put it
in band 6.

`cp` is cpf's own capacitance on vtune, the measured tune port and the 30 fF
of wire that the top level puts on vtune. cpf's part is the imaginary part
of its admittance at 100 MHz in state 0 with the pump idle, less the Rz-Cz
branch computed from the measured Rz and Cz.

## Methods

Pump tables. vtune is held by a source and swept in 13 steps of vdd/12 while
one source steps the state. Up alone and dn alone are held on through 1 kOhm.
The pump reference comes from the bias cell, so the tables follow the
resistor corner. A leg pressed against a rail can read a few nA of the wrong
sign, which is written as 0. A larger negative value fails the bench.

Net charge, enable time and PFD timing. `pump_seq` drives the PFD from the
reference and fb through the same kit buffer into the same 20 fF, with vtune
held by a source and Cz's inner node held at the same level, so that the
filter carries no current. bw starts in the wide state for two periods and
then steps down as the sequencer does at zero phase error, one state every
two periods on fb's falling edge. A state's `pump_qnet` is the charge into
vtune over its second period, from 3 ns before the compare edge to 4.5 ns
after it, which leaves out the bw moves, and `pfd_reset` is the longer of
the up and dn widths at the second compare edge. Then bw moves from 0 to 6
with the reference 1 ns early for three periods. `pump_enable 6` is the time
from the move to the first compare edge whose charge is within 1 % of the
third's (`dipra_model enablefit`), and `pfd_delay` runs from the third early
reference edge to half the pump's peak current. The early edges come last
because each draws a whole pulse from the dummy node, which then takes tens
of ns to come back to vtune while it shares charge at every compare edge. A
form of the run that read the wide state's net charge 25 ns after the early
edges gave -45.6 fC against -33.0 fC before them (typ). The run uses a
reltol of 1e-4, for the reason in `doc/notes/char-pump-qnet.md`. The other
states' enable times are written as 0, since the sequencer joins legs only
on its move from 0 to 6 and the model uses the time only where legs join.

Drain-node sharing. Each state has a run of its own from the operating point
(`pump_sharing.cir`), with vtune and Cz's node held as above. up and dn come
from PWL sources through an inv_2 and an inv_4, the PFD's own output stage,
both on for `pfd_reset` at every compare edge. After one period at rest,
vtune and Cz step 0.3 V down and, 20 ns later, to 0.3 V above vdd/2, and the
charges of the two periods after each step, less the state's own net charge
(the period at rest), give `pump_share S` (`dipra_model sharefit`,
`doc/notes/model-drain-sharing.md`). A state whose four charges all stay
under 2 fC shares nothing and is written as 0. `dummy_tau` comes from the
widest state with any sharing. The runs for states 5 to 0 go one after the
other beside the last runs of the bench.

Free-node gain. `pump_free.cir` drives the pump with the same kit-cell
drivers, but vtune is free, loaded by a capacitor of the measured tune port
and the 30 fF of wire, and Cz sits behind Rz as in the loop. Each state from
6 down to 0 gets three compare edges: one at zero offset, one with up early
by the state's offset and one with dn early by it, and bw moves on fb's
falling edge after the third. The offset is 10 ps in the wide state and
grows by the square root of 2 a state below (80 ps in state 0), so every
state's pulse moves vtune by a similar few tens of mV. A period's charge is
the change of Cz v(cz) + Cp v(vtune) from 3 ns before its compare edge to
4.5 ns after it, with Cp the bench's `cp`, and the state's `pump_gain` is the
difference of the two offset periods over twice the offset (`dipra_model
gainfit`, `doc/notes/model-free-gain.md`).

Switch charge. The filter floats with the tune port as a capacitor of the
measured value, the pump idle and vtune at vdd/2. Each move's charge is the
change of Cz v(cz) + Cp v(vtune) from 1 ns before to 25 ns after it, less the
leakage drift of the 8 ns before it. v(cz) is cpf's inner node `xcpf.cz`.

Band change. Band 0 runs at vdd/2 for 4 ns at the end of its curve, then band
15 for 30 ns. `band_settle` is the phase-equivalent time constant described
in `doc/notes/char-oscillator-table.md`.

Divider delay. The prescaler's part is taken in the 3.10 GHz band's curve run
from the last tank crossing before its latch output crosses (`xpresc.ap`,
`xpresc.an`), through that latch crossing, to the rising edge of its CMOS
output. A CML latch must settle within half a tank period to divide at all,
so its crossing is never more than one tank crossing late. The counter's part
is from its clock edge to the first fb edge after reset, clocked through a
kit inv_4 as the prescaler drives it.

## Results

Schematic figures from `signoff sim signoff/dipra.toml model` at each corner
with the oscillator of this revision, model figures on the measured
parameters:

| Figure | typ | slow | fast |
|---|---|---|---|
| Bands of 3.00 and 3.10 GHz | 8, 12 | 9, 13 | 6, 11 (band 7 measured too) |
| Tune port | 382 fF | 411 fF | 409 fF |
| `cp` | 1.005 pF | 1.004 pF | 1.086 pF |
| `pump_qnet` of state 6 | -33.0 fC | -30.2 fC | -44.5 fC |
| `pump_enable 6` | 5 ns | 5 ns | 5 ns |
| `pump_share 6`, below and above | 2.00, 3.05 pF | 2.57, 3.68 pF | 2.10, 3.04 pF |
| `dummy_tau` | 22.9 ns | 24.9 ns | 13.8 ns |
| `hop_us` | 4.55 | 5.02 | 3.52 |
| `hop_onestep_us` | 1.68 | 3.01 | 3.04 |
| `pm_min_deg` | 59.1 | 58.9 | 53.4 |
| CPU time of the bench | 6.7 min | 5.4 min | 8.0 min |

## CPU time

Each run's CPU time at typ and slow in the same runs (the bench prints it in
its log). The typ and fast runs shared the machine with an agree run and
other simulations, which costs some CPU time as well. At fast the first pick
missed the 3.00 GHz band, so a fifth curve was measured (37 CPU-s).

| Run | typ | slow |
|---|---|---|
| `osc_ac` | 9 | 5 |
| `osc_edge` | 101 | 63 |
| `osc_band8` or `9`, `osc_band12` or `13` | 27, 30 | 30, 31 |
| `pump_seq` | 171 | 114 |
| `pump_dc` | 23 | 19 |
| `div_swallow` | 11 | 14 |
| `pump_stepq` | 8 | 11 |
| `rz_ac` | 2 | 2 |
| `dipra_model figures` | about 24 | about 24 |

The bench no longer runs the held-tune enable deck (about 50 CPU-s) or seven
separate net-charge runs (50 to 90 CPU-s), and `osc_ac` alters its band
sources rather than resetting the netlist, which halved it with the same
resonances. It now measures four tune curves over the whole supply where it
measured one over 0.15 V to vdd - 0.15 V, and its net-charge run uses a
tighter tolerance, which doubles that run's cost, and carries the enable and
sharing periods with the rest periods that keep them apart. So it stays well
over the plan's 3.5 CPU-minutes a corner. The largest pieces are the
net-charge run (27 periods at about 5 CPU-s each) and the four tune curves
at about 0.65 CPU-s a simulated nanosecond. Ways to win time back, not taken
here because each loses accuracy: a dwell of 3 ns on each tune level in
place of 4 ns (about 20 % of the curve runs; it moved band 6's levels by up
to 0.7 MHz and the tune port by 5 % at typ in an ad hoc run), a reltol of
3e-4 in the net-charge run (about 10 %), and one period in each state in
place of two (the first period after a move carries about 10 fC more in
states 3 to 5, `doc/notes/char-pump-qnet.md`).

The net-charge run has since become one run of 17 periods beside seven
short sharing runs and the free-node run. `doc/notes/model-bench-cpu.md`
has the CPU time of each form, and `doc/notes/model-free-gain.md` the
figures of the present one.

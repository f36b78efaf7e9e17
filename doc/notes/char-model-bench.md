# Model bench: what it measures

The model bench (`bash benches/model.sh model`) measures every block once at its
own corner, writes the loop model's parameter file (`params.txt` in its run
folder) and runs `dipra_model figures` on it. Nothing is taken from another
bench. The decks are in `benches/char/` and work on the blocks through their
ports, except where a table below names an inner node.

## Runs

| Run | Blocks on transistors | What it gives |
|---|---|---|
| `osc_ac` | oscillator, coil, bias, prescaler, buffer | small-signal resonance of the 16 bands at vdd/2 |
| `osc_bands` | the same | frequency of bands 0 and 15 at vdd/2, `band_settle`, prescaler delay |
| `osc_tune` | the same | tune-port capacitance by the osc bench's ramp, seven tune levels of the 3.10 GHz band |
| `div_swallow` | swallow counter | counter delay from its clock to fb |
| `rz_ac` | rzarray, lfcaps | `rz` of the seven states and `cz` at vdd/2 |
| `pump_dc` | bias, cpf | `pump_up` and `pump_dn` on a 13-point grid from 0 to vdd, cpf's own capacitance at 100 MHz |
| `pump_pfd` | bias, PFD, cpf | `pump_qnet` of the seven states, `pfd_reset`, `pfd_delay` |
| `pump_enable` | bias, cpf | `pump_enable` of the seven states |
| `pump_stepq` | bias, cpf | `step_q` of the eight bw moves |

The oscillator table is built from the first three runs as described in
`doc/notes/char-oscillator-table.md`.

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

Net charge. The reference and fb are equal 50 ps edges through kit buffers
into the PFD, which drives cpf with vtune held at vdd/2. Each state has its
own run with bw set from the start, and its charge is integrated over the
second period, from 2 ns before the compare edge. A first version stepped bw
down the sequencer's path in one run with two periods a state. It read state
6 only 15 ns after the move from 0, while its legs were still coming up (see
the enable time below), and gave 189 fC against 206 fC settled at typ. The
separate runs cost 90 s at typ against 53 s, mostly in the pump's operating
point. In state 6 the reference's third edge comes 1 ns early. `pfd_delay` is
taken there, from the reference pin's half-supply crossing to half the pump's
peak current. `pfd_reset` is the longer of the up and dn widths at zero phase
error.

Enable time. up is held on and bw makes the sequencer's moves (0 to 6, then
one state down every 500 ns, with state 0 held for 1.5 us), then the same
with dn held on. The time is the
last crossing of 1 % of the window's final current, the worse of up and dn.
The wide state gets a 2.4 us window because the legs' source gates start from
off. A window whose last tenth still moves by 0.3 % fails the bench. The
windows of the downward moves were first 100 ns, then 300 ns, then 500 ns.
At slow the dn current of state 5 had not settled in 100 ns. At fast (300 ns
and 500 ns) and at slow (500 ns) the dn current of state 0 had not come within
1 % of its end value after the move from state 1, so those runs failed. Note
that the model uses an enable time only where legs join, which the sequencer
does only on its move from 0 to 6.

Switch charge. The filter floats with the tune port as a capacitor of the
measured value, the pump idle and vtune at vdd/2. Each move's charge is the
change of Cz v(cz) + Cp v(vtune) from 1 ns before to 25 ns after it, less the
leakage drift of the 8 ns before it. v(cz) is cpf's inner node `xcpf.cz`.

Band change. Band 0 runs at vdd/2 for 15 ns and band 15 for 30 ns after it.
`band_settle` is the phase-equivalent time constant described in
`doc/notes/char-oscillator-table.md`.

Divider delay. The prescaler's part is taken in `osc_bands` from the last
tank crossing before its latch output crosses (`xpresc.ap`, `xpresc.an`),
through that latch crossing, to the rising edge of its CMOS output. A CML latch
must settle within half a tank period to divide at all, so its crossing is
never more than one tank crossing late. The counter's part is from its clock
edge to the first fb edge after reset, clocked through a kit inv_4 as the
prescaler drives it.

## CPU time

The last run at typ (`signoff sim signoff/dipra.toml model --corner typ`,
schematic, other simulations sharing the machine) took these wall-clock
times, and the CPU time of the whole bench in the last line:

| Run | typ (s) |
|---|---|
| `osc_ac` | 17 |
| `osc_bands` | 36 |
| `osc_tune` | 50 |
| `div_swallow` | 17 |
| `rz_ac` | 1 |
| `pump_dc` | 34 |
| `pump_pfd` | 93 |
| `pump_enable` | 79 |
| `pump_stepq` | 12 |
| whole bench, the model's figures included, CPU time | 367 |

That is about 6 CPU-minutes a corner, over the 4 of the plan. Most of it is in
the pump's operating point, which `pump_pfd` solves once for each state, and
in the long enable windows.

The last runs at slow and fast failed in `pump_enable` after 319 and 384 s of
CPU time. In both, the dn current of state 0 after the move from state 1 was
flat at the end of its 1.5 us window (within 0.003 % over its last 150 ns),
yet ngspice's measure of the last 1 % crossing failed with "out of interval".
The same measure found 383 ns at typ. The cause is not known yet, so the bench
gives no parameter file or model figures at slow and fast.

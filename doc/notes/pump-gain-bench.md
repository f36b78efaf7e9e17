# Pump bench: gain at a free tune node

In the loop the pump drives a free tune node, and the wide state must move the
filter's charge by 6.4 fC for every ps that up leads dn. The pump bench's
other runs hold the tune node with a source, which hides the charge that the
switched drain nodes trade with vtune and with a lagging dummy node. The bench
now has three more figures: the wide state's gain at a free tune node, the
dummy node's time constant, and the largest net charge at zero phase error.

| Figure | Row | What it is |
|---|---|---|
| `pump.gain_pct` | `pump_gain`, at least 90 % | charge a period per ps of phase offset, state 6, free tune node, worst of three tune levels, as a share of 6.4 fC/ps |
| `pump.gain_fc_per_ps_level1` to `level3` | | the same in fC/ps at 0.3 V, vdd/2 and vdd - 0.3 V |
| `pump.qfree_fc_level1` to `level3` | | charge a period into the filter at zero offset, same levels |
| `pump.gain_unsettled_fc` | | largest change between the two counted periods of one offset |
| `pump.dummy_tau_ns` | | time for the dummy node to come within 1/e of a 5 mV step of vtune, state 6, no pulses |
| `pump.qnet_max_fc` | `pump_qnet_max`, at most 30 fC | largest magnitude of `qnet0_fc` to `qnet6_fc`, tune node held at vdd/2 |

## Gain at a free tune node

One transient holds three copies of cpf, one for each tune level, so that the
three levels cost one operating point. Each copy has its own 10 uA reference,
its own drivers and its own tune node, which starts at its level by `.ic`
while Cz's node follows it through Rz. The filter is cpf as it is: the Rz
array in state 6, Cz, and the hold switch open. vtune also carries a cap_cmim
that the kit's model makes equal to the oscillator's tune port (405.4, 393.0
and 430.7 fF at typ, slow and fast, osc bench), sized as in the glitch bench,
and the top level's 30 fF wire estimate. up, upb, dn and dnb come from pulse
sources through an inv_2 and an inv_4 each, as the glitch bench drives them.
Every 10 ns from 2 ns both are on for the PFD's reset width (0.39, 0.54 and
0.28 ns at typ, slow and fast), with equal edges at the first five compare
edges and up leading by 20 ps at the next five.

The charge of a period is the integral of the current into Cz's four units
and into the port capacitor, from 1 ns before its compare edge to 1 ns before
the next. The first three periods of each offset are left out, and the next
two are averaged. The gain is the difference of the two offsets' charges over
20 ps. Charge that the switch junctions on vtune and Cz's node take is not
counted. They carry a few hundred fF against the filter's 26 pF, so the gain
reads about 1 % low.

`gain_unsettled_fc` shows how far the tune node is from its periodic state.
On the pump before its rebuild the dummy node lagged by tens of ns, and in a
longer hand run at vmid and typ (one copy, 15 periods at each offset, up
leading by 30 ps, revision e76c295) the charge a period climbed from 58 to
80 fC over the first 15 periods and fell from 160 to 145 fC over the next 15.
On the rebuilt pump the two counted periods still differ by 1.2 to 4.2 fC.

## Dummy node's time constant

The held tune node steps up 5 mV in 50 ps at 5 ns, with the pump in state 6
and no pulses. The dummy node's lag behind vtune is read against its offset
over the 2 ns before the step, as a share of the step, and the time constant
runs from the step to the last moment that the lag is more than 1/e. The lag
must be under 1/e over the last 10 ns of the 305 ns run, or the bench fails.
On the pump before its rebuild the dummy node at slow barely moved for 10 ns
and then crept in, so an 85 ns run was too short there (lag still 0.5 of the
step at its end). The settled test reads the last 10 ns, not the last ns,
because at the run's 1 ns steps a 1 ns window can hold a single point, which
`meas ... avg` refuses. The design asks for about 2 ns.

## Net charge at zero phase error

The net-charge run keeps its circuit (the PFD on one clock, bw climbing one
leg every 20 ns, the tune node held at vdd/2) and now runs at reltol 1e-4.
At the default reltol up and dn rose up to 10 ps apart on identical paths, and
the charges moved about 5 fC with the time step. At 1e-4 they moved by 1 fC
at most from 12.5 to 100 ps steps:

| Run (typ, schematic, pump before its rebuild, hand runs of the net-charge run alone, revision e76c295) | qnet0 | qnet3 | qnet5 | qnet6 | CPU time |
|---|---|---|---|---|---|
| reltol 1e-3, steps up to 25 ps (the old bench) | -1.4 | -14.6 | -12.9 | -22.9 | 72 s |
| reltol 1e-3, 12.5 ps | -1.9 | | | -27.9 | 133 s |
| reltol 1e-4, 12.5 ps | -1.92 | -14.82 | -11.82 | -24.93 | 173 s |
| reltol 1e-4, 25 ps | -1.93 | -14.61 | -11.84 | -25.93 | 72 s |
| reltol 1e-4, 50 ps (kept) | -1.90 | -14.70 | -11.71 | -25.61 | 61 s |
| reltol 1e-4, 100 ps | -1.91 | -14.70 | -11.49 | -25.88 | 78 s |

The two reltol 1e-3 rows are from the note on the pump bench's CPU time. The
CPU times were taken on a shared machine (load 6 to 9) and carry about 20 %
of spread, so 50 ps is kept for being the cheapest of the converged rows, not
for a firm margin over 100 ps.

## Figures

The pump before its rebuild gave the figures below (schematic,
`signoff sim signoff/dipra.toml pump` at each corner on revision 43ca4c9).

| Figure | typ | slow | fast |
|---|---|---|---|
| `gain_pct` | 4.96 | 6.92 | 0.44 |
| `gain_fc_per_ps_level1` (0.3 V) | 1.28 | 1.81 | 0.65 |
| `gain_fc_per_ps_level2` (vdd/2) | 4.06 | 3.32 | 2.33 |
| `gain_fc_per_ps_level3` (vdd - 0.3 V) | 0.32 | 0.44 | 0.03 |
| `qfree_fc_level1` to `level3` | 52.9, 65.6, 107.5 | 71.1, 63.9, 111.9 | 36.1, 74.8, 104.7 |
| `gain_unsettled_fc` | 3.6 | 7.3 | 2.6 |
| `dummy_tau_ns` | 20.5 | 105.7 | 1.14 |
| `qnet_max_fc` (state) | 25.6 (6) | 40.1 (6) | 16.1 (5) |

The gain row is far from met at every corner, and the window ends are worst,
as the design review found. The pump's own note on its charge per ps at a free
tune node reads 0.85, 3.44 and 0.26 fC/ps at typ for the same pump with a hand
deck that takes the difference between -20 and +20 ps, where this bench takes
0 and +20 ps. The net-charge row is met at typ and fast and missed at slow,
where states 5 and 6 read -33.1 and -40.1 fC. At the new tolerance the net
charges moved by up to 6.4 fC from the old bench's figures (state 6 at fast,
-22.5 to -16.1 fC; -22.9 to -25.6 fC at typ). The time step was checked at
typ on this pump and at fast on the rebuilt one (below).

The dummy node's time constant spreads from 1.1 ns at fast to 106 ns at slow.
At fast it follows the step within 3 ns and then drifts by 0.15 mV over the
next 20 ns. At slow it barely moves for 10 ns and then creeps in (hand run of
the step alone, 405 ns). A 5 mV step is small against the class-AB output's
crossover, which is a likely reason for that spread, but it has not been
checked.

On the rebuilt pump (one always-on input stage, bw switching only the class-AB
output segments, twelve reservoir units) the figures are these (schematic,
`signoff sim signoff/dipra.toml pump` at each corner on revision ba61097, the
merge of that pump into this bench).

| Figure | typ | slow | fast |
|---|---|---|---|
| `gain_pct` | 3.84 | 5.84 | 1.31 |
| `gain_fc_per_ps_level1` (0.3 V) | 1.14 | 1.66 | 0.49 |
| `gain_fc_per_ps_level2` (vdd/2) | 2.01 | 2.39 | 1.63 |
| `gain_fc_per_ps_level3` (vdd - 0.3 V) | 0.25 | 0.37 | 0.08 |
| `qfree_fc_level1` to `level3` | 59.2, 84.9, 101.5 | 74.0, 75.3, 101.7 | 38.9, 83.4, 98.2 |
| `gain_unsettled_fc` | 2.7 | 4.2 | 1.2 |
| `dummy_tau_ns` | 3.67 | 6.37 | 2.85 |
| `qnet_max_fc` (state 6) | 36.3 | 44.9 | 35.6 |

The dummy node now comes within 1/e in 3 to 6 ns, near its 2 ns target, but
the gain stays under 6 % of nominal, which agrees with the pump's own note on
its charge per ps at a free tune node: a faster dummy node does not mend the
gain. The largest net charge rose to 36 to 45 fC, so that row is now missed at
every corner. At fast, a hand run of the net-charge run at 25 ps steps read
-35.27 fC in state 6 against the bench's -35.57 fC at 50 ps, and every state
within 0.4 fC.

## CPU time

CPU time is the user time of the whole `signoff sim` call, on a machine
shared with other runs (load 9 to 18 on 8 cores), so it carries about 20 % of
spread.

| Deck | typ | slow | fast |
|---|---|---|---|
| old bench, revision e76c295 | 186 s (load about 5), 191 s | | |
| this bench, revision 43ca4c9 | 315 s | 345 s | 332 s |
| this bench on the rebuilt pump, revision ba61097 | 358 s | 342 s | 372 s |

The 191 s and 315 s at typ ran side by side (the old deck by hand on the same
netlist), so the new runs add about 2.1 CPU-minutes a corner, more than the
1.5 aimed for. Most of it is the free-node run: 76 s for three copies and six
periods an offset in a hand run at typ (load 9), and 24 s for one copy alone, so
one run a level would cost the same. Five periods an offset are kept. Steps of
up to 200 ps instead of 100 ps cut that run by 12 % and moved the gains by up
to 0.03 fC/ps, and were not taken. The step run costs about 10 s, and the
net-charge run at reltol 1e-4 and 50 ps steps costs about what the old one did
at 25 ps.

## Tests

`benches/pump_gain.ctl`, `benches/pump_tau.ctl` and `benches/pump_qnet.ctl`
hold the measures, and `make test` runs them on synthetic traces
(`tests/meas/test_pump_gain_meas.sh`, `test_pump_tau_meas.sh` and
`test_pump_qnet_meas.sh`). The gain traces carry a known charge in every
period, different in the periods left out, with 1 fC placed just before the
next compare edge so that a window one step off moves the answer, and the
worst level sits first, in the middle and last. A pump whose charge falls as
up leads must read a negative gain, and offsets of -20 and +20 ps must give
the charge at zero offset between them. The step traces have lags of 2 and
20 ns and one that rings past 1/e after its first zero, and the net-charge
traces put the largest magnitude early and negative, then late and positive,
with charge in the first period after each move that must not be counted.
A missing vector, a run that ends early, equal offsets, a missing nominal
current, a schedule with no period left to count, a dummy node that moves the
wrong way or too slowly and a step that is not there must each fail. Note
that `meas ... integ` past the end of a run returns the part that exists, or
0, without failing, so each measure checks the run's end itself.

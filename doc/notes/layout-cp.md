# Pump layout (cp)

The pump is drawn by `draw_cp` in layout/cp.py, which layout/cpf.py calls. Every
transistor, the rhigh resistor and every cap_cmim is a kit PCell (SG13_dev), and the
enable gates are the kit's sg13g2_inv_1 and sg13g2_nand2_1 copied from its GDS. The
script draws only straight wires. Devices sit in rows above a supply rail that carries
the row's tie (ptap1 under NMOS, ntap1 in the row's n-well under PMOS). Each device
takes its sources down to a Metal1 bar, its drains up to another, and its gates to a
contact on its left. Every terminal that is not the row's supply goes up on Metal2 to a
Metal3 track in the channel above the row. Nets that leave their row continue on Metal4
verticals in a spine to the right of the core, and the ports are those verticals where
they reach the top edge. Power comes from Metal4 straps every 20 um over the core,
alternately vss and vdd, with via stacks down to every rail. A p+ substrate ring and an
n-well ring run around the whole cell.

## Floorplan

Rows from the bottom:

| Rows | Contents |
|---|---|
| 1 | enable gates: one sg13g2_inv_1, six sg13g2_nand2_1 |
| 2, 3 | enable inverters and pass gates, NMOS then PMOS |
| 4, 5 | each leg's output segment of the replica amplifier (Xop, Xox, then Xoa, Xoy) with the pass and parking devices of its gates, NMOS then PMOS |
| 6, 7 | rhigh (the replica's 20 kOhm and the two 2 kOhm gate resistors), bias lines, matching amplifier, the replica amplifier's fixed input stage and its always-on output, NMOS then PMOS |
| 8, 9 | steering drivers of the seven legs, NMOS then PMOS |
| 10, 11 | sink units, each Xno, Xsnk, Xnd2; replica sink in the middle of row 10 |
| 12, 13 | source units, each Xpo, Xsrc, Xpd; replica source in the middle of row 12 |

The drivers sit just below the unit rows, so the switch gate lines cross no other rows,
and the unit rows are at the top, next to the out pin. The cap bank is to the right of the spine:
a column of the four icp units, two columns of six reservoir units and the nbias cap,
each column joined on TopMetal1 and fed from a Metal3 line along the bottom. Their bottom
plates are Metal5 plates per column, bridged, on vss. The replica coupling cap sits over
the core directly on the out vertical.

## Matching

A unit is one leg unit with the schematic's finger sizes (a 40 um source in four 10 um
fingers with its two 4 um switches, a 10 um sink in two fingers with its two 2 um
switches). The 64 units are split over two rows of 32, and both rows use the same order,
symmetric about the middle pair: leg 6 has 16 units a row, leg 5 has 8, leg 4 has 4,
leg 3 has 2. Leg 2 has one unit in the middle of each row. Legs 0 and 1, one unit each,
take the other middle places, point-symmetric about the array's centre. The replica sits
in the middle of the first row, and the second row leaves a gap of its width, so both
rows share one centre. So every leg's centroid is at the array's centre, except that a
single unit can't be split. Each switch sits beside its own source or sink, so the
current of a unit reaches its two switches within the unit. A dummy unit with gate, source and
drain on the supply ends every source and sink row (LVS drops shorted dummies).

## Output and dummy wiring

out is fed from a 3 um Metal4 vertical halfway along the unit rows, between two straps,
so no out track runs more than half a row. The out tracks are 0.8 um wide with an empty
track either side. dummy carries the disabled legs' currents from the source rows to
the sink rows all the time, so its tracks and spine are 3 um wide. The extraction is of
capacitance only, so the IR drop in these lines does not show in any bench.

## Results

All from one run of the pump cell alone (`signoff run --only drc,lvs,pex` on a
configuration of kind analog with cp as its one cell and blocks/cp.spice as its
schematic, extracted layout):

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors (density and antenna rules not run) |
| LVS | match, 417 devices and 193 nets after merging |
| Area (cp.area_um2) | 357,770 um², 724.23 by 494.00 um |
| Wiring (cp.wiring_fF) | 18,488 fF |

Summed from the capacitors of the extracted netlist that touch each net, coupling
included, out carries 564 fF of wiring, which adds to Cp. The switch gate lines carry
180 to 400 fF each, and their wiring hardly follows the leg's size, because every line
runs from the driver rows along a channel to the spine, up the spine and along a unit
row's channel:

| Leg | Units | pon | pdum | non | ndum |
|---|---|---|---|---|---|
| 0 | 1 | 233 | 213 | 210 | 207 |
| 1 | 1 | 217 | 201 | 198 | 181 |
| 2 | 2 | 270 | 254 | 254 | 234 |
| 3 | 4 | 301 | 289 | 277 | 263 |
| 4 | 8 | 325 | 317 | 295 | 284 |
| 5 | 16 | 358 | 350 | 319 | 311 |
| 6 | 32 | 388 | 400 | 343 | 343 |

(fF, from the cpf extraction of the same drawing.) A unit's switches put about 7 fF
(source side) and 3.5 fF (sink side) of gate on their lines, so the wiring is 30 times
the devices' load on legs 0 and 1 and about twice it on leg 6. The pump's four input
lines carry 245 to 309 fF each (up 298, upb 245, dn 309, dnb 293), against 22 um of
driver gate. The drivers were sized on the devices alone.

LVS refuses ideal elements, so the estimated wire loads are not in blocks/cp.spice, and
signoff/dipra.toml simulates the schematic without them.

## Extracted pump

The figures below come from the drawing of revision 5889aa6, extracted (capacitance only)
through `signoff sim` on a copy of signoff/dipra.toml that gives cpf its layout
(`layout = "build/gds/cpf.gds"`, `parasitics = "c"`), at typ.

Pump bench: the cases that read device currents by their schematic names fail on the
extracted netlist (pending row pump-enable-extracted), so the bench gives no summary; the
measures that its log holds read as below. The schematic column is the same bench on the
same revision (`signoff sim signoff/dipra.toml pump --corner typ`).

| Figure, typ | Schematic | Extracted |
|---|---|---|
| Net charge a period at zero phase error, states 0 to 6 (fC) | -1.9, -3.7, -8.2, -18.5, -24.2, -28.8, -36.6 | 0.0, 0.8, -0.8, -0.7, -0.7, 0.4, 287.1 |
| Dummy-node excursion, wide-state pulses, 0.3 V / vdd/2 / vdd - 0.3 V (mV) | 34.8, 35.3, 41.2 | 14.7, 10.9, 20.9 |
| Supply current, states 0 and 6 (mA) | 7.30, 7.71 | 7.30, 7.63 |

The near-zero charges in states 0 to 5 are not a balance. A hand run of the bench's
zero-phase case on the same extracted netlist (the deck's circuit with its own control
section, 136 ns at reltol 1e-4, about 10 CPU-minutes) shows that the PFD's pulses reach the
pump's inputs at 0.58 V (up) and 0.58 V (dn) instead of 1.2 V, and that leg 0's switch gate
lines never cross a threshold: pon0 stays above 1.145 V and non0 below 0.026 V. The current
into out peaks at 57 to 69 uA in states 0 to 5, under one unit's 100 uA, so none of legs 0 to 5
conducts, and at 1.04 mA in state 6, against 6.4 mA. The
drawn pump has a dead zone: it answers only a phase error long enough for the lines to
swing. A hand run of the PFD alone with a lumped load on each output and a kit inv_8
behind it (typ, schematic) shows where that starts: its 0.38 ns pulse still reaches 1.10 V with 150
fF on each output, 0.96 V with 200 fF and 0.73 V with 300 fF.

Lock bench at typ on the same copy (run lockx): the settling run read perr_start 674.85 ps,
perr_pp 0.98 ps and ferr 3.17 ppm (schematic 675, 1.25 and 4.04), and the ten periods on
transistors, started 0.2 ns from lock in the nominal state, read count_err 0, sign_err 0 and
24.87 mW. So the loop on the extracted cpf counts and corrects with the right sign. The
ten-period measure reads the pump's charge from the filter voltages with Cp taken from the
schematic's rz bench (0.56 pF plus the tune port), while the rz bench reads 1.539 pF for
what the drawn cpf puts on vtune against 0.470 pF on the schematic (doc/notes/layout-cpf.md),
so its charge figures are low by about that difference; only their signs are judged. The settling run took 4285 CPU-seconds against 1000 to 1300 on the schematic
(doc/notes/lock-cpu-time.md), and the whole bench 100 CPU-minutes.

The glitch bench on the extracted cpf (signoff/cpf.toml) gives no figure at any corner: see
doc/notes/glitch-bench.md, Drawn cpf.

## Driver attempts on the drawn lines

None of these is in the project. The first was made on the drawing of the pump before its
rebuild; the others were copies of revision 5889aa6's files with the change named.

0. On the previous drawing the wide state carried +846 fC a period at zero phase error
   (extracted, typ) against -22.9 fC on its schematic. Driver nodes joined on Metal4 jogs,
   an inverter per input line at the spine end of the driver rows and the source side's
   slow off sized on the drawn line gave -9.8 fC in the wide state at typ on the extracted
   pump and kept every state within 42 fC at typ, slow and fast. It was not landed, because
   the schematic, which lacks the drawn lines, then read -342 fC in the wide state, the
   model bench's sharing fit failed at typ and the hop took 6.24 us at slow.
1. Four kit inv_8 input buffers in the pump, each steering line made as the inverse of
   its complement (upi from upb, upbi from up, and so on), so that the PFD drives one
   buffer's input and the buffers drive the lines along the driver rows. With the buffers
   in the enable-gate row at the bottom, the PFD's lines still ran the whole height of the
   pump (214, 211, 235 and 213 fF) and the pulses reached 0.71 and 0.69 V. Next to the
   ports at the top edge, in a row of their own, the lines fell to 133 to 151 fF and the
   pulses reached 0.99 and 1.02 V, but leg 0 still did not switch (pon0 above 1.186 V),
   because its driver, sized on 7 fF of switch gate, moves 233 fF of line too slowly for a
   0.39 ns pulse. Schematic: glitch at fast 2.988 mV, pump net charge at typ -1.6 to -39.1
   fC. DRC was clean and LVS matched in both places.
2. The same buffers and a floor on each leg's driver size (k at least 3, where legs 0 to 2
   had 0.6, leg 3 had 1 and leg 4 had 2). On the schematic the net charge at zero phase
   error came to at most 14.3, 8.5 and 19.6 fC in any state at typ, slow and fast, so
   pump_qnet_max would be met, but the glitch bench read 2.98, 2.65 and 3.04 mV: over 3 mV at
   fast, where the present pump reads 2.98. Floors of 1.5 and 2 read 3.004 and 3.001 mV at
   fast; the floor alone, without the buffers, 3.078 mV. With the enable inverters of legs
   0 to 4 widened to leg 5's size as well, the glitch rose to 4.46 mV at typ and 3.23 at
   fast. The worst move is the hop from state 0 to 6 at vdd - 0.3 V, where the joining legs
   move the amplifier's input tail by 10 to 13 mV; with the widened enables it is the
   one-step back from 6 to 0 at vdd - 0.3 V. The drawn form of that last copy, with the buffers in the
   top row, still did not switch leg 0 at zero phase error: up reached 0.99 V, but pon0
   stayed above 1.179 V (hand run of the zero-phase case, extracted, typ).
3. A proxy for the drawn lines: the schematic with the extracted capacitance of each switch
   gate and input line put on that line as a capacitor to vss (not for LVS). With the
   present drivers it gave 0.0 fC in states 0 to 3, like the extraction; with the buffers
   and a floor of 3, and 120 fF left on the PFD's side, it gave 19.2, 36.9, 80.5, 160.8,
   296.2, 607.6 and 900.2 fC, in every state the charge of 140 to 200 ps of that state's
   current, into vtune.

A driver of this kind sized for its drawn line does not keep the schematic's timing,
because the make-before-break overlap comes from deliberately slow off edges whose time
follows the load. The third driver attempt of doc/notes/cp-driver-timing.md, with the overlap made by
gate delays and strong final drivers, moved 6.2 fC for 400 fF on leg 6 and is the way on,
once its loss of free-node gain is understood; its final drivers would need a floor for
the small legs' 200 to 250 fF lines, and the input lines need the buffers of attempt 1.

## Failures met

The first drawing shorted vdd to bw1 to bw6 in LVS. The Metal2 line from each nand2's
VDD rail ran 0.175 um beside the one from its B pin. The VDD via was moved into the gap
after each cell.

The first DRC run had these errors, each fixed in the script:

| Rule | Cause | Fix |
|---|---|---|
| pSD.b, Act.b | the kit cells' own substrate contacts sat too close to the row's ptap rail | cells raised by 0.58 um, VSS joined to the rail on Metal1 |
| M1.d | gate contact pads of 0.31 by 0.26 um | pads of 0.40 by 0.30 um |
| V1.c1 | the Via1 on a strip's centre hung past the end of the source or drain bar | bars 0.12 um longer |
| V2.c1 | strap via stacks on rails that ended before the strap | every rail runs to the core's right end |
| V3.b1, V4.b1 | via arrays above 3 by 3 need a wider space | 0.36 um in every array |
| V3.c1, V4.c1, M4.c1 | vias of an array too near the metal's end | every array inset 0.1 um from its metal, single vias on 0.2 um lines |
| Slt.c.M5 | one Metal5 plane under the whole bank was over 30 um wide where no cap sat | a plate per column, bridged |
| Offgrid | kit cell pins at 2.5 nm positions | every coordinate snapped to 5 nm |

The guard rings then failed Cnt.b where two tie PCells met at a corner. Their sides now
stop 0.4 um short of the corners, and the Metal1 stays continuous.

## Open

The drivers' sizes against the drawn switch gate and input lines (the dead zone above) and
the out wiring against the Cp budget are not settled, and signoff/dipra.toml does not yet
simulate the extracted cpf. Density and antenna rules are not run. A leg's current is still
not brought out, so the pump deck's enable case can't read the move of the legs already on
from an extracted cpf.

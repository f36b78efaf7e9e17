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
| 4, 5 | NMOS amplifier bias units (Xtn, Xrc, Xrd of each unit) and each leg's Xnp, Xnd |
| 6, 7 | PMOS amplifier bias units (Xtp, Xra, Xrb) and each leg's Xpp, Xpu |
| 8, 9 | rhigh, bias mirrors, matching amplifier, replica amplifier and class AB output, NMOS then PMOS |
| 10, 11 | steering drivers of the seven legs, NMOS then PMOS |
| 12, 13 | sink units, each Xno, Xsnk, Xnd2; replica sink in the middle of row 12 |
| 14, 15 | source units, each Xpo, Xsrc, Xpd; replica source in the middle of row 14 |

The drivers sit just below the unit rows, so the switch gate lines cross no other rows,
and the unit rows are at the top, next to the out pin. The cap bank is to the right of the spine:
a column of the four icp units, two columns of five reservoir units and the nbias cap,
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
configuration of kind analog with cp as its one cell, extracted layout):

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors (density and antenna rules not run) |
| LVS | match, 395 devices and 177 nets after merging |
| Area (cp.area_um2) | 372,594 um², 732.63 by 508.57 um |
| Wiring (cp.wiring_fF) | 19,663 fF |

Summed from the capacitors of the extracted netlist that touch each net, coupling
included, out carries 571 fF of wiring, and the switch gate lines of leg 6 carry 391 fF
(pon6) and 344 fF (non6). The drivers were sized on the devices alone. The out wiring
adds to Cp, which has no cap_cmim left to trim.

LVS refuses ideal elements, so the five wire estimates (Cw_dummy, Cw_icp, Cw_nbias,
Cw_apbias, Cw_anbias, 110 fF in all) were taken out of blocks/cp.spice. The pump bench
at typ (schematic) gave the same figures before and after:

| Figure | Before | After |
|---|---|---|
| pump.match_pct | 0.3548 | 0.3548 |
| pump.dummy_dev_mv | 40.002 | 40.010 |
| pump.enable_ns | 1.0397 | 1.0399 |
| pump.enable_disturb_pct | 0.0767 | 0.0769 |
| pump_pd_start (us) | 3.3252 | 3.3388 |
| pump.qnet0_fc | -1.4578 | -1.4169 |

## Extracted pump, first look

We ran the pump bench's deck by hand at typ with the cp subcircuit replaced by the
extracted netlist of this drawing (capacitance only), everything else as the bench has
it. The enable case reads device currents by their schematic names, which the extracted
netlist doesn't have (the pump-enable-extracted row), so the deck stopped before its
summary. The cases before it gave:

| Figure, typ | Schematic | Extracted |
|---|---|---|
| Dummy-node excursion, wide state, vtune 0.3 V / vdd/2 / vdd - 0.3 V | 35.9, 39.1, 40.0 mV | 14.7, 14.2, 22.3 mV |
| Supply current, state 0 and state 6 | 7.497, 10.417 mA | 7.497, 10.280 mA |
| Net charge at zero phase error, states 0 to 6 (fC) | -1.4, -4.3, -7.9, -14.6, -9.6, -12.9, -22.9 | 0.0, 4.1, 4.6, 3.2, -4.7, 13.7, 846 |

The wide state's 846 fC comes from the switch gate lines. With their capacitors taken
out of the extracted netlist (everything else kept) the same run gave 0.0, 4.6, 5.5,
5.1, 38.9, 126 and 51 fC. The drivers' slow-off and fast-on sizes were set on device
loads, and 220 to 390 fF of line on each switch gate undoes that balance in the wide
state. The drivers need sizing again on the extracted pump, and the model bench's net
charge with them. Note that these net charges also move by a few fC with the time step
(the pump-qnet-step row).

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

The out wiring against the Cp budget and the drivers' sizes against the switch gate
wiring are not settled. Density and antenna rules are not run. A leg's
current is still not brought out, so the pump deck's enable case can't read the move of
the legs already on from an extracted cpf.

## Net charge on the extracted pump

The wide state's 846 fC came from slow switch edges on the drawn gate lines, made worse by
the driver nodes' trips to the spine and by the load that the driver rows' input lines put
on the PFD. A fix (driver nodes joined on Metal4 jogs, an inverter per input line at the
spine end of the driver rows, the source side's slow off sized on the drawn line) gave
-9.8 fC in the wide state at typ on the extracted pump and kept every state within 42 fC at
typ, slow and fast. It was not landed, and the change is not in the project,
because the schematic, which lacks the drawn lines, then reads -342 fC in the wide
state, and with that the model bench's sharing fit failed at typ and the hop took 6.24 us at
slow. The drawn drivers must be done again with the extracted cpf in every bench.

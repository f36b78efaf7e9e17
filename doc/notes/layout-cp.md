# Pump layout (cp)

The pump is drawn by `draw_cp` in layout/cp.py, which layout/cpf.py calls. Every
transistor, the rhigh resistor and every cap_cmim is a kit PCell (SG13_dev), and the
enable gates and input buffers are the kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_inv_8
copied from its GDS. The
script draws only straight wires. Devices sit in rows above a supply rail that carries
the row's tie (ptap1 under NMOS, ntap1 in the row's n-well under PMOS). Each device
takes its sources down to a Metal1 bar, its drains up to another, and its gates to a
contact on its left. Every terminal that is not the row's supply goes up on Metal2 to a
Metal3 track in the channel above the row. The drivers' inner nodes, the switch gate lines,
the leg enables and the steering lines that leave their row continue on a Metal4 vertical
of their own beside their devices, in a slot clear of the power straps and of out; the
other nets that leave their row continue on Metal4 verticals in a spine to the right of the
core. The ports are the verticals where they reach the top edge. Power comes from Metal4 straps every 20 um over the core,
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
| 14 | the four sg13g2_inv_8 steering buffers, each under its input pin |

Rows 1 to 5, 8 and 9 hold one group a leg, in the order 6, 4, 2, 0, 1, 3, 5 from the
left, and each is centred on the unit rows' centre, so a leg's enable, driver and switch
lines run straight up from its group to its units, and the single-unit legs, whose units
sit at the centre, have the shortest lines. The drivers sit just below the unit rows, so
the switch gate lines cross no other rows. The steering buffers sit at the top edge right
of the replica's coupling cap, so the PFD's lines end there; the four buffered lines run
down to the drivers on verticals just right of out, upi beside dni and upbi beside dnbi,
with a wider space between the two pairs, which swing apart. The cap bank is to the right of the spine:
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

From `signoff run signoff/cpf.toml --only drc,lvs,pex` on the drawing of this revision
(extracted layout, capacitance only):

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors (density and antenna rules not run) |
| LVS of cpf | match, 521 devices and 226 nets after merging |
| Pump cell | 667.53 by 494.00 um (from the GDS) |
| Wiring of cpf (cpf.wiring_fF) | 12,258 fF (20,509 fF on the drawing of revision 5889aa6) |

Summed from the capacitors of the extracted netlist that touch each net, coupling
included (fF; the drawing of revision 5889aa6, which took every net that left its row
to the spine, in brackets):

| Leg | Units | pon | pdum | non | ndum |
|---|---|---|---|---|---|
| 0 | 1 | 35 (233) | 36 (213) | 24 (210) | 29 (207) |
| 1 | 1 | 32 (217) | 41 (201) | 32 (198) | 27 (181) |
| 2 | 2 | 63 (270) | 63 (254) | 42 (254) | 42 (234) |
| 3 | 4 | 132 (301) | 118 (289) | 102 (277) | 98 (263) |
| 4 | 8 | 174 (325) | 165 (317) | 141 (295) | 136 (284) |
| 5 | 16 | 231 (358) | 222 (350) | 201 (319) | 180 (311) |
| 6 | 32 | 305 (388) | 294 (400) | 232 (343) | 241 (343) |

A unit's switches put about 7 fF (source side) and 3.5 fF (sink side) of gate on their
lines, so the wiring is now 5 to 7 times the devices' load on legs 0 and 1 (30 times
before) and 1.4 to 2 times it on leg 6. The lines of legs 3 to 6 still run the length of
both unit rows, since their units are spread over them. The drivers' inner nodes carry 12
to 27 fF (114 to 145 fF before) and the leg enables 69 to 89 fF (335 to 457 fF). The PFD's
four lines end at the buffers and carry 51 to 57 fF inside cpf (245 to 309 fF before,
when they ran to the drivers), and the buffered lines 121 to 151 fF, which an inv_8 swings
within a pulse. vtune carries 657 fF of wiring in cpf (643 fF before) and the dummy node
1,330 fF (1,410 fF).

LVS refuses ideal elements, so the estimated wire loads are not in blocks/cp.spice, and
signoff/dipra.toml simulates the schematic without them.

## Extracted pump

The figures below come from the present drawing, extracted (capacitance only). Runs named
xpump2 and psx2 went through `signoff sim` on copies of signoff/dipra.toml and
signoff/cpf.toml (`layout = "build/gds/cpf.gds"`, `parasitics = "c"` for cpf); hand runs
took the pump bench's zero-phase case (reltol 1e-4, vtune held at vdd/2) with a control
section of their own, either with the state fixed for 32 ns or with bw climbing a leg every
20 ns through states 0 to 6 (runs zp*), about 2 and 4 CPU-minutes each.

Hand runs zp8_typ, zp8_slow and zp8_fast read each leg's four switch gate lines over state
6's counted period. Every non rises to 0.995 V or above and every pon falls to 0.37 V or
below at every corner; leg 2's pon, the weakest source line (63 to 67 fF on a k = 0.6
driver), falls to 0.36, 0.37 and 0.34 V at typ, slow and fast, which still leaves its out
switch 0.5 V or more of gate drive. Leg 3's sink line, 102 fF on a k = 1 driver, reached only
0.70, 0.65 and 0.76 V before its fast-on pull-up was doubled (hand runs zp0_typ, zp0_slow and
zp0_fast) and reaches 1.12, 1.06 and 1.19 V now. The net charge a period at zero phase error
reads:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| typ, fC | -22.8 | -24.9 | -30.9 | -78.3 | +3.9 | +167 | +114 |
| slow, fC | -39.0 | -48.0 | -61.0 | -133 | -21.6 | +208 | +164 |
| fast, fC | -12.5 | -11.2 | -14.9 | -52.5 | -7.8 | +91.1 | +31.9 |

Before the change the same runs (zp0_typ, zp0_slow and zp0_fast) read -30.9 to +204.5,
-61.0 to +268.3 and -14.9 to +120.9 fC, with state 3 at -23.0, -47.1 and -10.5 fC, as the
pump bench's run xpump2 did at typ; so leg 3's sink now adds 42 to 86 fC of down charge a
period in state 3, while the largest charge of any state falls by 18 to 25 %. The dummy
switches of the larger legs still do not turn off within the pulse (pdum6 rises to only 0.24
V and ndum6 falls to only 0.90 V at typ), since their drivers' slow-off devices, sized on the
switch gates, move the drawn lines too slowly; so part of each pulse's current goes to the
dummy node, and the two sides' shares differ. The loop then rests where up leads enough to
cancel that charge: on the drivers of revision 0a5bb95 the glitch bench's trim put the
nominal state at +62 to +350 ps of offset on the drawn pump against +31 ps on the schematic
(doc/notes/glitch-bench.md, Drawn cpf).

Phase-step bench (benches/phasestep.sp, run psx2): bias, PFD and the extracted cpf on
transistors, the oscillator and divider behavioural (linear, 68 MHz/V and 405 fF about the
lock point), the logic's outputs held in the nominal state through kit buffers. Started at
the lock point with the reference 300 ps late and 300 ps early, the loop came to rest at
+125.7 and +116.5 ps after 2 us, 9.1 ps apart (row phase_step, at most 10 ps; 41 CPU-minutes
for both runs). With leg 3's sink pull-up doubled the runs rest at +125.7 and +116.6 ps, 9.08 ps apart
(run ps on a copy, the sign-off run of the change agreeing). The schematic cpf with the
pump of revision 0a5bb95 reads -23.4 and -26.9 ps, 3.5 ps apart (run pss2). The rest point lies about 120 ps from the schematic's, where up's lead cancels
the drawn pump's extra down charge; the margin of 0.9 ps is the loop still settling.

## Dead zone of the drawing of revision 5889aa6

Failure: on that drawing every net that left its row ran to the spine at the core's right
edge, so each switch gate line carried 181 to 400 fF, each driver's inner node 114 to 145 fF
(against about 2 fF on the schematic) and each PFD line 245 to 309 fF. At zero phase error
the PFD's pulses reached the pump at 0.58 V, leg 0's gate lines never crossed a threshold,
and legs 0 to 5 did not conduct (hand run of the zero-phase case, extracted, typ; net charge
0.0, 0.8, -0.8, -0.7, -0.7, 0.4 and 287.1 fC in states 0 to 6). In a closed loop in the
nominal state a 300 ps phase error stayed in place for 2 us, either way. The lock bench's ten
periods did not show it, since they judge only the sign of the pump's charge.

Fix (present drawing): the drivers' inner nodes, switch gate lines, leg enables and steering
lines take Metal4 verticals of their own beside their devices, the per-leg rows are centred
under the units with the single-unit legs in the middle, and four kit inv_8 at the top edge
(blocks/cp.spice) take the PFD's lines and drive the steering lines down to the drivers.
The drivers' own sizes are unchanged. The phase-step check of signoff/cpf.toml (row
phase_step) covers it: on the drawing of revision 5889aa6 it reads 598.75 ps (run psold on a copy of revision 8328d50, whose drawing is that of 5889aa6: the late run still at -300.7 ps and the early one at +298.1 ps after 2 us).

## Driver attempts on the drawn lines

None of attempts 0 to 3 is in the project. The first was made on the drawing of the pump
before its rebuild; the others were copies of revision 5889aa6's files with the change named.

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
once its loss of free-node gain is understood.

4. Landed: the local lines and buffers above. Routing alone (no buffers, hand runs of the
   zero-phase case, extracted, typ) brought pon0 to 35 fF but still left up and dn at 0.94
   and 0.77 V at the pump and legs 0 to 2 without charge (0.06, 0.68 and -0.33 fC; +869 fC in
   state 6); with the buffers every line swings from rail to rail. On the schematic the
   buffers move the glitch to 2.80, 2.49 and 2.99 mV, the net charge to 39.1, 45.5 and 37.2
   fC, the free-node gain to 4.33, 6.41 and 1.73 % and the least phase margin to 45.64,
   48.84 and 37.58 deg at typ, slow and fast (runs sg_*, sp_* and sm_*, `signoff sim
   signoff/dipra.toml`); every other row of those benches holds as before.
5. Legs 2 and 3 on drivers sized for their drawn lines, on copies of revision e27ccfa. On
   its drivers leg 3's sink line (102 fF, k = 1) reaches only 0.70, 0.65 and 0.76 V
   at typ, slow and fast, and leg 2's source line (63 to 67 fF, k = 0.6), the weakest on
   that side, falls only to 0.36, 0.37 and 0.34 V (hand runs zp0_typ, zp0_slow and zp0_fast
   of the zero-phase case, extracted, states 0 to 6, 20 ns each, read in state 6). With k = 1.2 on leg 2 and 2 on leg 3, as leg 4's, every pon fell to 0.07 V or
   below and every non rose to 0.985 V or above in state 6 at every corner (hand runs
   zp2_typ, zp2_slow and zp2_fast), DRC was clean with an LVS match, and the phase-step row
   read 7.9 ps (run x1_ps). The pump bench's rows held at every corner, pump_qnet_max now
   within 30 fC at typ and slow (29.96, 29.16 and 31.26 fC), and the model bench's hop took
   3.37, 3.82 and 3.92 us (runs s1_pump_* and s1_model_*, schematic). But on the schematic
   the glitch at fast rose to within 0.003 mV of 3 mV or over it for every pair tried
   (`signoff sim` of the glitch bench at fast on copies, with an earlier form of its stop
   pair whose window began 2 to 12 ps before each stop, doc/notes/glitch-bench.md, Stops
   that the run passed; that form read 2.9916 mV with the drivers of revision e27ccfa):

   | k on leg 2, leg 3 | 0.6, 2 | 1.2, 2 | 1, 2 | 1, 1.6 | 1, 1.5 | 1.2, 1.5 | 0.8, 1.5 | 0.6, 1.5 |
   |---|---|---|---|---|---|---|---|---|
   | glitch at fast, mV | 3.0268 | 3.0141 | 3.0213 | 3.0148 | 3.0084 | 3.0093 | 2.9972 | 2.9997 |

   With the bench's present stop pair the pair 1.2, 2 reads 3.0099 mV (run w5_fast). The
   two pairs under 3 mV sit within 0.003 mV of it, inside the bench's scatter, and the
   drawing with leg 3 at k = 1.5 failed LVS (the layout's non0, ndum0, non1 and ndum1 each
   lacked an NMOS drain; not traced), so none was landed. In every case the worst move is
   the hop from state 0 to 6 at vdd - 0.3 V; why larger drivers on legs 2 and 3 raise it was
   not traced.
6. Landed: leg 3's fast-on pull-up on its sink line (Xn5 of its driver) doubled, the rest
   of every driver as before. Its sink line now reaches 1.06 V or above at every corner (hand
   runs zp8_*, Extracted pump), DRC is clean with an LVS match, and on the schematic the
   glitch reads 2.7995, 2.4523 and 2.9842 mV at typ, slow and fast (glitch bench, `signoff
   sim` on a copy; 2.8009, 2.4854 and 2.9884 mV before). Every other row of the pump and
   model benches holds where it held, but the schematic's net charge at zero phase error rises
   to 50.7, 61.2 and 44.6 fC against 39.1, 45.5 and 37.2 (pump_qnet_max, already unmet),
   probably because on the schematic's light line leg 3's sink now closes earlier than its
   source; that was not traced. The
   hop takes 3.78, 3.46 and 3.26 us and the least phase margin reads 45.86, 48.95 and 37.73
   deg (model bench). The same doubling together with its pre-driver's pull-down (Xn1 and
   Xn2) read 3.0038 mV at fast and was not kept. Runs: w7 p_*, g_*, m_* and g_fast2, w6
   g_fast2, and the extracted proxies zp6_* and zp7_* with the widths changed in the netlist.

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

The local verticals first failed M3.d, where a terminal sat right under its vertical and
left a Metal3 stub under the minimum area (every stub is now at least 0.5 um long), and
M4.b, where cpf lands a via stack on each input pin at its own track and two pins sat one
0.5 um slot apart (the inputs now keep a free slot either side).

## Open

The drivers' slow-off devices are sized on the switch gates alone, so on the drawn lines the
dummy switches do not turn off within a pulse and the drawn pump's net charge at zero phase
error differs from the schematic's (Extracted pump). The out wiring against the Cp budget is
not settled, and signoff/dipra.toml does not yet simulate the extracted cpf. Density and
antenna rules are not run. A leg's current is still not brought out, so the pump deck's
enable case can't read the move of the legs already on from an extracted cpf.

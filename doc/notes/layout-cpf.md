# cpf layout

cpf is drawn by `layout/cpf.py` (`make layout`, which writes build/gds/cpf.gds). The script places the
kit's PCells (nmos, pmos, rhigh, cmim, ptap1) and sg13g2_inv_1 from the kit's GDS, calls `draw_cp` from
`layout/cp.py` for the pump, and draws every wire itself as a straight box. The GDS is not committed.

## Floorplan

The pump sits at the bottom inside a ptap guard ring on vss, 3 um clear of its outline. Metal3 bridges
join the ring to the pump's own bottom vss rail. The rest of the block is stacked above the pump, next
to the pump's output, so that vtune stays short:

| Row, bottom to top | Holds |
|---|---|
| resistors | the seven rhigh branches (w = 1 um, straight) with a dummy at each end, tune ends on one line |
| pmos_cz | the switch PMOS, their dummies and four n+ ties, all in one NWell on cz |
| nmos | the switch NMOS and their dummies, with ptaps between the groups |
| nmos_drive | the six pass NMOS of the switch drives and the hold switch NMOS, with ptaps |
| pmos_vdd | the six pass PMOS and the hold switch PMOS, in one NWell on vdd |
| inverters | twelve drive and buffer inverters and the hold inverter, abutted |

The switch rows sit right above the resistor row, so the tap nodes only cross the channels between
them and a short stretch of the spine. The dummies at the ends of the resistor row have
both heads on vss and drop out of LVS.

Every row has a channel of Metal2 tracks below it (gates, inverter inputs) and one above (drains and
sources, inverter outputs, resistor heads). Transistor terminals reach their tracks on Metal1, the
inverters' pins on Metal3. A net that leaves its channel goes to its own vertical Metal3 line in a spine
right of the rows, and the ports are labelled on those lines (vtune at the upper end of its own line, the
others at the top edge). vtune and cz have a vss track on each side in every channel and a vss line on
each side in the spine, so they see no switch gate next to them.

Cz is four 64.5 um cap_cmim units in a square right of the spine. Their top plates (TopMetal1) are joined
by bridges and form cz. Their bottom plates are one Metal5 sheet on vss, which also lies under cz's lead.
The coil is not part of cpf.

## Results

These figures come from `signoff run signoff/cpf.toml --only drc,lvs,pex` on the present drawing,
with cp as `layout/cp.py` draws it, and from the same checks on the block without the pump:

| Check | Result |
|---|---|
| DRC, the kit's deck | clean |
| LVS | match, 521 devices and 226 nets on both sides |
| pex | passes, cpf.wiring_fF = 12,258 |
| Area of cpf | 675.7 x 706.6 um, cpf.area_um2 = 477,484, set by the pump cell |
| DRC, LVS and pex of the block without the pump | clean, match with 105 devices and 38 nets |
| Area without the pump | 243.1 x 188.1 um, 45,714 um2 |

The check without the pump draws the block with `klayout -zz -rd pump=no -rd output=FILE -rd
top_name=cpf_nocp -r layout/cpf.py` and compares it with a copy of cpf.spice that leaves out Xpump
and the ports that only the pump uses (up, upb, dn, dnb, en_cp, icp).

Extracted capacitance (capacitance only, from `signoff extract`), summed over every capacitor on the net:

| Net | Block without the pump | cpf |
|---|---|---|
| vtune | 69 fF (61 fF of it to vss, under 0.6 fF to any switch gate) | 657 fF |
| cz | 193 fF | 196 fF |

Most of vtune's wiring in cpf lies in the pump cell along its output line (564 fF on out in the
pump alone on the drawing of revision 5889aa6, whose out wiring the present one keeps). With that
drawn cpf in place of the schematic, the rz bench read 1.539 pF for the capacitance that cpf puts
on vtune (cp_cpf_pf, extracted, typ, run rzx) against 0.470 pF on the schematic; it was not run on
the present drawing. That run was `signoff sim` on a copy of signoff/dipra.toml that gives cpf its layout,
with a copy of the rz deck that includes rzarray and lfcaps itself, because the flat extracted cpf
does not define them. The loop's Cp was planned at 1.0 pF including the oscillator's port (about 0.4 pF), so
the drawn pump adds wiring that the loop design does not yet carry (pending rows layout-cp-out-wiring
and cp-total).

## Schematic

The estimated wire loads Cw_vtune and Cw_cz (20 fF each) were taken out of cpf.spice, because the
extraction now carries the wires and LVS refuses ideal elements. rzarray and lfcaps matched the drawing
as they stand. The rz bench (schematic, typ) gave the same figures before and after, except cp_cpf_pf,
which fell by the 20 fF of Cw_vtune (0.48974 to 0.46974 pF): Rz 26.033 to 3.2551 kOhm over the seven
states, tracking error 0.28279 %, Cz 25.003 pF, switch charge -0.97835 fC.

## Failures met

The first five came up in DRC of the block without the pump, the last two in the drc, lvs and pex run
of signoff/cpf.toml.

- NBL.a (minimum nBuLay width) at every n+ tie. The kit's ntap1 brings its own nBuLay, and the row's
  NWell around it left a notch in the generated buried layer. We draw our own n+ tie (Activ, contacts
  and Metal1 inside the row's NWell) instead.
- M1.d and M2.d (minimum metal area). Square via pads of 0.29 um were too small. Metal1 pads are now
  0.31 um square and the upper pads 0.5 by 0.3 um.
- M2.b (notch) between two via pads on one track, which stood 0.05 um out of the 0.3 um track. Metal2
  pads now lie along the track and Metal3 pads along the lines, no wider than the wire.
- V1.a and V2.a (via size) where a via centre fell between grid points and each edge was rounded apart.
  Every centre is now snapped to the 5 nm grid before the box is drawn.
- Gat.b, Cnt.b and CntB.a1 at y = -0.47 um. The gate contacts were drawn without the row's offset and
  piled up at the bottom. They now take the row's y.
- "the ports bw4 and vtune are shorted" (pex of cpf). With the spine placed over the pump's pins, the via
  stack of a pump pin landed on a spine line. The spine is now placed in a gap between the pump's pins,
  and the script stops if a pump pin lies under it.
- M2.b, then V1.b and V2.b, at the Metal3 bridges from the guard ring to the pump's vss rail. Two via
  stacks 0.4 um apart left a 0.2 um Metal2 gap, and then vias 0.21 um apart. They are 0.5 um apart now,
  under one Metal2 box.

# Pump bench: reading the leg enables without device names

The enable case holds up and dn on, steps bw through every single step both
ways and all legs at once, and reads each leg's source and sink current at its
out switch (`@n.xdut.xpump.xlK.xpo.xm...[ids]`). An extracted cpf renames
those devices, so the case fails there. We tried to read the same figures
from the output current alone, through the 0 V source that the bench already
has in the output line (`Vq`).

## What the output shows

With up and dn both on, the output carries the sources less the sinks, which
is the mismatch alone. The output can only show one side when the other is
steered to the dummy node, so the case would need one run with up held (the
sources) and one with dn held (the sinks). In the run with up held, at typ
(schematic, ad hoc run of the enable case), the output gave:

| Edge | Enable time, each leg | Enable time, output |
|---|---|---|
| worst single step | 1.015 ns | 1.015 ns |
| all legs joining | 1.015 ns | 0.918 ns |

The output was judged within 1 % of the switched current. For a single step
that is the leg's own 1 %, and the two readings agree at every edge. With six
legs joining at once the output's 1 % band is that of their sum, which is
wider than the smallest leg's, so it reads earlier.

The legs that stay on cannot be told apart from the switched legs at the
output. From 1 ns after the edge, the output's distance from its final value
reached 42 % of the current of the legs that stayed on, at the edge where six
legs join one. That is the joining legs' own last 1 %, while the staying leg
itself moved 0.13 %. No port or net of cpf carries one leg's current, so
`enable_disturb_pct` has no reading on the extracted block.

Holding dn off also changes the case. With up held alone, the staying
sources moved up to 0.57 % at typ (all legs leaving), against 0.08 % with
both held on, because every sink then runs into the dummy node.

## Where it stands

The bench still reads the device currents, and on an extracted cpf it fails
in this case rather than passing it. The enable time alone could move to the
output with a run a side (about 30 s more a corner). The disturbance needs
either a per-leg current that the layout brings out or a different row, and
the row `pump-enable-extracted` in `signoff/pending` stays open.

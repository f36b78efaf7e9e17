# Model bench: wide-state net charge of +150 fC

## Failure

The model bench read the wide state's net charge at zero phase error as
+150 fC a period at typ, while the pump bench read -22.9 fC for the same pump.
The model took +150 fC, which is a standing error of about 23 ps of pump
current in every wide-state period.

## Cause

The model bench's deck drove the reference and fb through a kit buf_4 each,
with 20 fF on the reference and 40 fF on fb, the top level's wire estimates.
The extra 20 fF put fb's edge at the PFD 15.2 ps behind the reference's, so
dn started 28 ps after up and the pump put +150 fC on vtune. With 20 fF on
both, the edges came within 0.1 ps and the same deck read -19 fC (typ,
schematic, ad hoc runs of the state-6 case in the model bench's run folder).
The 40 fF on fb is already inside the divider delay that the model takes from
the oscillator edge to the fb pin, so the model's zero phase error is with
both edges at the PFD pins together, and the deck now gives both the same
buffer and load.

The same runs showed a second error of the simulator's own. At the default
reltol of 1e-3, up and dn rose 10 ps apart (up first) with the two paths
identical, and the per-period charge jumped by up to 30 fC from one period to
the next. At 1e-4 the edges came within 1 ps and the charge read -34.0 to
-34.5 fC in five of six periods and -31.9 fC in the sixth (typ). A reltol of 3e-4 and a trtol of 1 gave
the same result for about the same CPU time. The net-charge run now uses
1e-4, which doubles its cost.

## Result

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| `pump_qnet`, fC, typ, second period after the move | -1.6 | -4.0 | -8.4 | -21.1 | -25.8 | -30.5 | -33.0 |
| first period after the move | -3.3 | -5.4 | -10.9 | -26.4 | -36.2 | -40.7 | |

These are schematic figures from the model bench's `pump_seq` run at typ
(`signoff sim signoff/dipra.toml model --corner typ`, this revision). The
first period after each bw move carries about 10 fC more in states 3 to 5,
from the pump's own transient after the move, and the model does not take
that part. The pump bench's figures (-1.4 to -22.9 fC) agree in the lower
states. Its wide state reads about 10 fC less, and it runs at the default
reltol with inv_1 drivers, so the two are not the same measurement.

The net charge is measured with vtune at vdd/2 only. The model reads a
`qnet_v` grid if the file gives one (`model/params.md`), but the bench does
not measure at 0.3 V and vdd - 0.3 V yet, because three levels would triple
the most costly run of the bench.

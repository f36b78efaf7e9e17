# Both-on interval at a rail

The loop model used to let no pump current flow while up and dn were both on,
and added the state's `pump_qnet` at the end of the interval instead. That is
right inside the tune window, where the two tables balance to a few
microamps, but wrong near a rail. With vtune pinned at 0 V by a long dn pulse
the sink has dropped out (its table is 0 at 0 V) while the source still gives
its full current. In the wide state that is 6.4 mA for the 0.4 ns of
`pfd_reset`, enough to lift vtune by about 0.2 V off the floor on Cp. The
model ignored this kick, so a hop that clips lost the charge that the
both-on interval gives back every period.

The fix is in `model/loop.cpp` (`Loop::pumpCurrent`). During the both-on
interval the model now lets flow the tables' imbalance (up minus dn) at the
present vtune less the same imbalance at vdd/2, where the model bench
measures `pump_qnet` with vtune held. So `pump_qnet` still carries the whole
net charge of a period at the operating point, and the rail imbalance is
added on top. The unit test `both on at a rail` in `tests/model/test_model.cpp`
starts the loop at zero phase error from 0 V, 1.2 V and 0.6 V with a table
that drops to zero over the last 0.1 V, and expects vtune to move by
+82.6 mV, -82.6 mV and nothing in one both-on interval of 175 ps.

The change makes the forced residual on the typ parameter file slower, not
faster (`build/bin/dipra_model figures tests/cases/logic/typ.params`, model
figures):

| Model | hop_us | Worst spread hop | hop_onestep_us | pm_min_deg |
|---|---|---|---|---|
| before the fix | 10.79 us | 4.99 us | 4.20 us | 57.08 deg |
| after the fix | 11.86 us | 4.99 us | 4.20 us | 57.08 deg |

The traces of that hop (`dipra_model hop tests/cases/logic/typ.params --to 30
--residual down --trace FILE`) show why. With the fix the wide state comes
within 20 ppm of 3.00 GHz by 0.67 us after the write, but the steps down push
the loop back onto the band's flat floor (-642 ppm), where it stays from
1.01 us to 4.25 us, against 0.85 us to 3.22 us before. The ordinary hops never
reach a rail and did not move.

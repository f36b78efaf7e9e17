# Pump current after a power-down release

While pd is high the bias cell holds its reference off, and the pump's
reference line icp sits near vdd. icp carries about 46 pF (four 8.4 pF
cap_cmim units and the gates of seven legs), and after pd falls the bias
cell's 10 uA has to pull it down to the mirror's operating point, about
0.4 V lower. By hand that takes about 2 us, with the settling on top.

The pump bench now measures it in a run of its own, with the bias cell and
cpf alone in the netlist. pd falls at 100 ns through 1 kOhm with a 50 ps edge,
the pump runs state 0 (one unit, 100 uA) with up held on, and its output is
held at vmid. The start time runs from pd's fall to the last moment at which
the output current is more than 1 % from its mean over the last 0.5 us of the
6 us run. That mean must itself move less than 0.2 %, or the bench fails.

| Figure | typ | slow | fast |
|---|---|---|---|
| `pump.pd_start_us` | 3.33 | 4.40 | 2.39 |

These are schematic figures from `signoff sim signoff/dipra.toml pump` at
each corner. At the four crossings (`benches/crossings.toml`) the time was
2.92 to 3.63 us. The run costs about 7 CPU-seconds a corner. An ad hoc run at typ showed the current at 3 uA 1 us after the
release, 84 uA after 2.4 us and 98 uA after 3.2 us, so most of the time is
the slew of icp.

The logic enables the pump within a few fb cycles of rst_n when cal_done is
preset, so rst_n must stay low for the pump's start time after pd falls.
After a band search (about 0.5 ms with the pump off) the time is covered many
times over.

The measure is in `benches/pump_pdstart.ctl`, and
`tests/meas/test_pump_pdstart_meas.sh` runs it on PWL currents that settle
from below and from above with known times, and on a current that is still
rising at the end, one that never starts and a missing vector, which must
fail.

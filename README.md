# Dipra

Dipra is an integer-N charge-pump PLL for IHP SG13G2 at 1.2 V. It makes a
3.00 or 3.10 GHz clock from a 100 MHz reference (N = 30 or 31) for an
RF-sampling converter that hops between the two rates. For a hop the loop is
widened eightfold, to about 8 MHz, and brought back to its nominal 1 MHz in
six binary steps of pump current (64, 32, 16, 8, 4, 2, 1 units of 100 uA).
While the current steps down, a switched array of zero resistors keeps Rz
times the square root of the pump current constant, so the damping holds and
the bandwidth follows that square root.

```
            ref 100 MHz
                 |
              +-----+  up/dn  +--------------- cpf ---------------+ vtune +-----+ tp/tn +--------+
              | pfd |-------->| cp (7 states) -> Rz array, Cz, Cp |------>| vco |------>| outbuf |--> clkp/clkn
              +-----+ refmiss | hold switch to vmid               |       +-----+   |   +--------+
                 ^            +-----------------------------------+          ^      |
                 | fb             bw1..bw6  en_cp  hold            band0..3   |    coil (pi model, Q 10)
            +---------+     +-------+                                         |      |
            | swallow |<----| presc |<----------------------------------------+------+
            +---------+ mc  +-------+
              n31, band_in0..3 latched at fb's falling edge
            bias: pump reference (vdd/2)/R, oscillator tail, CML and buffer currents, vmid
```

Every block is a hand-written ngspice subcircuit on the PDK's devices in
`blocks/`; `blocks/pll.spice` only wires them and carries the estimated wire
loads between them. The coil is a pi model outside every block.

## Results

All figures are from schematic netlists (no block is drawn yet) in the
sign-off run of this revision (`make signoff`, every bench at the three
corners: typ is tt, 1.2 V, 27 C; slow is ss, 1.14 V, 100 C with high-R and
high-C passives; fast is ff, 1.26 V, -40 C with low-R and low-C passives).
The lock figures come from the lock bench's two runs, named in the table.
The settling run has the bias, PFD, pump and filter on transistors, with the
oscillator and divider behavioural and fitted to the transistor oscillator at
that corner. It starts 0.6 ns late in the wide state and steps down to
nominal. The ten-period run has every block on transistors, starts near lock
with 0.09 to 0.34 ns of phase error in the nominal state, and drives the
converter's clock load. The
whole-transistor form of the lock run would take about 7.5 hours a corner
(`doc/notes/lock-cpu-time.md`), so it is a make target (`make lock-full`)
that has not been run to its end.

| Figure (bench.name) | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3 V (`osc.f_low_ghz`) | at most 3.00 GHz | 2.853 | 2.762 | 2.928 | osc bench |
| Highest frequency, band 15 at vdd - 0.3 V (`osc.f_high_ghz`) | at least 3.10 GHz | 3.261 | 3.184 | 3.315 | osc bench |
| Least adjacent-band overlap (`osc.overlap_min_pct`) | at least 20 % | 89.4 | 78.1 | 83.7 | osc bench |
| Tune-port capacitance (`osc.ctune_ff`) | | 506 fF | 475 fF | 568 fF | osc bench |
| Phase error at the start (`lock.perr_start_ps`) | at least 500 ps | 619 | 591 | 587 | lock bench, settling run |
| Phase error, peak to peak, last 32 cycles (`lock.perr_pp_ps`) | at most 10 ps | 0.51 | 0.66 | 0.12 | lock bench, settling run |
| Frequency error, last 32 cycles (`lock.ferr_ppm`) | at most 10 ppm | 1.36 | 0.27 | 0.03 | lock bench, settling run |
| Count error over ten periods (`lock.count_err`) | 0 | 0 | 0 | 0 | lock bench, ten periods on transistors |
| Periods of wrong pump sign, of ten (`lock.sign_err`) | 0 | 0 | 1 | 0 | lock bench, ten periods on transistors, not met at slow |
| Locked power, nominal state, buffer loaded (`lock.power_mw`) | at most 35 mW (typ) | 13.7 | 10.9 | 17.1 | lock bench, ten periods on transistors (judged at typ) |
| Divide ratio, n31 low / high (`divider.ratio30`, `ratio31`) | 30 / 31 | 30.000 / 31.000 | 30.001 / 31.000 | 30.000 / 31.000 | divider bench |
| n31 and band latch skew (`divider.latch_skew_ps`) | at most 320 ps (ours) | 50 | 71 | 34 | divider bench |
| Missing reference stops the pump (`pfdmiss.miss_ok`) | 1 (ours) | 1 | 1 | 1 | pfdmiss bench |
| Pump up/down match (`pump.match_pct`) | at most 2 % (ours) | 0.37 | 0.46 | 0.37 | pump bench |
| Dummy-node excursion, wide state (`pump.dummy_dev_mv`) | at most 50 mV (ours) | 204 | 285 | 188 | pump bench, not met |
| Rz times the square root of Icp, worst error (`rz.track_err_pct`) | at most 5 % (ours) | 3.6 | 11.6 | 4.9 | rz bench, not met at slow |

Rows marked "ours" are design checks that the project adds beside the
specification's. The preset band is the one whose mid-window frequency is
nearest 3.00 GHz at that corner (band 6 at typ, 10 at slow, 3 at fast);
3.10 GHz falls in band 10 at typ.

The loop model, the logic and its flow, the glitch, spur, jitter and agree
benches, the layout and the planted faults are not built yet, so their rows
(hop time, phase margin, tune-node glitch, integrated jitter, reference spur,
model agreement, logic bench and slack) are open. `signoff/pending` lists each
with its reason, and CI prints it. The behavioural loop at the planned
numbers (`make behav`) gave 67 deg of continuous-time margin in every state
and 51.5 deg in the wide state with half a period of sampling delay (model
figures, see `doc/notes/loop-behavioural.md`).

![Tuning curves at typ](doc/plots/tuning_typ.png)

![Lock transient at typ](doc/plots/lock_typ.png)

The plots are made by `doc/plots/plots.sh` from the osc and lock benches of
the sign-off run at typ.

## Blocks

| Block | File | Function | Power at typ |
|---|---|---|---|
| bias | `blocks/bias.spice` | (vdd/2)/R reference on rhigh, 10 uA pump, 100 uA oscillator, 50 uA CML and buffer currents, vmid | 0.18 mW (0.31 mW with its sunk outputs) |
| pfd | `blocks/pfd.spice` | tristate PFD of kit flip-flops, 175 ps reset delay, stop on a missing reference edge (refmiss) | 0.09 mW |
| cpf | `blocks/cpf.spice` with `cp`, `rzarray`, `lfcaps` | current-steering pump of 1, 1, 2, 4, 8, 16, 32 units of 100 uA with a class-AB replica amplifier, Rz array of rhigh with transmission gates and dummies, Cz of 25 pF, hold switch | 0.44 mW nominal |
| vco | `blocks/vco.spice` | NMOS/PMOS cross-coupled LC, sg13_lv_nmos varactors, 4-bit cap_cmim bank | 4.3 mW |
| coil | `blocks/coil.spice` | pi model, 1 nH, Q of 10 at 3.05 GHz | |
| presc | `blocks/presc.spice` | CML divide-by-2/3 with CMOS output | 2.25 mW |
| swallow | `blocks/swallow.spice` | TSPC pulse-swallow counter, P = 15, n31 and band latched at fb's falling edge | 0.31 mW |
| outbuf | `blocks/outbuf.spice` | CML buffer, CML-to-CMOS, drivers into 300 fF a side | 6.4 mW at 3.1 GHz |

The block powers come from each block's own schematic runs at typ (its bench
or the runs named in its notes in `doc/notes/`).

## Commands

| What | Command |
|---|---|
| Build and run the whole sign-off (every bench at every corner) | `make signoff` |
| Unit tests of the measurement code | `make test` |
| One bench at one corner | `signoff sim signoff/dipra.toml BENCH --corner typ` |
| Behavioural loop at the planned numbers | `make behav` |

The sign-off tool `signoff` must be installed; it is not part of this
project. Only a run whose last line reads SIGNOFF PASS is signed off. Until
then, every row or part that is not met or not built stands in
`signoff/pending` with its reason, and a run ends in SIGNOFF OPEN.

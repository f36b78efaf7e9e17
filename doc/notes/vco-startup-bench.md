# Start-up bench

The start-up bench (benches/startup.sp) runs the oscillator from rest in band 0 with vtune at
0.3 V, where the loop gain is lowest. The bias block, coil, prescaler (dividing by 2 into 30 fF)
and output buffer (into 300 fF a side) are the same as in the osc bench. The run is 25 ns
of trapezoidal steps of 6 ps.

## Starting from rest

The run starts from the DC operating point with pd low, so the tank sits at its balanced point
with no kick and no initial condition. A symmetric circuit would then stay there, since
ngspice's devices are silent in a transient. A seeded trrandom current across the tank (4 uA
every 10 ps) stands in for the noise that starts a real oscillator. That is the thermal noise
of about 18 mS, twice the tank's own loss at band 0, to count the core's channel noise too. The
start-up time depends on this level only through its logarithm.

We first tried a pd release at 1 ns. With the noise source in place the tank stayed near
0.1 mV for 40 ns (first core, typ), because the bias block itself is slow to leave power-down.
In an ad hoc transient of the bias block alone at typ, with diode loads on its outputs, ivco
came within 20 mV of its final value 345 ns after pd fell. Our reading of the netlist is that
the reference gate (pgate) slews with the 4 uA amplifier tail into several pF of mirror gates,
but that was not checked further. A bench that waits for the bias would run more than ten
times as long, so it starts with the bias already up.

## Figures

| Figure | Meaning |
|---|---|
| `startup.amp_mv` | half the peak-to-peak differential tank voltage over the last 3 ns |
| `startup.time_ns` | first time the differential voltage reaches 90 % of that amplitude |
| `startup.growth_per_ns` | e-folds per ns of the envelope between 1 mV and 100 mV |
| `startup.freq_ghz` | oscillation frequency over the last 3 ns |
| `startup.presc_ratio` | tank cycles per prescaler output period over the last 3 ns |
| `startup.idd_ma` | oscillator supply current over the last 3 ns |

The bench fails when the tank has not reached 50 mV, when an envelope crossing or an edge is
missing, or when the supply current is not measured.

## Results

Schematic figures from `signoff sim signoff/dipra.toml startup --corner CORNER --at temp=T`
(typ is tt and 1.2 V, slow is ss, 1.14 V and wcs passives, fast is ff, 1.26 V and bcs passives),
for the core with its own tail reference and the two-section varactor.

| Corner, temperature | amp_mv | time_ns | growth_per_ns | freq_ghz | presc_ratio | idd_ma |
|---|---|---|---|---|---|---|
| slow, -40 C | 770 | 4.62 | 2.52 | 2.799 | 2.000 | 4.69 |
| slow, 100 C | 722 | 5.32 | 2.48 | 2.775 | 2.000 | 5.08 |
| typ, -40 C | 797 | 3.82 | 3.21 | 2.832 | 2.000 | 5.40 |
| typ, 100 C | 722 | 4.85 | 2.59 | 2.815 | 2.000 | 5.65 |
| fast, -40 C | 821 | 3.40 | 4.27 | 2.855 | 2.000 | 6.22 |
| fast, 100 C | 714 | 4.07 | 3.27 | 2.854 | 2.000 | 6.37 |

The bench took 109, 84 and 87 CPU-seconds (user plus system, both temperatures) at typ, slow
and fast.

Ad hoc runs of the same deck at crossings outside the bench (schematic, build/work/vco). The
first row is the present core. The others ran one step before it, when the lower varactor
gates were 40 mV higher, which does not touch the core's start-up.

| Crossing | amp_mv | time_ns | growth_per_ns | idd_ma |
|---|---|---|---|---|
| ff, wcs passives, 1.14 V, 100 C | 518 | 6.05 | 1.78 | 3.98 |
| ff, wcs passives, 1.14 V, -40 C | 616 | 4.38 | 2.46 | 4.05 |
| ss, bcs passives, 1.14 V, 100 C | 867 | 3.62 | 3.37 | 6.42 |
| ff, bcs passives, 1.14 V, 100 C | 700 | 4.44 | 2.72 | 6.10 |
| ss, wcs passives, 1.26 V, -40 C | 796 | 3.96 | 3.08 | 5.06 |

The core with its tail on ivco gave these bench figures.

| Corner, temperature | amp_mv | time_ns | growth_per_ns | freq_ghz | presc_ratio | idd_ma | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow, -40 C | 589 | 6.74 | 1.60 | 2.821 | 2.000 | 3.04 | 42.8 |
| slow, 100 C | 669 | 6.38 | 1.81 | 2.798 | 2.000 | 4.04 | 43.7 |
| typ, -40 C | 708 | 4.49 | 2.59 | 2.868 | 2.000 | 4.12 | 55.5 |
| typ, 100 C | 764 | 4.83 | 2.60 | 2.823 | 2.000 | 5.39 | 62.0 |
| fast, -40 C | 832 | 3.39 | 4.27 | 2.870 | 2.000 | 5.76 | 54.6 |
| fast, 100 C | 898 | 3.74 | 4.29 | 2.824 | 2.000 | 7.43 | 52.7 |

The envelope grows as (loop gain - 1) times the tank's own decay rate. At slow and -40 C the
loop gain is 2.30 (see the start-up note), so a loop gain of exactly 2 would grow about 1.23
e-folds per ns there and, by the same scaling, reach 90 % near 8.3 ns. That estimate is where the 8 ns limit on
`startup.time_ns` comes from. The amplitude limit of 400 mV is twice the 0.2 V differential
peak with which the prescaler still divides.

The first core, with DC-coupled pairs, had reached only 14 mV after 25 ns in an ad hoc run of
this deck at ss, 1.14 V and -40 C, so the bench stopped it as not oscillating. Ad hoc runs of
the deck at three crossings gave these figures for the present core.

| Crossing | amp_mv | time_ns | freq_ghz | idd_ma |
|---|---|---|---|---|
| ff, 1.14 V, 100 C, bcs passives | 828 | 4.02 | 2.876 | 6.43 |
| ss, 1.14 V, -40 C, bcs passives | 845 | 4.31 | 2.990 | 4.61 |
| ff, 1.14 V, 100 C, wcs passives | 583 | 6.04 | 2.760 | 4.35 |

The first and last rows were run with the fixed capacitor at 1.28 pF, before the last trim, and
with the 10 mV start of the growth window, so their growth rates are not listed.

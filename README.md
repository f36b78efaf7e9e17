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

RESULTS_TABLE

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

# Oscillator: tail squeezed by the cross-coupled pairs

The first core used pairs of 48 um (NMOS) and 96 um (PMOS) at 0.13 um. At typ the two gate
drives took almost the whole supply, leaving 0.085 V across the tail, so the tail sat deep in
triode, the core drew 1.6 mA before start-up and the envelope grew only e-fold every 4 ns
(about 20 ns to full swing). These are schematic figures from an ad hoc transient of the
oscillator and coil with an ideal 100 uA reference and 60 fF stand-in loads per side.

The pairs were widened to 150 um and 300 um so that each carries its share of the tail current
at about 0.5 V of gate drive, and the tail became 350 um at 0.3 um (35 units of the reference
diode). In the same kind of run the tail then keeps 0.35 V, the core draws 3.4 mA and the
oscillator reaches full swing within 2 ns. The check at ss, 1.14 V and -40 C, where
Vtn + |Vtp| comes closest to the supply, is the one that matters for this margin.

That check later showed only 0.044 V across the tail. The NMOS gates are now AC-coupled and
biased above the tank's common mode, which gives the tail 0.16 V there (see the start-up note).

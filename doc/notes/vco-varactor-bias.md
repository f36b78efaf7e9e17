# Oscillator: varactor gate bias

The varactor gates are AC-coupled to the tank and fed from a bias node. Three versions failed
before the present one. All figures here are schematic, from ad hoc transients at typ of the
oscillator and coil with stand-in loads.

With the gates fed straight from vdd, the C-V slope sat high in the tune window: 13 MHz over
the lower half against 30 MHz over the upper half. An ideal bias sweep put the balance near
1.06 V.

With 55 kOhm rhigh feeds the gate pole fell near 1.1 MHz, on top of the loop crossover. Above
that pole vtune also moves the gates through Cv/(Cc + Cv), so the tune gain would change
inside the loop band. The feeds are now 1.5 kOhm of rppd, which costs about 2 % of the tank
amplitude.

A divider of about 140 kOhm let the tank's common-mode step at start-up pull the bias 50 mV
down, with a recovery of about 40 ns, because the coupling capacitors of both sides hang on
it. The divider is now 600 Ohm Thevenin (rppd, 0.2 mA) at 1.06 V. The remaining common-mode
time constant is about 6 ns. After a 0.3 V tune step the frequency moves a further 1 MHz of
its 22 MHz with that time constant. The loop model should treat this as a doublet near 25 MHz.

The core with AC-coupled NMOS gates (see the start-up note) raised the tune port from 506 fF to
582 fF with the gates at 1.06 V (osc bench at typ, schematic). The divider now gives 0.82 of
vdd, 0.99 V at typ, from the same 600 Ohm Thevenin at 0.3 mA, and the port reads 515 fF.

The varactor is now split in two sections (see `doc/notes/vco-tune-range.md`), and their gates
come from one rppd ladder of about 4 kOhm that stands on a diode-connected NMOS of the
varactor's length (Xdio, 20 um at 0.5 um). A ladder on a fixed fraction of vdd moved the
gates by 0.82 of a supply change while mid window moves by half of it. With the diode at the
bottom each tap is close to (vdd + Vgs)/2, so it moves with half the supply as mid window
does, and with half of the diode's threshold drift. The lower gates sit near 0.76 V and the
upper ones near 0.87 V at typ. The edge gains alone placed the upper tap near 0.97 V. It was
then moved 0.09 V down, which puts more tuning slope into the upper half of the window, because
a band code stored at one temperature end must still reach its channel through that half at the
other end (the bandtemp check at fast). The Thevenin resistance at the lower tap is about 1 kOhm, a
little above the old divider's 600 Ohm, and the ladder draws about 0.19 mA. The upper
section's feeds are 3 kOhm, which puts its gate pole near 40 MHz and takes less of the tank's
conductance than 1.5 kOhm did.

# The logic in the settling run

The settling run takes bw, en_cp, hold, n31 and band from dipra_ctrl itself.
The bench builds the logic with Verilator at run time (`ngspice vlnggen`) into
its own folder under build/, and ngspice runs it as a d_cosim instance. The
logic starts from preset registers given as elaboration parameters: the
3.00 GHz channel, cal_done set and the preset band stored for both channels
(`lock_logic_build` in `benches/lock_stimulus.sh`). Every other register,
the step times t0 to t6 among them, keeps its reset value. With cal_done
set, the release of rst_n skips the band search and opens the hold in the wide
state.

## Wiring

| Signal | From | To |
|---|---|---|
| fb, ref, refmiss, rst_n | the run's nets (buffered fb and ref, the PFD's refmiss, the reset pin) | adc_bridge at vdd/2, 1 ps delay |
| spi_sclk, spi_cs_n, spi_mosi | idle levels | adc_bridge |
| en_cp, hold, bw1..6 | dac_bridge, 50 ps edges | one sg13g2_buf_1 each, 30 fF of wire, then the block |
| n31, band_in0..3 | dac_bridge, 50 ps edges | read at the bridge in the settling run and the probe; buffered as above in the whole-transistor run |

The settling run and the probe have no divider or oscillator bank, so n31 and
band drive nothing there, and their five buffers are left out to save their
devices.

The wrapper `benches/lock_ctrl.sv` packs the pins into one input and one
output vector, because vlnggen orders a module's ports its own way. A test
module showed that d_cosim lists each vector's bits most significant first.
The wrapper also prints the step registers (`lock_ctrl step times ...`) when
en_cp rises, and the bench reads that line from the probe's log
(`doc/notes/lock-step-times.md`).

## Things that bit us

- Verilator applies an asynchronous reset only at an edge. A rst_n held low
  from time zero left bw at zero until the first fb edge came, so every deck
  with the logic starts rst_n high and pulls it low at 0.2 ns.
- vlnggen names its library after the first file ending in `.v`. Our sources
  are `.sv`, so it writes a file called `.so`, which the bench renames.
- The dac_bridge outputs sit at zero until the logic's first event, so hold is
  briefly low at time zero. The pump is off then, so nothing moves.
- A first try with Icarus (ivlng) on a three-bit test module gave no output
  events at all. Verilator worked at once, and we did not look further.

## Where the loop starts

The logic counts fb cycles, so the bench first runs a short probe (the logic,
the reference and the divider stand-in at a fixed frequency, no loop) to find
the fb edge at which the pump is first on with the hold open, and when each
step comes. The probe stops one fb period after the last step (bw1 falls),
or after 1000 fb periods, where the bench fails. The settling run then starts vtune and Cz at the lock point
of the fitted curve, sets the oscillator's starting phase so that this edge
comes 0.7 ns after a reference edge, and ends 0.5 us after the last step plus
the 32 judged periods. The bench checks in the settling run
itself that the hold opens in the fb period before that edge, that each bw bit
falls once and never rises again, and that band and n31 hold the preset.

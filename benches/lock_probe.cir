* Logic probe: the settling run's reference, reset and divider stand-in, with
* the oscillator held at its start frequency and no loop. It tells in which fb
* cycle the logic opens the hold and when it steps, and it ends one fb period
* after the last step (bw1 falls) or at tstop.

Vdd vdd 0 {vdd}
* rst_n falls at 0.2 ns: the Verilated logic takes its asynchronous reset at
* that edge, and would not take it from a level held low since time zero.
Vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rst_n 1k
Vrefmiss refmiss 0 0

* reference and fb as in the settling run
.include ref.spice
Xref_buf ref ref_src vdd 0 sg13g2_buf_4
Iphase 0 phase {fstart}
Cphase phase 0 1
Bdiv fb_src 0 v={vdd/2 + vdd/2*tanh(20*sin(2*pi*v(phase)/ndiv))}
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4
Cw_ref ref 0 20f
Cw_fb fb 0 40f

.ic v(phase)={phase0}
.option method=trap
.tran 10p {tstop} 0 1n
.csparam half_vdd={vdd/2}
.csparam tfb={ndiv/fstart}
.csparam probe_end={tstop}
.control
stop when v(en_cp) > $&half_vdd when v(bw1) < $&half_vdd
run
if time[length(time) - 1] < $&probe_end
  let tend = time[length(time) - 1] + $&tfb
  delete all
  stop when time > $&tend
  resume
end
set wr_singlescale
set wr_vecnames
wrdata probe.dat v(fb) v(hold) v(en_cp) v(n31_l) v(band0_l) v(band1_l) v(band2_l) v(band3_l)
+ v(bw1) v(bw2) v(bw3) v(bw4) v(bw5) v(bw6)
.endc

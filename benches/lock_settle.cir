* Settling run body: bias, PFD and pump-and-filter as transistors,
* oscillator and divider behavioural, fitted to the oscillator at this corner.
* The logic (lock_logic.cir) drives bw, en_cp and hold.

* supplies and reset
Vdd vdd 0 {vdd}
Vpd pd 0 0
* rst_n falls at 0.2 ns: the Verilated logic takes its asynchronous reset at
* that edge, and would not take it from a level held low since time zero.
Vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rst_n 1k

* reference, 50 ps edges through a kit buffer
.include ref.spice
Xref_buf ref ref_src vdd 0 sg13g2_buf_4

* blocks on transistors
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xpfd vdd 0 ref fb up upb dn dnb refmiss pfd
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

* wire estimates as on the top level
Cw_ref ref 0 20f
Cw_fb fb 0 40f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_vtune vtune 0 30f
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f

* oscillator stand-in: tune-port capacitance and f(vtune) of the preset band
Ctune vtune 0 {ctune}
Cphase phase 0 1
.include oscfit.spice

* divider stand-in: fb rises where the phase passes a multiple of N
Bdiv fb_src 0 v={vdd/2 + vdd/2*tanh(20*sin(2*pi*v(phase)/ndiv))}
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4

* Phase error is taken from the reference source and the oscillator phase, whose
* edges interpolate exactly; the buffered edges add the same delay on both sides.
.ic v(vtune)={vstart} v(xcpf.cz)={vstart} v(phase)={phase0}
.option method=trap
* At fast on the rebuilt pump the wide state's pulses take vtune to about 10 mV, and the run
* stopped there with a time step too small. A 1 TOhm shunt on every node carries it through.
.options klu rshunt=1e12
.save v(ref_src) v(fb) v(phase) v(vtune) v(hold) v(en_cp) v(n31_l) v(band0_l) v(band1_l) v(band2_l) v(band3_l)
+ v(bw1) v(bw2) v(bw3) v(bw4) v(bw5) v(bw6)
.tran 5p {tstop} 0 {tmax}
* From tight_from on, which holds the judged periods, the run takes a tighter reltol. At
* the default the pump's up and down edges wander by 1 to 2 ps from period to period,
* numerical noise of the order of the slow corner's whole frequency error there.
* tight_reltol is 1e-4 in the bench. A tail at 3e-4 took about a fifth fewer time points
* but read the slow corner's frequency error 3.9 ppm below a tail at 1e-5 ("CPU time of
* the lock runs", section "Tail at reltol 3e-4").
.csparam tight_from={tight_from}
.csparam tight_reltol={tight_reltol}
.control
stop when time > $&tight_from
run
rusage accept
* A run that ended before the switch (time step too small) must not be resumed,
* which would start it again from zero.
if time[length(time) - 1] > $&tight_from
  option reltol=$&tight_reltol
  delete all
  resume
  rusage accept
else
  echo "Error: the settling run ended before the switch to the tight reltol"
end
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref_src) v(fb) v(phase) v(vtune) v(hold) v(en_cp) v(n31_l) v(band0_l) v(band1_l)
+ v(band2_l) v(band3_l) v(bw1) v(bw2) v(bw3) v(bw4) v(bw5) v(bw6)
.endc

* Settling run body: bias, PFD and pump-and-filter as transistors,
* oscillator and divider behavioural, fitted to the osc bench at this corner.

* supplies and controls
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold_src 0 0
Rhold hold_src hold 1k
Ven en_src 0 {vdd}
Ren en_src en_cp 1k

* reference, 50 ps edges through a kit buffer
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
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

* oscillator stand-in: tune port capacitance and f(vtune) of the preset band
Ctune vtune 0 {ctune}
Cphase phase 0 1
.include oscfit.spice

* divider stand-in: fb rises where the phase passes a multiple of N
Bdiv fb_src 0 v={vdd/2 + vdd/2*tanh(20*sin(2*pi*v(phase)/ndiv))}
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4

* bandwidth steps at fb's falling edges, 8x wide down to nominal
.include steps.spice

* Phase error is taken from the reference source and the oscillator phase, whose
* edges interpolate exactly; the buffered edges add the same delay on both sides.
.ic v(vtune)={vstart} v(xcpf.cz)={vstart} v(phase)={-fstart*(tref0+perr0)}
.option method=trap
.save v(ref_src) v(fb) v(phase) v(vtune)
.tran 5p {tstop} 0 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref_src) v(fb) v(phase) v(vtune)
.endc

* Agree run body: the wide-state step from N = 30 to 31 with bias, PFD, pump and filter
* on transistors and the oscillator and divider behavioural, fitted at this corner.
* step.param sets vstart, fstart, ctune, div_delay, tref0 and tstop; oscfit.spice the band's table.

* supplies and controls, wide state throughout
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold_src 0 0
Rhold hold_src hold 1k
Ven en_src 0 {vdd}
Ren en_src en_cp 1k
Vbw bw_src 0 {vdd}
Rbw1 bw_src bw1 1k
Rbw2 bw_src bw2 1k
Rbw3 bw_src bw3 1k
Rbw4 bw_src bw4 1k
Rbw5 bw_src bw5 1k
Rbw6 bw_src bw6 1k

* reference, 50 ps edges through a kit buffer
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref-50p} {1/fref})
Xref_buf ref ref_src vdd 0 sg13g2_buf_4

* blocks on transistors
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xpfd vdd 0 ref fb up upb dn dnb refmiss pfd
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

* wire estimates as on the top level, except on fb
* The divider's delay already holds fb's 40 fF of wire, so the stand-in's buffer drives the
* reference's load and both edges reach the PFD as the model has them. With 40 fF here fb came
* 15 ps behind, a phase offset that the model does not have.
Cw_ref ref 0 20f
Cw_fb fb 0 20f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_vtune vtune 0 30f
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f
Crefmiss refmiss 0 5f

* oscillator stand-in: tune port as the osc bench measures it, f(vtune) of the band in GHz
Ctune vtune 0 {ctune}
Cphase phase 0 1
.include oscfit.spice

* Phase less the target's, in cycles. It stays small, so it keeps its digits where the
* phase itself, thousands of cycles, would lose them in a measure.
Bresidual residual 0 v=v(phase) - {31*fref}*time

* divider stand-in: fb rises div_delay after the oscillator's phase passes 30 cycles, then
* every 31, so the period from the first compare edge after t = 0 holds 31 cycles.
Bdiv fb_src 0 v={vdd/2 + vdd/2*tanh(20*sin(2*pi*(
+ (v(phase) - div_delay*1e9*v(freq)) < 30 ? (v(phase) - div_delay*1e9*v(freq))/30
+ : 1 + (v(phase) - div_delay*1e9*v(freq) - 30)/31)))}
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4

* The step starts at the compare edge tref0 + 25 ps, locked: the oscillator edge that makes
* that fb edge came div_delay earlier.
.ic v(vtune)={vstart} v(xcpf.cz)={vstart} v(phase)={fstart*(div_delay - tref0 - 25p)}

* At the default reltol the PFD's up and dn edges wander by 1 to 2 ps from period to period,
* 6 to 13 fC in the wide state, which kept the trace 100 to 330 ppm noisy where it should settle.
* KLU pays back part of the tighter tolerance. Keep the 100 ps cap: with 200 ps the fast corner
* stopped with a time step too small, with a 1 TOhm shunt on every node as well.
.option method=trap reltol=1e-4
.options klu
.save v(phase) v(residual) v(vtune) v(fb) v(ref)
.tran 5p {tstop} 0 100p

* per-period trace and the end of the run
.include agree_trace.ctl

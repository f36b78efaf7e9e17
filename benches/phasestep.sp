phasestep: the loop in the nominal state takes out a 300 ps reference step, late and early

* Bias, PFD and the pump and filter on transistors with the top level's wire loads; the
* oscillator and divider are behavioural. The logic's outputs are held in the nominal state
* (en_cp high, hold low, bw1 to bw6 low) through kit buffers. Each run starts at the lock
* point, vtune and Cz at vdd/2, with the reference edge moved by shift (positive: late), and
* runs 2 us. The deck holds the project's PFD and bias and the kit's cells, and cpf as
* signoff/cpf.toml gives it, so it runs on the drawn block.
.include $ROOT/blocks/pfd.spice
.include $ROOT/blocks/bias.spice

.param shift=300p
* first reference edge without the shift, where fb's first edge lies
.param tref0=3n
.param ndiv=30
.param f0=3.0e9
* Oscillator stand-in, linear about the lock point: the tune gain lies between 61.1 and 75.6
* MHz/V at typ over the window (osc bench, schematic, pending row vco-kvco) and the tune port
* is 405 fF (osc bench, typ). A 300 ps step moves vtune by a few mV, over which the curve is
* straight.
.param kvco=68e6
.param ctune=405f
.param vlock={vdd/2}
.param tstop=2u

.option method=trap klu
Vdd vdd 0 {vdd}
Vpd pd 0 0

Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xpfd vdd 0 ref fb up upb dn dnb refmiss pfd
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

* wire estimates as on the top level (blocks/pll.spice)
Cw_ref ref 0 20f
Cw_fb fb 0 40f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_vtune vtune 0 30f
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f

* 100 MHz reference through 50 Ohm and a kit buffer, 50 ps edges
Vref_src ref_src 0 pulse(0 {vdd} {tref0 + shift} 50p 50p 4.95n 10n)
Rref ref_src ref_in 50
Xref_buf ref ref_in vdd 0 sg13g2_buf_4

* oscillator and divider stand-in: phase counts oscillator cycles, and fb rises where it
* passes a multiple of N, through the same kit buffer as the reference
Ctune vtune 0 {ctune}
Cphase phase 0 1
Bphase 0 phase i={f0 + kvco * (v(vtune) - vlock)}
Bdiv fb_src 0 v={vdd/2 + vdd/2 * tanh(20 * sin(2 * pi * v(phase) / ndiv))}
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4

* logic outputs held in the nominal state, through kit buffers
Vhigh logic_high 0 {vdd}
Vlow logic_low 0 0
Xen_cp en_cp logic_high vdd 0 sg13g2_buf_1
Xhold hold logic_low vdd 0 sg13g2_buf_1
Xbw1 bw1 logic_low vdd 0 sg13g2_buf_1
Xbw2 bw2 logic_low vdd 0 sg13g2_buf_1
Xbw3 bw3 logic_low vdd 0 sg13g2_buf_1
Xbw4 bw4 logic_low vdd 0 sg13g2_buf_1
Xbw5 bw5 logic_low vdd 0 sg13g2_buf_1
Xbw6 bw6 logic_low vdd 0 sg13g2_buf_1
Cw_en_cp en_cp 0 30f
Cw_hold hold 0 30f
Cw_bw1 bw1 0 30f
Cw_bw2 bw2 0 30f
Cw_bw3 bw3 0 30f
Cw_bw4 bw4 0 30f
Cw_bw5 bw5 0 30f
Cw_bw6 bw6 0 30f

* at the lock point, fb's edges at tref0 + k * 10 ns
.ic v(vtune)={vlock} v(xcpf.cz)={vlock} v(phase)={-f0 * tref0}
* the detector's flops start reset, as in the pump bench
.nodeset v(xpfd.xup_flop.net5)=0 v(xpfd.xup_flop.net2)={vdd} v(xpfd.xup_flop.net1)={vdd}
.nodeset v(xpfd.xdn_flop.net5)=0 v(xpfd.xdn_flop.net2)={vdd} v(xpfd.xdn_flop.net1)={vdd}
.nodeset v(xpfd.xmiss_flop.net5)=0 v(xpfd.xmiss_flop.net2)={vdd} v(xpfd.xmiss_flop.net1)={vdd}

.csparam f0={f0}
.csparam ndiv={ndiv}
.csparam tref0={tref0}
.csparam tstop={tstop}

.control
* Both runs first; the measure reads each run's plot.
alterparam shift = 300p
reset
save v(phase) v(vtune)
tran 5p $&tstop 0 100p
set plot_late = $curplot
alterparam shift = -300p
reset
save v(phase) v(vtune)
tran 5p $&tstop 0 100p
set plot_early = $curplot
.endc

.include $ROOT/benches/phasestep_meas.ctl
.end

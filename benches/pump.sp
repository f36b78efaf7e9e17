pump bench: cp in its cpf block, DC currents, wide-state pulses, leg enables, net charge, gain at a free tune node and the start after power-down

.param vsel=1 bwv=0 udc=0 ddc=0 steps=0 edges=0 phase=0 climb=0 pdrun=0 freerun=0 taurun=0
.param e=50p
.param vo={vsel == 0 ? 0.3 : (vsel == 1 ? vdd/2 : vdd-0.3)}

* corner, told apart by the supply
.param corner={vdd < 1.17 ? 1 : (vdd > 1.23 ? 2 : 0)}

* supply
Vdd vdd 0 {vdd}

* Every operating point here ends in gmin stepping, so the plain Newton attempt before it is skipped.
.option method=trap noopiter

* The power-down run and the free-node run have circuits of their own, and all of this stays out
* of them.
.if (pdrun == 0)
.if (freerun == 0)

* reference and enable
Ibias icp 0 10u
Ven en_cp 0 {vdd}

* bw, 50 ps edges through 1 kOhm
* With steps = 1 the legs join one at a time every 30 ns from 10 ns, leave one at a time from
* 190 ns, then all join at 370 ns and all leave at 400 ns.
Vb1 b1p b1c pwl(0 0 10n 0 {10n+e} {steps*vdd} 340n {steps*vdd} {340n+e} 0 370n 0 {370n+e} {steps*vdd} 400n {steps*vdd} {400n+e} 0)
Vb2 b2p b2c pwl(0 0 40n 0 {40n+e} {steps*vdd} 310n {steps*vdd} {310n+e} 0 370n 0 {370n+e} {steps*vdd} 400n {steps*vdd} {400n+e} 0)
Vb3 b3p b3c pwl(0 0 70n 0 {70n+e} {steps*vdd} 280n {steps*vdd} {280n+e} 0 370n 0 {370n+e} {steps*vdd} 400n {steps*vdd} {400n+e} 0)
Vb4 b4p b4c pwl(0 0 100n 0 {100n+e} {steps*vdd} 250n {steps*vdd} {250n+e} 0 370n 0 {370n+e} {steps*vdd} 400n {steps*vdd} {400n+e} 0)
Vb5 b5p b5c pwl(0 0 130n 0 {130n+e} {steps*vdd} 220n {steps*vdd} {220n+e} 0 370n 0 {370n+e} {steps*vdd} 400n {steps*vdd} {400n+e} 0)
Vb6 b6p b6c pwl(0 0 160n 0 {160n+e} {steps*vdd} 190n {steps*vdd} {190n+e} 0 370n 0 {370n+e} {steps*vdd} 400n {steps*vdd} {400n+e} 0)
.param bws={min(bwv, 6)}
Vb1c b1c 0 pwl(0 0 16n 0 {16n+e} {climb*vdd})
Vb2c b2c 0 pwl(0 0 36n 0 {36n+e} {climb*vdd})
Vb3c b3c 0 pwl(0 0 56n 0 {56n+e} {climb*vdd})
Vb4c b4c 0 pwl(0 0 76n 0 {76n+e} {climb*vdd})
Vb5c b5c 0 pwl(0 0 96n 0 {96n+e} {climb*vdd})
Vb6c b6c 0 pwl(0 0 116n 0 {116n+e} {climb*vdd})
Vb1d b1s b1p {(bws >= 1)*vdd}
Vb2d b2s b2p {(bws >= 2)*vdd}
Vb3d b3s b3p {(bws >= 3)*vdd}
Vb4d b4s b4p {(bws >= 4)*vdd}
Vb5d b5s b5p {(bws >= 5)*vdd}
Vb6d b6s b6p {(bws >= 6)*vdd}
Rb1 b1s bw1 1k
Rb2 b2s bw2 1k
Rb3 b3s bw3 1k
Rb4 b4s bw4 1k
Rb5 b5s bw5 1k
Rb6 b6s bw6 1k

* steering inputs, 50 ps edges through 1 kOhm
* Each line is a pulse source in series with a DC source, so the DC runs hold up or dn on without touching the pulse trains.
* With edges = 1, up alone at 1 ns and 11 ns, dn alone at 6 ns and 16 ns, 0.5 ns each.
Vupp upp 0 pwl(0 0 1n 0 1.05n {edges*vdd} 1.5n {edges*vdd} 1.55n 0 11n 0 11.05n {edges*vdd} 11.5n {edges*vdd} 11.55n 0)
Vupbp upbp 0 pwl(0 0 1n 0 1.05n {-edges*vdd} 1.5n {-edges*vdd} 1.55n 0 11n 0 11.05n {-edges*vdd} 11.5n {-edges*vdd} 11.55n 0)
Vdnp dnp 0 pwl(0 0 6n 0 6.05n {edges*vdd} 6.5n {edges*vdd} 6.55n 0 16n 0 16.05n {edges*vdd} 16.5n {edges*vdd} 16.55n 0)
Vdnbp dnbp 0 pwl(0 0 6n 0 6.05n {-edges*vdd} 6.5n {-edges*vdd} 6.55n 0 16n 0 16.05n {-edges*vdd} 16.5n {-edges*vdd} 16.55n 0)
Vupd ups upp {udc*vdd}
Vupbd upbs upbp {(1-udc)*vdd}
Vdnd dns dnp {ddc*vdd}
Vdnbd dnbs dnbp {(1-ddc)*vdd}
Rup ups ups_r 1k
Rupb upbs upbs_r 1k
Rdn dns dns_r 1k
Rdnb dnbs dnbs_r 1k

* phase detector at zero phase error
* With phase = 1 ref and fb are the same 100 MHz clock, each a 50 ps pulse through a kit
* inverter, and the detector drives up and dn. Otherwise both stay low and the sources above
* drive up and dn.
Vref_source ref_source 0 pulse({vdd} {(1-phase)*vdd} 1n 50p 50p 5n 10n)
Vfb_source fb_source 0 pulse({vdd} {(1-phase)*vdd} 1n 50p 50p 5n 10n)
Xref_drive ref ref_source vdd 0 sg13g2_inv_1
Xfb_drive fb fb_source vdd 0 sg13g2_inv_1
Xpfd vdd 0 ref fb pfd_up pfd_upb pfd_dn pfd_dnb refmiss pfd
* Equal loads, so that both edges reach the detector together. 40 fF on fb alone put dn
* about 70 ps late and read as 520 fC in the wide state.
Cw_ref ref 0 20f $ wire estimate
Cw_fb fb 0 20f $ wire estimate

* The detector's outputs and the sources reach the pump through switches of the bench, not of
* the design: at most one of each pair conducts.
Rsel_up ups_r up {phase == 1 ? 1e9 : 1}
Rsel_upb upbs_r upb {phase == 1 ? 1e9 : 1}
Rsel_dn dns_r dn {phase == 1 ? 1e9 : 1}
Rsel_dnb dnbs_r dnb {phase == 1 ? 1e9 : 1}
Rpfd_up pfd_up up {phase == 1 ? 1 : 1e9}
Rpfd_upb pfd_upb upb {phase == 1 ? 1 : 1e9}
Rpfd_dn pfd_dn dn {phase == 1 ? 1 : 1e9}
Rpfd_dnb pfd_dnb dnb {phase == 1 ? 1 : 1e9}
Cw_up up 0 10f $ wire estimate
Cw_upb upb 0 10f $ wire estimate
Cw_dn dn 0 10f $ wire estimate
Cw_dnb dnb 0 10f $ wire estimate

* tune node held at vo, or swept up from 0.3 V
Vset set_low 0 {vo}
Vsweep set set_low 0
Rset set hold 1
Chold hold 0 1n
.if (taurun == 1)
Vq hold out pwl(0 0 5n 0 {5n+e} -5m)
.else
Vq hold out 0
.endif

* the pump inside its cpf block, filter hold switch open
Vhold_off hold_switch 0 0
Vmid vmid 0 {vdd/2}
Xdut vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold_switch vmid icp out cpf

* The detector's flops start reset. Without this every operating point took twice as long.
.nodeset v(xpfd.xup_flop.net5)=0 v(xpfd.xup_flop.net2)={vdd} v(xpfd.xup_flop.net1)={vdd}
.nodeset v(xpfd.xdn_flop.net5)=0 v(xpfd.xdn_flop.net2)={vdd} v(xpfd.xdn_flop.net1)={vdd}
.nodeset v(xpfd.xmiss_flop.net5)=0 v(xpfd.xmiss_flop.net2)={vdd} v(xpfd.xmiss_flop.net1)={vdd}

.else

* free tune node, wide state, one cpf at each tune level
* up and dn both conduct for the PFD's reset pulse every 10 ns from 2 ns, from kit cells as the
* glitch bench drives them. Up leads dn by offset_a for the first periods_a compare edges, then
* by offset_b.
.param offset_a=0 offset_b=20p periods_a=5 periods_b=5
* PFD reset pulse, 0.39, 0.54 and 0.28 ns at typ, slow and fast (model bench, pump_seq run,
* schematic)
.param reset={corner == 1 ? 0.54n : (corner == 2 ? 0.28n : 0.39n)}
Vup_a up_a 0 pulse(0 {vdd} {2n-max(offset_a,0)-e/2} {e} {e} {reset+max(offset_a,0)-e} 10n {periods_a})
Vup_b up_in up_a pulse(0 {vdd} {2n+periods_a*10n-max(offset_b,0)-e/2} {e} {e} {reset+max(offset_b,0)-e} 10n)
Vupb_a upb_a 0 pulse({vdd} 0 {2n-max(offset_a,0)-e/2} {e} {e} {reset+max(offset_a,0)-e} 10n {periods_a})
Vupb_b upb_in upb_a pulse(0 {-vdd} {2n+periods_a*10n-max(offset_b,0)-e/2} {e} {e} {reset+max(offset_b,0)-e} 10n)
Vdn_a dn_a 0 pulse(0 {vdd} {2n-max(-offset_a,0)-e/2} {e} {e} {reset+max(-offset_a,0)-e} 10n {periods_a})
Vdn_b dn_in dn_a pulse(0 {vdd} {2n+periods_a*10n-max(-offset_b,0)-e/2} {e} {e} {reset+max(-offset_b,0)-e} 10n)
Vdnb_a dnb_a 0 pulse({vdd} 0 {2n-max(-offset_a,0)-e/2} {e} {e} {reset+max(-offset_a,0)-e} 10n {periods_a})
Vdnb_b dnb_in dnb_a pulse(0 {-vdd} {2n+periods_a*10n-max(-offset_b,0)-e/2} {e} {e} {reset+max(-offset_b,0)-e} 10n)
Ven en_cp 0 {vdd}
Vhold_off hold_switch 0 0
Vmid vmid 0 {vdd/2}
Xfree1 vdd up_in upb_in dn_in dnb_in en_cp hold_switch vmid tune1 free_node
Xfree2 vdd up_in upb_in dn_in dnb_in en_cp hold_switch vmid tune2 free_node
Xfree3 vdd up_in upb_in dn_in dnb_in en_cp hold_switch vmid tune3 free_node

* Each tune node starts at its level, and Cz's node follows it through Rz in the operating point.
.ic v(tune1)=0.3 v(tune2)={vdd/2} v(tune3)={vdd-0.3}

.endif

.else

* power-down release
* pd falls at 100 ns through 1 kOhm and the bias cell starts the pump's reference. The pump runs
* state 0 with up held on and its output held at vmid. The bias cell's other outputs see
* resistors that drop about 0.3 to 0.5 V, standing in for their loads.
Vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
Rpd pd_source pd 1k
Xbias vdd 0 pd pd_icp pd_ivco pd_icml pd_ibuf pd_vmid bias
Rload_ivco vdd pd_ivco 3k
Rload_icml pd_icml 0 10k
Rload_ibuf pd_ibuf 0 10k
Vpd_high pd_high_source 0 {vdd}
Vpd_low pd_low_source 0 0
Rpd_up pd_high_source pd_up 1k
Rpd_upb pd_low_source pd_upb 1k
Rpd_dn pd_low_source pd_dn 1k
Rpd_dnb pd_high_source pd_dnb 1k
Rpd_en pd_high_source pd_en 1k
Rpd_bw pd_low_source pd_bw 1k
Vpd_set pd_hold 0 {vdd/2}
Vpd_q pd_hold pd_out 0
Vpd_hold_off pd_hold_switch 0 0
Xpd_dut vdd 0 pd_up pd_upb pd_dn pd_dnb pd_bw pd_bw pd_bw pd_bw pd_bw pd_bw pd_en pd_hold_switch
+ pd_vmid pd_icp pd_out cpf

.endif

* one cpf with a free tune node, loaded as in the loop
* The oscillator's tune port is a cap_cmim that the kit's model makes 405.4, 393.0 and 430.7 fF
* at typ, slow and fast (osc bench of the sign-off run of revision 5df0220, schematic), sized as
* in the glitch bench. Vfilter carries the current into it and the wire estimate.
.param port_side={corner == 1 ? 15.38u : (corner == 2 ? 17.80u : 16.39u)}
.subckt free_node vdd up_in upb_in dn_in dnb_in en hold vmid tune
Ibias icp 0 10u
Xup_first up_n up_in vdd 0 sg13g2_inv_2
Xup_out up up_n vdd 0 sg13g2_inv_4
Cw_up up 0 10f $ wire estimate
Xupb_first upb_n upb_in vdd 0 sg13g2_inv_2
Xupb_out upb upb_n vdd 0 sg13g2_inv_4
Cw_upb upb 0 10f $ wire estimate
Xdn_first dn_n dn_in vdd 0 sg13g2_inv_2
Xdn_out dn dn_n vdd 0 sg13g2_inv_4
Cw_dn dn 0 10f $ wire estimate
Xdnb_first dnb_n dnb_in vdd 0 sg13g2_inv_2
Xdnb_out dnb dnb_n vdd 0 sg13g2_inv_4
Cw_dnb dnb 0 10f $ wire estimate
Xdut vdd 0 up upb dn dnb en en en en en en en hold vmid icp tune cpf
Vfilter tune port 0
Xport port 0 cap_cmim w={port_side} l={port_side}
Cw_port port 0 30f $ wire estimate
.ends free_node

.csparam vdd_value={vdd}

.control
set failed = 0
set worst_match = 0
let window = vdd_value - 0.6
let half_window = window / 2

* DC currents, states 0 and 6, swept over the tune window
* A sweep needs one operating point where three would each cost one.
foreach state 0 6
  alterparam bwv = $state
  alterparam vsel = 0
  alterparam udc = 1
  alterparam ddc = 0
  reset
  dc Vsweep 0 $&window $&half_window
  let iup = -i(vq)
  if length(iup) ne 3
    set failed = 1
    let iup = vector(3) + 1
  end
  let up_point = iup[0]
  set up0 = $&up_point
  let up_point = iup[1]
  set up1 = $&up_point
  let up_point = iup[2]
  set up2 = $&up_point
  alterparam udc = 0
  alterparam ddc = 1
  reset
  dc Vsweep 0 $&window $&half_window
  let idn = i(vq)
  let point = vector(3)
  let iup = $up0 * (point eq 0) + $up1 * (point eq 1) + $up2 * (point eq 2)
  if length(idn) ne 3
    set failed = 1
  else
    if vecmin(iup) < 1e-6 or vecmin(idn) < 1e-6
      set failed = 1
    end
    let match = 200 * abs(iup - idn) / (iup + idn)
    let previous = $worst_match
    if vecmax(match) > previous
      let match_max = vecmax(match)
      set worst_match = $&match_max
    end
    let iup_mid = iup[1]
    let idn_mid = idn[1]
    if $state = 0
      set iup_s0 = $&iup_mid
      set idn_s0 = $&idn_mid
    else
      set iup_s6 = $&iup_mid
      set idn_s6 = $&idn_mid
    end
  end
end

* wide-state pulses at the three tune voltages
set worst_dev = 0
alterparam bwv = 6
alterparam udc = 0
alterparam ddc = 0
alterparam edges = 1
foreach sel 0 1 2
  alterparam vsel = $sel
  reset
  * Steps of up to 40 ps read the worst excursion 0.04 mV below 20 ps steps at typ, in two
  * thirds of the time.
  tran 20p 20n 0 40p
  let dev = abs(v(xdut.xpump.dummy) - v(out))
  let devmax = -1
  meas tran devmax max dev from=0.5n to=20n
  if devmax < 0
    set failed = 1
  end
  let previous = $worst_dev
  if devmax > previous
    set worst_dev = $&devmax
  end
end
alterparam edges = 0

* leg enables
* up and dn are both held on, so each leg's source and sink currents can be read at their out
* switches. The device names are the schematic's, and an extracted netlist that renames them
* fails this section rather than passing it.
alterparam bwv = 0
alterparam vsel = 1
alterparam udc = 1
alterparam ddc = 1
alterparam steps = 1
reset
save i(vq) i(vdd)
+ @n.xdut.xpump.xl0.xpo.xm.nsg13_lv_pmos[ids] @n.xdut.xpump.xl1.xpo.xm.nsg13_lv_pmos[ids]
+ @n.xdut.xpump.xl2.xpo.xm.nsg13_lv_pmos[ids] @n.xdut.xpump.xl3.xpo.xm.nsg13_lv_pmos[ids]
+ @n.xdut.xpump.xl4.xpo.xm.nsg13_lv_pmos[ids] @n.xdut.xpump.xl5.xpo.xm.nsg13_lv_pmos[ids]
+ @n.xdut.xpump.xl6.xpo.xm.nsg13_lv_pmos[ids]
+ @n.xdut.xpump.xl0.xno.xm.nsg13_lv_nmos[ids] @n.xdut.xpump.xl1.xno.xm.nsg13_lv_nmos[ids]
+ @n.xdut.xpump.xl2.xno.xm.nsg13_lv_nmos[ids] @n.xdut.xpump.xl3.xno.xm.nsg13_lv_nmos[ids]
+ @n.xdut.xpump.xl4.xno.xm.nsg13_lv_nmos[ids] @n.xdut.xpump.xl5.xno.xm.nsg13_lv_nmos[ids]
+ @n.xdut.xpump.xl6.xno.xm.nsg13_lv_nmos[ids]
* Steps up to 1 ns between the edges gave the same enable time and disturbance as 0.2 ns at typ
* and cost a third less.
tran 50p 430n 0 1n
let supply = -i(vdd)
let iq_s0_val = -1
let iq_s6_val = -1
meas tran iq_s0_val avg supply from=5n to=10n
meas tran iq_s6_val avg supply from=185n to=190n
if iq_s0_val < 0 or iq_s6_val < 0
  set failed = 1
end
let iq_s0 = iq_s0_val * 1e6
let iq_s6 = iq_s6_val * 1e6
set iq_s0 = $&iq_s0
set iq_s6 = $&iq_s6
let src0 = abs(@n.xdut.xpump.xl0.xpo.xm.nsg13_lv_pmos[ids])
let src1 = abs(@n.xdut.xpump.xl1.xpo.xm.nsg13_lv_pmos[ids])
let src2 = abs(@n.xdut.xpump.xl2.xpo.xm.nsg13_lv_pmos[ids])
let src3 = abs(@n.xdut.xpump.xl3.xpo.xm.nsg13_lv_pmos[ids])
let src4 = abs(@n.xdut.xpump.xl4.xpo.xm.nsg13_lv_pmos[ids])
let src5 = abs(@n.xdut.xpump.xl5.xpo.xm.nsg13_lv_pmos[ids])
let src6 = abs(@n.xdut.xpump.xl6.xpo.xm.nsg13_lv_pmos[ids])
let snk0 = abs(@n.xdut.xpump.xl0.xno.xm.nsg13_lv_nmos[ids])
let snk1 = abs(@n.xdut.xpump.xl1.xno.xm.nsg13_lv_nmos[ids])
let snk2 = abs(@n.xdut.xpump.xl2.xno.xm.nsg13_lv_nmos[ids])
let snk3 = abs(@n.xdut.xpump.xl3.xno.xm.nsg13_lv_nmos[ids])
let snk4 = abs(@n.xdut.xpump.xl4.xno.xm.nsg13_lv_nmos[ids])
let snk5 = abs(@n.xdut.xpump.xl5.xno.xm.nsg13_lv_nmos[ids])
let snk6 = abs(@n.xdut.xpump.xl6.xno.xm.nsg13_lv_nmos[ids])

.endc

* enable time, disturbance and glitch of every edge
.include $ROOT/benches/pump_enable.ctl

.control
alterparam steps = 0
alterparam udc = 0
alterparam ddc = 0

* net charge per reference period at zero phase error, seven states, tune node at vmid
* ref and fb rise every 10 ns from 1 ns. bw steps up one leg at a time on fb's falling edge,
* every 20 ns from 16 ns, and each state is counted over the second period after its step.
alterparam phase = 1
alterparam vsel = 1
alterparam bwv = 0
alterparam climb = 1
reset
* At the default reltol up and dn rose up to 10 ps apart on identical paths, and the net charges
* moved by about 5 fC with the time step. At 1e-4 they agree within 1 fC from 12.5 to 100 ps.
option reltol=1e-4
save i(vq)
tran 50p 136n
option reltol=1e-3
let into_out = -i(vq)
.endc

* net charge of each state and the largest
.include $ROOT/benches/pump_qnet.ctl

.control
* charge per ps of phase offset at a free tune node, wide state, three tune levels at once
* Three periods at each offset let the tune node reach its periodic state, and the next two are
* counted. Cz's four units and Vfilter carry all the charge that reaches the filter, except
* what the switch junctions on vtune and Cz's node take, about 1 % of it.
alterparam phase = 0
alterparam climb = 0
alterparam freerun = 1
reset
save i(v.xfree1.vfilter) i(v.xfree2.vfilter) i(v.xfree3.vfilter)
+ @c.xfree1.xdut.xcaps.xcz1.c1[i] @c.xfree1.xdut.xcaps.xcz2.c1[i]
+ @c.xfree1.xdut.xcaps.xcz3.c1[i] @c.xfree1.xdut.xcaps.xcz4.c1[i]
+ @c.xfree2.xdut.xcaps.xcz1.c1[i] @c.xfree2.xdut.xcaps.xcz2.c1[i]
+ @c.xfree2.xdut.xcaps.xcz3.c1[i] @c.xfree2.xdut.xcaps.xcz4.c1[i]
+ @c.xfree3.xdut.xcaps.xcz1.c1[i] @c.xfree3.xdut.xcaps.xcz2.c1[i]
+ @c.xfree3.xdut.xcaps.xcz3.c1[i] @c.xfree3.xdut.xcaps.xcz4.c1[i]
tran 10p 102n 0 100p
* One expression for each level, so that a unit missing from the netlist leaves no partial sum.
foreach level 1 2 3
  let gain_current{$level} = i(v.xfree{$level}.vfilter) + @c.xfree{$level}.xdut.xcaps.xcz1.c1[i]
  + + @c.xfree{$level}.xdut.xcaps.xcz2.c1[i] + @c.xfree{$level}.xdut.xcaps.xcz3.c1[i]
  + + @c.xfree{$level}.xdut.xcaps.xcz4.c1[i]
end
let gain_first = 2n
let gain_period = 10n
let gain_periods_a = 5
let gain_periods_b = 5
let gain_settle = 3
let gain_offset_a = 0
let gain_offset_b = 20p
let gain_nominal = 6.4m
.endc

.include $ROOT/benches/pump_gain.ctl

.control
* dummy node's time constant, wide state, no pulses, vtune stepped up 5 mV at 5 ns
* The run is long because at slow the dummy node took about 110 ns to come within 1/e.
alterparam freerun = 0
alterparam taurun = 1
alterparam bwv = 6
alterparam vsel = 1
reset
save v(xdut.xpump.dummy) v(out)
tran 50p 305n 0 1n
let tau_dummy = v(xdut.xpump.dummy)
let tau_out = v(out)
let tau_step = 5n
let tau_end = 305n
.endc

.include $ROOT/benches/pump_tau.ctl

.control
* pump current after a power-down release
alterparam taurun = 0
alterparam pdrun = 1
alterparam phase = 0
alterparam climb = 0
reset
delete all
save i(vpd_q)
tran 1n 6u 0 10n
let pd_out = -i(vpd_q)
let t_pd_release = 100n
let t_pd_end = 6u
.endc

.include $ROOT/benches/pump_pdstart.ctl

.control
if $failed = 1
  echo "pump: a measure failed"
  quit 1
end

let iup_s0 = $iup_s0 * 1e6
let idn_s0 = $idn_s0 * 1e6
let iup_s6 = $iup_s6 * 1e6
let idn_s6 = $idn_s6 * 1e6
let match_pct = $worst_match
let dev_mv = $worst_dev * 1e3
let enable_ns = $worst_enable * 1e9
let disturb_pct = $worst_disturb * 100
let glitch_pct = $worst_glitch * 100
echo "iup_ua_s0 = $&iup_s0"
echo "idn_ua_s0 = $&idn_s0"
echo "iup_ua_s6 = $&iup_s6"
echo "idn_ua_s6 = $&idn_s6"
echo "match_pct = $&match_pct"
echo "dummy_dev_mv = $&dev_mv"
echo "iq_ua_s0 = $iq_s0"
echo "iq_ua_s6 = $iq_s6"
echo "enable_ns = $&enable_ns"
echo "enable_disturb_pct = $&disturb_pct"
echo "enable_glitch_pct = $&glitch_pct"
echo "qnet0_fc = $qnet0"
echo "qnet1_fc = $qnet1"
echo "qnet2_fc = $qnet2"
echo "qnet3_fc = $qnet3"
echo "qnet4_fc = $qnet4"
echo "qnet5_fc = $qnet5"
echo "qnet6_fc = $qnet6"
echo "qnet_max_fc = $qnet_max"
echo "gain_fc_per_ps_level1 = $gain_level1"
echo "gain_fc_per_ps_level2 = $gain_level2"
echo "gain_fc_per_ps_level3 = $gain_level3"
echo "gain_pct = $gain_pct"
echo "qfree_fc_level1 = $qzero_level1"
echo "qfree_fc_level2 = $qzero_level2"
echo "qfree_fc_level3 = $qzero_level3"
echo "gain_unsettled_fc = $gain_unsettled"
echo "dummy_tau_ns = $dummy_tau_ns"
echo "pd_start_us = $pd_start_us"
.endc

.end

pfdmiss: PFD pulse widths, complement skew, power and the missing-reference stop

.option method=trap
.csparam vdd_value={vdd}

* supplies
Vdd_bench vdd_bench 0 {vdd}
Vdd_zero vdd_zero 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}

* stimulus
* Every clock is a 50 ps pulse source through a kit inverter, so the detector sees a real
* source impedance. The sources are low while the pin is high.
Vref_zero ref_zero_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)
Vfb_zero fb_zero_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)
Vref_lead ref_lead_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)
Vfb_lead fb_lead_source 0 pulse({vdd} 0 2.5n 50p 50p 5n 10n)
Vref_lag ref_lag_source 0 pulse({vdd} 0 2.5n 50p 50p 5n 10n)
Vfb_lag fb_lag_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)

* missing edge
* ref trails fb by 3 ns, and a second source in series cancels the ref pulse of the third
* cycle (25 ns) edge for edge, so two fb edges (22 ns, 32 ns) meet no ref edge between them.
* The pump must be stopped from 1 ns after the second of them until ref returns at 35 ns.
Vref_miss ref_miss_source ref_miss_mask pulse({vdd} 0 5n 50p 50p 5n 10n)
Vref_mask ref_miss_mask 0 pulse(0 {vdd} 25n 50p 50p 5n 100n)
Vfb_miss fb_miss_source 0 pulse({vdd} 0 2n 50p 50p 5n 10n)

Xref_zero_drive ref_zero ref_zero_source vdd_bench 0 sg13g2_inv_1
Xfb_zero_drive fb_zero fb_zero_source vdd_bench 0 sg13g2_inv_1
Xref_lead_drive ref_lead ref_lead_source vdd_bench 0 sg13g2_inv_1
Xfb_lead_drive fb_lead fb_lead_source vdd_bench 0 sg13g2_inv_1
Xref_lag_drive ref_lag ref_lag_source vdd_bench 0 sg13g2_inv_1
Xfb_lag_drive fb_lag fb_lag_source vdd_bench 0 sg13g2_inv_1
Xref_miss_drive ref_miss ref_miss_source vdd_bench 0 sg13g2_inv_1
Xfb_miss_drive fb_miss fb_miss_source vdd_bench 0 sg13g2_inv_1

* detectors
Xzero vdd_zero 0 ref_zero fb_zero up_zero upb_zero dn_zero dnb_zero refmiss_zero pfd
Xlead vdd_dut 0 ref_lead fb_lead up_lead upb_lead dn_lead dnb_lead refmiss_lead pfd
Xlag vdd_dut 0 ref_lag fb_lag up_lag upb_lag dn_lag dnb_lag refmiss_lag pfd
Xmiss vdd_dut 0 ref_miss fb_miss up_miss upb_miss dn_miss dnb_miss refmiss_miss pfd

* loads
* 60 fF stands for the pump's steering gates in the wide state, 5 fF for the logic input on refmiss.
Cup_zero up_zero 0 60f
Cupb_zero upb_zero 0 60f
Cdn_zero dn_zero 0 60f
Cdnb_zero dnb_zero 0 60f
Crefmiss_zero refmiss_zero 0 5f
Cup_lead up_lead 0 60f
Cupb_lead upb_lead 0 60f
Cdn_lead dn_lead 0 60f
Cdnb_lead dnb_lead 0 60f
Crefmiss_lead refmiss_lead 0 5f
Cup_lag up_lag 0 60f
Cupb_lag upb_lag 0 60f
Cdn_lag dn_lag 0 60f
Cdnb_lag dnb_lag 0 60f
Crefmiss_lag refmiss_lag 0 5f
Cup_miss up_miss 0 60f
Cupb_miss upb_miss 0 60f
Cdn_miss dn_miss 0 60f
Cdnb_miss dnb_miss 0 60f
Crefmiss_miss refmiss_miss 0 5f

* flops start reset
* Without these the operating point at ss, 1.14 V and -40 C ended in NaN after gmin and source
* stepping.
.nodeset v(xzero.xup_flop.net5)=0 v(xzero.xup_flop.net2)={vdd} v(xzero.xup_flop.net1)={vdd}
.nodeset v(xzero.xdn_flop.net5)=0 v(xzero.xdn_flop.net2)={vdd} v(xzero.xdn_flop.net1)={vdd}
.nodeset v(xzero.xmiss_flop.net5)=0 v(xzero.xmiss_flop.net2)={vdd} v(xzero.xmiss_flop.net1)={vdd}
.nodeset v(xlead.xup_flop.net5)=0 v(xlead.xup_flop.net2)={vdd} v(xlead.xup_flop.net1)={vdd}
.nodeset v(xlead.xdn_flop.net5)=0 v(xlead.xdn_flop.net2)={vdd} v(xlead.xdn_flop.net1)={vdd}
.nodeset v(xlead.xmiss_flop.net5)=0 v(xlead.xmiss_flop.net2)={vdd} v(xlead.xmiss_flop.net1)={vdd}
.nodeset v(xlag.xup_flop.net5)=0 v(xlag.xup_flop.net2)={vdd} v(xlag.xup_flop.net1)={vdd}
.nodeset v(xlag.xdn_flop.net5)=0 v(xlag.xdn_flop.net2)={vdd} v(xlag.xdn_flop.net1)={vdd}
.nodeset v(xlag.xmiss_flop.net5)=0 v(xlag.xmiss_flop.net2)={vdd} v(xlag.xmiss_flop.net1)={vdd}
.nodeset v(xmiss.xup_flop.net5)=0 v(xmiss.xup_flop.net2)={vdd} v(xmiss.xup_flop.net1)={vdd}
.nodeset v(xmiss.xdn_flop.net5)=0 v(xmiss.xdn_flop.net2)={vdd} v(xmiss.xdn_flop.net1)={vdd}
.nodeset v(xmiss.xmiss_flop.net5)=0 v(xmiss.xmiss_flop.net2)={vdd} v(xmiss.xmiss_flop.net1)={vdd}

.tran 20p 52n

.control
run
let half = 0.5 * vdd_value
let low = 0.1 * vdd_value

* Every measure starts from an impossible value, so one that fails leaves it and is caught below.
let failed = 0

* pulse widths in the third cycle
foreach dut zero lead lag
  foreach pin up dn
    let {$pin}_rise_{$dut} = -1
    let {$pin}_fall_{$dut} = -1
    meas tran {$pin}_rise_{$dut} when v({$pin}_{$dut})=$&half rise=1 td=21n
    meas tran {$pin}_fall_{$dut} when v({$pin}_{$dut})=$&half fall=1 td=21n
    let failed = failed + ({$pin}_rise_{$dut} lt 0) + ({$pin}_fall_{$dut} lt 0)
  end
end

* complement crossings
foreach dut zero lead lag
  foreach pin up dn
    let {$pin}b_fall_{$dut} = -1
    let {$pin}b_rise_{$dut} = -1
    meas tran {$pin}b_fall_{$dut} when v({$pin}b_{$dut})=$&half fall=1 td=21n
    meas tran {$pin}b_rise_{$dut} when v({$pin}b_{$dut})=$&half rise=1 td=21n
    let failed = failed + ({$pin}b_fall_{$dut} lt 0) + ({$pin}b_rise_{$dut} lt 0)
  end
end

* latency from the ref pin to up
let ref_rise_lead = -1
meas tran ref_rise_lead when v(ref_lead)=$&half rise=1 td=21n
let failed = failed + (ref_rise_lead lt 0)

* power over four locked cycles
let supply_current = 1
meas tran supply_current avg i(Vdd_zero) from=11n to=51n
let power = -supply_current * vdd_value
let failed = failed + (power le 0)

* missing reference
let fb_late = -1
let refmiss_rise = -1
let ref_next = -1
let refmiss_fall = -1
meas tran fb_late when v(fb_miss)=$&half rise=1 td=31n
meas tran refmiss_rise when v(refmiss_miss)=$&half rise=1 td=12n
meas tran ref_next when v(ref_miss)=$&half rise=1 td=$&fb_late
meas tran refmiss_fall when v(refmiss_miss)=$&half fall=1 td=$&fb_late
let failed = failed + (fb_late lt 0) + (refmiss_rise lt 0) + (ref_next lt 0) + (refmiss_fall lt 0)

let stop_start = fb_late + 1e-9
let early_from = 12e-9
let early_to = fb_late
let restart_to = ref_next + 2e-9
let quiet_from = refmiss_fall + 0.2e-9
let refmiss_early = 2
let up_stopped = 2
let dn_stopped = 2
let up_restart = 2
let dn_restart = 2
let refmiss_after = 2
meas tran refmiss_early max v(refmiss_miss) from=$&early_from to=$&early_to
meas tran up_stopped max v(up_miss) from=$&stop_start to=$&ref_next
meas tran dn_stopped max v(dn_miss) from=$&stop_start to=$&ref_next
meas tran up_restart max v(up_miss) from=$&ref_next to=$&restart_to
meas tran dn_restart max v(dn_miss) from=$&ref_next to=$&restart_to
meas tran refmiss_after max v(refmiss_miss) from=$&quiet_from to=52n
let failed = failed + (refmiss_early gt 1.5) + (up_stopped gt 1.5) + (dn_stopped gt 1.5)
let failed = failed + (up_restart gt 1.5) + (dn_restart gt 1.5) + (refmiss_after gt 1.5)

* tracking after the restart, fb still 3 ns ahead
let up_rise_after = -1
let up_fall_after = -1
let dn_rise_after = -1
let dn_fall_after = -1
meas tran up_rise_after when v(up_miss)=$&half rise=1 td=41n
meas tran up_fall_after when v(up_miss)=$&half fall=1 td=41n
meas tran dn_rise_after when v(dn_miss)=$&half rise=1 td=41n
meas tran dn_fall_after when v(dn_miss)=$&half fall=1 td=41n
let failed = failed + (up_rise_after lt 0) + (up_fall_after lt 0) + (dn_rise_after lt 0) + (dn_fall_after lt 0)

if failed gt 0
  echo "pfdmiss: $&failed measures failed, no figures printed"
  quit 1
end

* figures
let up_width_zero = up_fall_zero - up_rise_zero
let dn_width_zero = dn_fall_zero - dn_rise_zero
let reset_ps = 1e12 * max(up_width_zero, dn_width_zero)
let lead_ps = 1e12 * ((up_fall_lead - up_rise_lead) - (dn_fall_lead - dn_rise_lead))
let lag_ps = 1e12 * ((up_fall_lag - up_rise_lag) - (dn_fall_lag - dn_rise_lag))

let skew = 0
foreach dut zero lead lag
  foreach pin up dn
    let skew = max(skew, abs({$pin}b_fall_{$dut} - {$pin}_rise_{$dut}))
    let skew = max(skew, abs({$pin}b_rise_{$dut} - {$pin}_fall_{$dut}))
  end
end
let skew_ps = 1e12 * skew
let power_uw = 1e6 * power
let delay_ps = 1e12 * (up_rise_lead - ref_rise_lead)

let rise_delay = refmiss_rise - fb_late
let fall_delay = refmiss_fall - ref_next
let tracking = (dn_fall_after - dn_rise_after) - (up_fall_after - up_rise_after)
* refmiss clears through the whole reset loop, which takes about 1 ns at the slow corner. A bound
* of 2 ns still leaves it low well before fb's next edge, on which the logic can sample it.
let miss_ok = (rise_delay gt 0) and (rise_delay lt 1e-9) and (fall_delay gt 0) and (fall_delay lt 2e-9)
let miss_ok = miss_ok and (refmiss_early lt low) and (up_stopped lt low) and (dn_stopped lt low)
let miss_ok = miss_ok and (up_restart lt low) and (dn_restart lt low) and (refmiss_after lt low)
let miss_ok = miss_ok and (tracking gt 2.8e-9) and (tracking lt 3.2e-9)

echo "reset_ps = $&reset_ps"
echo "lead_ps = $&lead_ps"
echo "lag_ps = $&lag_ps"
echo "skew_ps = $&skew_ps"
echo "miss_ok = $&miss_ok"
echo "power_uw = $&power_uw"
echo "delay_ps = $&delay_ps"
.endc

.end

* PFD and pump at zero phase error in each state; in state 6 the reference's third edge comes 1 ns early

.param state=0
.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en_src 0 {vdd}
Ren en_src en_cp 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k

* reference and fb with equal edges, 50 ps through kit buffers
Vref ref_pulse 0 pulse(0 {vdd} 5n 50p 50p {5n - 50p} 10n)
Vref_lead ref_src ref_pulse pwl(0 0 24n 0 24.05n {state > 5.5 ? vdd : 0} 25n {state > 5.5 ? vdd : 0} 25.05n 0)
Vfb fb_src 0 pulse(0 {vdd} 5n 50p 50p {5n - 50p} 10n)
Xref_buf ref ref_src vdd 0 sg13g2_buf_4
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4
Cw_ref ref 0 20f
Cw_fb fb 0 40f

* The state is set from the start, so the operating point holds every leg settled.
Vbw1 bw1_src 0 {state >= 1 ? vdd : 0}
Vbw2 bw2_src 0 {state >= 2 ? vdd : 0}
Vbw3 bw3_src 0 {state >= 3 ? vdd : 0}
Vbw4 bw4_src 0 {state >= 4 ? vdd : 0}
Vbw5 bw5_src 0 {state >= 5 ? vdd : 0}
Vbw6 bw6_src 0 {state >= 6 ? vdd : 0}
Rbw1 bw1_src bw1 1k
Rbw2 bw2_src bw2 1k
Rbw3 bw3_src bw3 1k
Rbw4 bw4_src bw4 1k
Rbw5 bw5_src bw5 1k
Rbw6 bw6_src bw6 1k

Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xpfd vdd 0 ref fb up upb dn dnb refmiss pfd
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f
Crefmiss refmiss 0 5f

* tune node held at mid window
Vset set 0 {vdd/2}
Vprobe set vtune 0
.ic v(xcpf.cz)={vdd/2}

.option method=trap
.control
set noaskquit
let qnet = vector(7)*0
let failed = 0
let half = vdd_value/2
foreach s 0 1 2 3 4 5 6
  alterparam state = $s
  reset
  if $s = 6
    tran 5p 34n 0 200p
  else
    tran 5p 24n 0 200p
  end
  let into = -i(vprobe)

  * net charge of the second period, from 2 ns before its compare edge
  let charge = 1
  meas tran charge integ into from=13n to=23n
  let const.qnet[$s] = charge
  let magnitude = abs(charge)
  if magnitude gt 1e-9
    let const.failed = const.failed + 1
  end
end

* state 6: both-on time at zero phase error, then the early reference edge to half the current
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
meas tran up_rise when v(up)=$&half rise=1 td=14n
meas tran up_fall when v(up)=$&half fall=1 td=14n
meas tran dn_rise when v(dn)=$&half rise=1 td=14n
meas tran dn_fall when v(dn)=$&half fall=1 td=14n
let failed = const.failed + (up_rise < 0) + (up_fall < 0) + (dn_rise < 0) + (dn_fall < 0)
let pfd_reset = max(up_fall - up_rise, dn_fall - dn_rise)
let ref_edge = -1
meas tran ref_edge when v(ref)=$&half rise=1 td=23n
let peak = 0
meas tran peak max into from=24n to=25n
let half_current = peak/2
let current_edge = -1
meas tran current_edge when into=$&half_current rise=1 td=23n
let failed = failed + (ref_edge < 0) + (current_edge < 0) + (peak < 1e-3)
let pfd_delay = current_edge - ref_edge

if failed > 0 or pfd_reset <= 0 or pfd_delay <= 0
  echo "pump_pfd: $&failed measures failed"
  quit 1
end
let qnet = const.qnet
echo "qnet $&qnet" > pump_pfd.txt
echo "pfd_reset $&pfd_reset" >> pump_pfd.txt
echo "pfd_delay $&pfd_delay" >> pump_pfd.txt
.endc

* PFD and pump through the sequencer's states, charge into a held tune node at every compare edge
* seq.spice sets the bw sources (moves on fb's falling edges), the reference with its early edges,
* the tune level, the run's length (periods_value compares, one every 10 ns from 5 ns) and the
* compares that give the PFD's timing.

.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en_src 0 {vdd}
Ren en_src en_cp 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k

* Reference and fb go through the same kit buffer into the same load, so with equal source
* edges they reach the PFD together. The top level's 40 fF on fb is already in the divider's
* delay, and on fb alone here it put fb 15 ps behind the reference, +150 fC in the wide state.
Vfb fb_src 0 pulse(0 {vdd} 5n 50p 50p {5n - 50p} 10n)
Xref_buf ref ref_src vdd 0 sg13g2_buf_4
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4
Cw_ref ref 0 20f
Cw_fb fb 0 20f
.include seq.spice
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

* The tune node is held by Vset through the probe, and Cz's inner node by Vcz at the same level,
* so the filter carries no current when the level steps. Both sources are in seq.spice.
Vprobe set vtune 0

* With the default reltol the up and dn edges came out 10 ps apart from one period to the
* next although both paths are the same, which moved the wide state's charge by up to 30 fC.
* At 1e-4 they are within 1 ps and the charge repeats within 1 fC.
.option method=trap reltol=1e-4
.control
set noaskquit
let tstop = 10e-9*periods_value + 1e-9
tran 5p $&tstop 0 1n
let into = -i(vprobe)
let half = vdd_value/2

* charge from 3 ns before each compare edge to 4.5 ns after it, clear of the bw moves
let charges = vector(periods_value)*0
let k = 0
let failed = 0
while k < periods_value
  let from = 2e-9 + k*10e-9
  let to = from + 7.5e-9
  let charge = 1
  meas tran charge integ into from=$&from to=$&to
  if abs(charge) > 1e-9
    let failed = failed + 1
  end
  let charges[k] = charge
  let k = k + 1
end

* both-on time at the zero-error compare reset_compare_value, when it is 0 or more
let pfd_reset = 1
if reset_compare_value >= 0
  let after = 4e-9 + reset_compare_value*10e-9
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran up_rise when v(up)=$&half rise=1 td=$&after
  meas tran up_fall when v(up)=$&half fall=1 td=$&after
  meas tran dn_rise when v(dn)=$&half rise=1 td=$&after
  meas tran dn_fall when v(dn)=$&half fall=1 td=$&after
  let failed = failed + (up_rise lt 0) + (up_fall lt 0) + (dn_rise lt 0) + (dn_fall lt 0)
  let pfd_reset = max(up_fall - up_rise, dn_fall - dn_rise)
end

* the early reference edge of compare delay_compare_value to half the pump's peak current,
* when it is 0 or more
let pfd_delay = 1
if delay_compare_value >= 0
  let after = 3e-9 + delay_compare_value*10e-9
  let until = after + 2.5e-9
  let ref_edge = -1
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&after
  let peak = 0
  meas tran peak max into from=$&after to=$&until
  let half_current = peak/2
  let current_edge = -1
  meas tran current_edge when into=$&half_current rise=1 td=$&after
  let failed = failed + (ref_edge lt 0) + (current_edge lt 0) + (peak lt 1e-3)
  let pfd_delay = current_edge - ref_edge
end

if failed > 0 or pfd_reset <= 0 or pfd_delay <= 0
  echo "pump_seq: $&failed measures failed"
  quit 1
end
echo "charges $&charges" > pump_seq.txt
if reset_compare_value >= 0
  echo "pfd_reset $&pfd_reset" >> pump_seq.txt
end
if delay_compare_value >= 0
  echo "pfd_delay $&pfd_delay" >> pump_seq.txt
end
.endc

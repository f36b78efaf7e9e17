Spur bench: bias, PFD and pump-and-filter on transistors in the nominal state, oscillator in the phase domain

* corner figures, told apart by vdd
* From the sign-off run of revision 5df0220, schematic. The model bench's parameter file gives the
* band nearest 3.00 GHz at vdd/2 (7, 9 and 6 at typ, slow and fast), three points of its osc_f row
* around the lock point, Cz, Cp less its tune port, and the up current at the lock point in state 0.
* The tune port is the osc bench's ctune_ff. The oscillator is linear about its lock point, with
* the slope at that point of the parabola through the three points as its gain.
.param corner = {vdd < 1.17 ? 1 : (vdd > 1.23 ? 2 : 0)}
.param v0 = {corner == 1 ? 0.30 : (corner == 2 ? 0.48 : 0.45)}
.param v1 = {corner == 1 ? 0.42 : (corner == 2 ? 0.63 : 0.60)}
.param v2 = {corner == 1 ? 0.57 : (corner == 2 ? 0.78 : 0.75)}
.param f0 = {corner == 1 ? 2.983200e9 : (corner == 2 ? 2.990760e9 : 2.988050e9)}
.param f1 = {corner == 1 ? 2.994400e9 : (corner == 2 ? 3.000090e9 : 2.998650e9)}
.param f2 = {corner == 1 ? 3.006430e9 : (corner == 2 ? 3.007910e9 : 3.007130e9)}
.param ctune = {corner == 1 ? 393.0f : (corner == 2 ? 430.7f : 405.4f)}
.param cz_total = {corner == 1 ? 27.5064p : (corner == 2 ? 22.5014p : 25.0028p)}
.param cp_rest = {corner == 1 ? 592.6f : (corner == 2 ? 676.3f : 623.0f)}
.param iup = {corner == 1 ? 87.2u : (corner == 2 ? 123.2u : 99.8u)}

* Shift of fb behind the reference at the source pins (ns) near which this corner's circuit
* without mismatch puts no net charge on the filter (this bench's runs without mismatch).
* A sample starts from it.
.param shift0 = {corner == 1 ? -0.0098 : (corner == 2 ? -0.0108 : -0.0117)}

* lock point and gain
.param ftarget = 3.0e9
.param fref = 100e6
.param ndiv = 30
.param slope01 = {(f1 - f0)/(v1 - v0)}
.param slope12 = {(f2 - f1)/(v2 - v1)}
.param vlock = {f1 > ftarget ? v1 - (f1 - ftarget)/slope01 : v1 + (ftarget - f1)/slope12}
.param kvco = {slope01 + (slope12 - slope01)*(vlock - (v0 + v1)/2)/((v2 - v0)/2)}

* Charge on vtune and Cz, weighted by their capacitances, is what the pump changes each period.
* The Cp weight is the model bench's pump and array drains, this bench's tune port and its wire.
.param cp_total = {cp_rest + ctune + 30f}

* supplies and controls, nominal state
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rhold low_src hold 1k
Ren high_src en_cp 1k
Rbw1 low_src bw1 1k
Rbw2 low_src bw2 1k
Rbw3 low_src bw3 1k
Rbw4 low_src bw4 1k
Rbw5 low_src bw5 1k
Rbw6 low_src bw6 1k

* reference, 50 ps edges through a kit buffer
.param tref0 = 2n
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref - 50p} {1/fref})
Xref_buf ref ref_src vdd 0 sg13g2_buf_4

* blocks on transistors
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xpfd vdd 0 ref fb up upb dn dnb refmiss pfd
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

* bias outputs into about what the oscillator, prescaler and buffer drop
Rload_ivco vdd ivco 3k
Rload_icml icml 0 10k
Rload_ibuf ibuf 0 10k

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
Crefmiss refmiss 0 5f

* oscillator: tune port and the phase beyond 3.00 GHz, in oscillator cycles
Ctune vtune 0 {ctune}
Cexcess excess 0 1
Bexcess 0 excess i={kvco*(v(vtune) - vlock)}

* divider stand-in: fb rises where the whole phase passes a multiple of N, shift (in ns) after
* the reference at the source pins. Its edge is about as steep as the reference's 50 ps ramp.
Vshift shift 0 0
Bdiv fb_src 0 v={vdd/2 + vdd/2*tanh(64*sin(2*pi*(fref*time + v(excess)/ndiv - fref*(tref0 + 25e-12 + v(shift)*1e-9))))}
Xfb_buf fb fb_src vdd 0 sg13g2_buf_4

* The detector's flops start reset.
* Their slave latches are held for the operating point, not only given as nodesets. With
* nodesets, mismatch samples came out with the miss flop set (seed 9 at typ, seed 4 at slow),
* which held the pump off through the start of the first pulse and moved its net charge by up
* to 3.4 fC. Holding the flop outputs alone did not keep the latch.
.nodeset v(xpfd.xup_flop.net1)={vdd} v(xpfd.xdn_flop.net1)={vdd} v(xpfd.xmiss_flop.net1)={vdd}
.ic v(xpfd.xup_flop.net5)=0 v(xpfd.xup_flop.net2)={vdd}
.ic v(xpfd.xdn_flop.net5)=0 v(xpfd.xdn_flop.net2)={vdd}
.ic v(xpfd.xmiss_flop.net5)=0 v(xpfd.xmiss_flop.net2)={vdd}
.ic v(vtune)={vlock} v(xcpf.cz)={vlock} v(excess)=0

* The pump's pulse widths move by up to 25 ps with the time step at the default reltol, and
* with them the net charge by over 1 fC. At 1e-4 they hold within 1 ps from 100 ps to 250 ps of
* largest step, so the ripple sets the step and not the edges.
* Every operating point here ends in gmin stepping, so the plain Newton attempt is skipped.
.option method=trap reltol=1e-4 noopiter
.csparam tref0_value={tref0}
.csparam fref_value={fref}
.csparam kvco_value={kvco}
.csparam vlock_value={vlock}
.csparam cz_value={cz_total}
.csparam cp_value={cp_total}
.csparam iup_value={iup}
.csparam shift_start={shift0}

.control
let period = 1/fref_value
let settle_periods = 1
let spur_periods = 2
let spur_harmonics = 5
let tmax = 250e-12
let search_aim = 0.05e-15
let search_mark = 0.1e-15
let search_runs = 8
let kvco_mhz_per_v = kvco_value/1e6
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "vlock_v = $&vlock_value"

* First piece: two pulses, each followed by a Newton step on the up current
* The net charge of a pulse is taken from the charge on vtune and Cz just before the reference
* edges around it. A failed measure keeps its old value, so each one starts from a value that
* fails the check. The step after the second pulse is the one that counts: the first pulse after
* the operating point differs from the later ones by up to 0.1 fC (seed 4 at typ), and far from
* the nominal shift the slope is up to a fifth steeper than the up current (seed 7 at typ).
save v(vtune) v(xcpf.cz)
alter vshift dc = $&shift_start
let t_from = tref0_value - 1e-9
let t_to = t_from + period
let t_end = t_to + period
stop when time > $&t_to
tran 5p $&t_end 0 $&tmax
let charge = 1e30
let vt_from = -1
let vt_to = -1
let vz_from = -1
let vz_to = -1
meas tran vt_from find v(vtune) at=$&t_from
meas tran vt_to find v(vtune) at=$&t_to
meas tran vz_from find v(xcpf.cz) at=$&t_from
meas tran vz_to find v(xcpf.cz) at=$&t_to
if vt_from >= 0 and vt_to >= 0 and vz_from >= 0 and vz_to >= 0
  let charge = cz_value*(vz_to - vz_from) + cp_value*(vt_to - vt_from)
end
if charge > 1e29
  echo "spur: no net charge measured for the first pulse"
  quit 1
end
let qnet_first_fc = charge*1e15
let shift = shift_start - charge/iup_value*1e9
alter vshift dc = $&shift

* The stop would hold the run at every later step, so it goes before the run resumes.
delete all
resume
let t_from = t_to
let t_to = t_end
let charge = 1e30
let vt_from = -1
let vt_to = -1
let vz_from = -1
let vz_to = -1
meas tran vt_from find v(vtune) at=$&t_from
meas tran vt_to find v(vtune) at=$&t_to
meas tran vz_from find v(xcpf.cz) at=$&t_from
meas tran vz_to find v(xcpf.cz) at=$&t_to
if vt_from >= 0 and vt_to >= 0 and vz_from >= 0 and vz_to >= 0
  let charge = cz_value*(vz_to - vz_from) + cp_value*(vt_to - vt_from)
end
if charge > 1e29
  echo "spur: no net charge measured for the second pulse"
  quit 1
end
let qnet_second_fc = charge*1e15
let shift = shift - charge/iup_value*1e9
let shift_ps = shift*1e3
echo "qnet_first_fc = $&qnet_first_fc"
echo "qnet_second_fc = $&qnet_second_fc"
echo "shift_ps = $&shift_ps"
if abs(shift) > 0.2
  echo "spur: the static offset came out beyond 200 ps"
  quit 1
end

* Second piece: from a new operating point at that shift, settled for one period and measured
* over the periods after it, run again from a corrected shift until the measured periods leave
* less than search_aim a period. Until runs on both sides of zero charge are found, each step is
* Newton on the secant of the last two runs (on the up current for the first, or where the secant
* is out of range). Once zero is bracketed, the step is false position, kept a tenth of the
* bracket inside either end so that the bracket shrinks every run.
* The ripple follows the charge left. In seed 7 at typ the figure rose by 1.5 dB from a run left
* at -0.10 fC a period to one left at 0.29 fC, with only the step cap changed. So the aim is half
* the 0.1 fC mark, the run closest to zero is the one measured, and a sample whose best run
* misses the mark fails.
* Values that outlive a run are kept in variables, because each run's vectors go with its plot.

* search inputs
* A vector that was never set leaves its guard in place, and an expression on it would read as
* false in the checks below, so each is copied over a failing value first.
let search_iup = -1
let search_cz = -1
let search_cp = -1
let search_aim_in = -1
let search_mark_in = -1
let search_runs_in = -1
let search_iup = iup_value
let search_cz = cz_value
let search_cp = cp_value
let search_aim_in = search_aim
let search_mark_in = search_mark
let search_runs_in = search_runs
if search_iup <= 0 or search_cz <= 0 or search_cp <= 0
  echo "spur: up current or filter weights missing"
  quit 1
end
if search_aim_in <= 0 or search_mark_in < search_aim_in or search_runs_in < 1
  echo "spur: search aim, mark or run count missing"
  quit 1
end

set shift_now = "$&shift"
set runs = 0
set have_low = 0
set have_high = 0
set best_q = 1
set best_plot = none
while $runs < $&search_runs
  if abs($shift_now) > 0.2
    echo "spur: the search went beyond 200 ps of offset"
    quit 1
  end
  alter vshift dc = $shift_now
  save v(vtune) v(xcpf.cz)
  let tstop = tref0_value + (settle_periods + spur_periods)*period
  tran 5p $&tstop 0 $&tmax
  let t_from = tref0_value + settle_periods*period - 1e-9
  let t_to = t_from + spur_periods*period
  let charge = 1e30
  let vt_from = -1
  let vt_to = -1
  let vz_from = -1
  let vz_to = -1
  meas tran vt_from find v(vtune) at=$&t_from
  meas tran vt_to find v(vtune) at=$&t_to
  meas tran vz_from find v(xcpf.cz) at=$&t_from
  meas tran vz_to find v(xcpf.cz) at=$&t_to
  if vt_from >= 0 and vt_to >= 0 and vz_from >= 0 and vz_to >= 0
    let charge = cz_value*(vz_to - vz_from) + cp_value*(vt_to - vt_from)
  end
  if charge > 1e29
    echo "spur: no net charge measured in the second piece"
    quit 1
  end
  let qnet_left = charge/spur_periods
  let run_count = $runs + 1
  set runs = "$&run_count"
  let run_shift_ps = ($shift_now)*1e3
  let run_left_fc = qnet_left*1e15
  echo "search_run_$runs: shift_ps = $&run_shift_ps qnet_left_fc = $&run_left_fc"
  if abs(qnet_left) < abs($best_q)
    set best_q = "$&qnet_left"
    set best_plot = "$curplot"
    set best_shift = "$shift_now"
  end
  if abs(qnet_left) < search_aim
    break
  end

  * bracket of zero charge
  if qnet_left > 0
    set shift_high = "$shift_now"
    set q_high = "$&qnet_left"
    set have_high = 1
  else
    set shift_low = "$shift_now"
    set q_low = "$&qnet_left"
    set have_low = 1
  end

  * next shift
  if $have_low > 0 and $have_high > 0
    let shift_next = ($shift_low) - ($q_low)*(($shift_high) - ($shift_low))/(($q_high) - ($q_low))
    let bracket_bottom = $shift_low
    let bracket_top = $shift_high
    if bracket_bottom > bracket_top
      let bracket_bottom = $shift_high
      let bracket_top = $shift_low
    end
    let bracket_margin = 0.1*(bracket_top - bracket_bottom)
    if shift_next < bracket_bottom + bracket_margin
      let shift_next = bracket_bottom + bracket_margin
    end
    if shift_next > bracket_top - bracket_margin
      let shift_next = bracket_top - bracket_margin
    end
  else
    let slope = iup_value*1e-9
    if $runs > 1
      let slope = (qnet_left - ($q_before))/(($shift_now) - ($shift_before))
      if slope < 0.5*iup_value*1e-9 or slope > 4*iup_value*1e-9
        let slope = iup_value*1e-9
      end
    end
    let shift_next = ($shift_now) - qnet_left/slope
  end
  set q_before = "$&qnet_left"
  set shift_before = "$shift_now"
  set shift_now = "$&shift_next"
end

* best run, or no figure
setplot $best_plot
if abs(qnet_left) >= search_mark
  let best_left_fc = qnet_left*1e15
  echo "spur: the search left $&best_left_fc fC a period after $runs runs, over the 0.1 fC mark"
  quit 1
end

* figures of the measured run
let spur_from = t_from
let spur_fref = fref_value
let spur_kvco = kvco_value
let qnet_left_fc = qnet_left*1e15
let shift_final_ps = ($best_shift)*1e3
echo "qnet_left_fc = $&qnet_left_fc"
echo "shift_final_ps = $&shift_final_ps"
echo "second_piece_runs = $runs"
.endc

.include $ROOT/benches/spur_meas.ctl
.end

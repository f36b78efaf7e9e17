osc: oscillator bands, tune gain and tune-port capacitance
.param band=0 ramp=0
* KLU halves the matrix factor and solve time, some 5 % of a run, and gave the same
* frequencies to 0.01 MHz (ad hoc runs k_sparse and k_klu, build/work/cpu_osc).
.option method=trap klu

* supplies, the oscillator on its own
Vdd vdd 0 {vdd}
Vddvco vddvco 0 {vdd}
Vpd pd 0 0

* bias, pump reference parked on a resistor
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Ricp vdd icp 60k
Cw_ivco ivco 0 20f
Cw_icml icml 0 20f
Cw_ibuf ibuf 0 20f
Cw_vmid vmid 0 30f

* band code
Vb0 b0 0 {band - 2*floor(band/2) > 0.5 ? vdd : 0}
Vb1 b1 0 {floor(band/2) - 2*floor(band/4) > 0.5 ? vdd : 0}
Vb2 b2 0 {floor(band/4) - 2*floor(band/8) > 0.5 ? vdd : 0}
Vb3 b3 0 {floor(band/8) > 0.5 ? vdd : 0}
Cw_b0 b0 0 30f
Cw_b1 b1 0 30f
Cw_b2 b2 0 30f
Cw_b3 b3 0 30f

* tune schedule
* In a band run vtune starts at 0 V and steps to 0.3 V, vdd/2, vdd-0.3 V and vdd. Each level
* is measured from first + level*spacing, and its step comes wait earlier. longest is the
* most a measurement may take, three periods at the slowest band and corner, and it must end
* before the next step. first is a third of a nanosecond later than the old 6 ns, so that a
* two-period window after the start sits where a four-period one did. Against the sign-off run
* of revision 5df0220 this schedule moved no band frequency by more than 0.56 MHz, the overlap
* and the edge gain by 0.69 points at most and the tune-port capacitance by 0.13 % (runs
* H_typ, H_slow and H_fast, build/work/cpu_osc). In the capacitance run vtune sits at 0.3 V
* and ramps over the window from 6 ns to 12 ns instead.
.param first=6.33n spacing=4n wait=2.85n longest=1.15n
.csparam first={first}
.csparam spacing={spacing}
.csparam longest={longest}
.param step_1={first + spacing - wait} step_2={step_1 + spacing}
.param step_3={step_2 + spacing} step_4={step_3 + spacing}
.param tune_0={ramp > 0.5 ? 0.3 : 0} tune_1=0.3 tune_2={ramp > 0.5 ? 0.3 : vdd/2}
.param tune_3={ramp > 0.5 ? 0.3 : vdd - 0.3} tune_4={ramp > 0.5 ? 0.3 : vdd}
Vtune tunesrc 0 pwl(0 {tune_0} {step_1} {tune_0} {step_1 + 50p} {tune_1} {step_2} {tune_1}
+ {step_2 + 50p} {tune_2} {step_3} {tune_2} {step_3 + 50p} {tune_3} {step_4} {tune_3}
+ {step_4 + 50p} {tune_4})
Vramp tunesrc2 tunesrc pwl(0 0 6n 0 12n {ramp*(vdd - 0.6)})
Rtune tunesrc2 vtune 100

* oscillator and coil
Xvco vddvco 0 pd vtune b0 b1 b2 b3 tp tn ivco vco
Xcoil tp tn 0 coil
Cw_tp tp 0 15f
Cw_tn tn 0 15f

* tank loads
Vmc mc 0 0
Xpresc vdd 0 pd tp tn mc pclk icml presc
Cw_pclk pclk 0 10f
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf
Cclk_p clkp 0 300f
Cclk_n clkn 0 300f

* A short current pulse tips the tank off its balanced operating point.
Ikick 0 tp pwl(0 0 50p 0 100p 1m 150p 0)

.control
set noaskquit
let fzero = vector(16)*0
let flo = vector(16)*0
let fmid = vector(16)*0
let fhi = vector(16)*0
let frail = vector(16)*0
let failed = 0
let supply = 0
let amp = 0
let idd = 0
let ctune = 0
set midband = 8

* frequency at every band and tune level
* Each window counts two periods, from first or from wait after a tune step. Two periods
* resolve the frequency to about 0.05 MHz and span a whole cycle of the prescaler. The
* varactor gates and the other bias nodes of the tank relax for 10 ns and more after a step,
* which no affordable wait covers. In band 7 at typ the stepped levels read 1.3 to 2.0 MHz
* below their values 13 ns after the step, 0.1 to 0.3 MHz more than with the four periods
* from 3 ns that the bench had before (ad hoc run relax_typ, build/work/cpu_osc). A shorter
* wait moved the edge gain and the overlap at fast by more than a point (note "Osc bench:
* run time", Shorter waits and windows). 6 ps steps give 50 a period at the top band.
let stop = first + 4*spacing + longest
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam band = $k
  alterparam ramp = 0
  reset
  tran 6p $&stop 0 6p
  let vd = v(tp) - v(tn)
  foreach l 0 1 2 3 4
    let start = first + $l*spacing
    let t0 = -1
    let t1 = -1
    let t2 = -1
    let vmax = 0
    let vmin = 0
    meas tran t0 when vd=0 rise=1 td=$&start
    let f = 0
    if t0 > 0
      * meas put a crossing 0.2 ps late when td fell in the time step just before it (run
      * b11_fast), so both crossings are found again from 0.1 ns before the first.
      let early = t0 - 0.1e-9
      meas tran t1 when vd=0 rise=1 td=$&early
      meas tran t2 when vd=0 rise=3 td=$&early
    end
    if t1 > 0 and t2 > t1 and t2 < start + longest
      meas tran vmax max vd from=$&t1 to=$&t2
      meas tran vmin min vd from=$&t1 to=$&t2
      let f = 2/(t2 - t1)
    end
    if vmax < 0.1 or vmin > -0.1 or f < 1e9 or f > 6e9
      echo "osc: no steady oscillation in band $k at tune level $l"
      let const.failed = const.failed + 1
    else
      if $l = 0
        let const.fzero[$k] = f
      end
      if $l = 1
        let const.flo[$k] = f
      end
      if $l = 2
        let const.fmid[$k] = f
      end
      if $l = 3
        let const.fhi[$k] = f
      end
      if $l = 4
        let const.frail[$k] = f
      end
      if $l = 2 and $k = $midband
        let idd_avg = 1
        meas tran idd_avg avg i(Vddvco) from=$&t1 to=$&t2
        let const.amp = (vmax - vmin)/2
        let const.idd = -idd_avg
        let const.supply = v(vdd)[0]
      end
    end
  end
end

* tune-port capacitance, mid band, while oscillating
* The charge is taken between rising zero crossings that bracket the ramp and 12 ns of gate
* relaxation after it, so every tank cycle is counted whole.
alterparam band = $midband
alterparam ramp = 1
reset
tran 6p 24.5n 0 6p
let vd = v(tp) - v(tn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=5.5n
meas tran tb when vd=0 rise=1 td=24n
if ta > 0 and tb > ta
  let qtune = 0
  meas tran qtune integ i(Vtune) from=$&ta to=$&tb
  let const.ctune = -qtune/(v(vdd)[0] - 0.6)
end

setplot const
if ctune < 1e-13 or ctune > 5e-12
  echo "osc: tune-port capacitance not measured"
  let failed = failed + 1
end
if idd <= 0 or supply <= 0
  echo "osc: supply current not measured"
  let failed = failed + 1
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $k + 1
  if fmid[next] <= fmid[$k]
    echo "osc: band $k and the next are out of order"
    let failed = failed + 1
  end
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if fhi[$k] <= flo[$k]
    echo "osc: band $k does not tune across the window"
    let failed = failed + 1
  end
end
if failed > 0
  echo "osc: $&failed measures failed, no figures printed"
  quit 1
end

* figures
let window = supply - 0.6
let value = flo[0]/1e9
echo "f_low_ghz = $&value"
let value = fhi[15]/1e9
echo "f_high_ghz = $&value"
let worst = 1e3
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $k + 1
  let overlap = (fhi[$k] - flo[next])/(fmid[next] - fmid[$k])*100
  if overlap < worst
    let worst = overlap
  end
end
echo "overlap_min_pct = $&worst"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = (fhi[$k] - flo[$k])/window/1e6
  echo "kvco_mhz_per_v_b$k = $&value"
end

* slope outside the window against the slope inside it
* The edges are 0 V to 0.3 V and vdd-0.3 V to vdd, each 0.3 V wide.
let worst = 1e3
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let inside = (fhi[$k] - flo[$k])/window
  let below = (flo[$k] - fzero[$k])/0.3/inside*100
  let above = (frail[$k] - fhi[$k])/0.3/inside*100
  if below < worst
    let worst = below
  end
  if above < worst
    let worst = above
  end
end
echo "edge_gain_min_pct = $&worst"
let value = ctune*1e15
echo "ctune_ff = $&value"
* amplitude is half the differential peak-to-peak
let value = amp*1e3
echo "amp_mv = $&value"
let value = idd*1e3
echo "idd_ma = $&value"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = fzero[$k]/1e6
  echo "f_b{$k}_v0_mhz = $&value"
  let value = flo[$k]/1e6
  echo "f_b{$k}_vlo_mhz = $&value"
  let value = fmid[$k]/1e6
  echo "f_b{$k}_vmid_mhz = $&value"
  let value = fhi[$k]/1e6
  echo "f_b{$k}_vhi_mhz = $&value"
  let value = frail[$k]/1e6
  echo "f_b{$k}_vdd_mhz = $&value"
end
.endc
.end

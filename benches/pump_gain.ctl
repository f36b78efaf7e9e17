* pump bench free-node gain, also run by tests/meas/test_pump_gain_meas.sh
* The deck gives the current into the filter at the three tune levels as gain_current1 to
* gain_current3, and its schedule as gain_first (first compare edge), gain_period,
* gain_periods_a and gain_periods_b (compare edges at gain_offset_a, then at gain_offset_b, the
* time by which up leads dn), gain_settle (periods left out at the start of each offset) and
* gain_nominal (the nominal current). It sets failed.
.control
* A period's charge is counted from 1 ns before its compare edge, where the pulses of the last
* one have died out. Each offset's charge is the mean over its periods after gain_settle.
set gain_pct = 1e99
set gain_unsettled = 0
* A window past the end of the run reads short instead of failing, so the end is checked.
* Times go into meas rounded to seven digits, so the last window stops 1 ps inside the run.
let run_end = 0
let run_end = time[length(time) - 1]
* A missing setting leaves gain_usable at 0.
let gain_usable = 0
let gain_count_a = gain_periods_a - gain_settle
let gain_count_b = gain_periods_b - gain_settle
let gain_usable = (gain_count_a ge 1) and (gain_count_b ge 1) and (abs(gain_offset_b - gain_offset_a) ge 1p) and (gain_nominal gt 0) and (gain_period gt 0) and (gain_first ge 1n)
if gain_usable = 0
  echo "pump: the gain schedule is not usable"
  set failed = 1
  let gain_first = 1n
  let gain_period = 1n
  let gain_settle = 0
  let gain_periods_a = 1
  let gain_count_a = 1
  let gain_count_b = 1
  let gain_offset_a = 0
  let gain_offset_b = 1
  let gain_nominal = 1
end
foreach level 1 2 3
  let gain_charge = vector(2)
  let gain_change = vector(2)
  foreach part 0 1
    if $part = 0
      let first = gain_settle
      let count = gain_count_a
    else
      let first = gain_periods_a + gain_settle
      let count = gain_count_b
    end
    let t0 = gain_first + gain_period * first - 1n
    let t1 = t0 + gain_period * count
    let t2 = t0 + gain_period
    let t3 = t1 - gain_period
    let overrun = t1 - run_end
    if t1 > run_end - 1p
      let t1 = run_end - 1p
    end
    let whole = 1e99
    let early = 1e99
    let late = 1e99
    meas tran whole integ gain_current{$level} from=$&t0 to=$&t1
    meas tran early integ gain_current{$level} from=$&t0 to=$&t2
    meas tran late integ gain_current{$level} from=$&t3 to=$&t1
    if abs(whole) > 1e90 or abs(early) > 1e90 or abs(late) > 1e90 or overrun > 1p
      set failed = 1
      let whole = 0
      let early = 0
      let late = 0
    end
    let gain_charge[$part] = whole / count
    let gain_change[$part] = abs(late - early) * 1e15
  end
  let gain = (gain_charge[1] - gain_charge[0]) / (gain_offset_b - gain_offset_a)
  let gain_fc_per_ps = gain * 1e3
  let charge_zero = (gain_charge[0] - gain * gain_offset_a) * 1e15
  let share = 100 * gain / gain_nominal
  set gain_level{$level} = $&gain_fc_per_ps
  set qzero_level{$level} = $&charge_zero
  let previous = $gain_pct
  if share < previous
    set gain_pct = $&share
  end
  let previous = $gain_unsettled
  if vecmax(gain_change) > previous
    let change_max = vecmax(gain_change)
    set gain_unsettled = $&change_max
  end
end
.endc

* spur bench measures, also run by tests/meas/test_spur_meas.sh
* The deck leaves the tune node in v(vtune) and sets spur_from, spur_periods, spur_harmonics,
* spur_fref (Hz) and spur_kvco (Hz/V) before this block.
.control

* inputs
* A vector that the deck never set leaves its guard in place, so the checks below catch it.
let from_in = -1
let periods_in = -1
let harmonics_in = -1
let fref_in = -1
let kvco_in = -1
let from_in = spur_from
let periods_in = spur_periods
let harmonics_in = spur_harmonics
let fref_in = spur_fref
let kvco_in = spur_kvco
if from_in < 0 or fref_in <= 0 or kvco_in <= 0
  echo "spur: window start, reference rate or tune gain missing"
  quit 1
end
if periods_in < 1 or periods_in <> floor(periods_in) or harmonics_in < 1 or harmonics_in <> floor(harmonics_in)
  echo "spur: the periods and harmonics must be whole and at least 1"
  quit 1
end
let points = 0
let points = length(v(vtune))
if points < 2
  echo "spur: no tune-node trace"
  quit 1
end
let spur_to = from_in + periods_in/fref_in
let times = time
if times[0] > from_in or times[points - 1] < spur_to
  echo "spur: the run does not cover the measured periods"
  quit 1
end

* mean and drift over whole periods
let tune_mean = -1
let tune_first = -1
let tune_last = -1
meas tran tune_mean avg v(vtune) from=$&from_in to=$&spur_to
meas tran tune_first find v(vtune) at=$&from_in
meas tran tune_last find v(vtune) at=$&spur_to
if tune_mean < 0 or tune_first < 0 or tune_last < 0
  echo "spur: tune-node mean or end values not found"
  quit 1
end
let tune_min = -1
let tune_max = -1
meas tran tune_min min v(vtune) from=$&from_in to=$&spur_to
meas tran tune_max max v(vtune) from=$&from_in to=$&spur_to
if tune_max <= tune_min
  echo "spur: the tune node has no ripple"
  quit 1
end
let drift = (tune_last - tune_first)/periods_in

* Fourier components at k times the reference
* The mean comes off first. Left in, its product with the cosine integrates to about 1e-4 of
* the mean on the simulator's uneven time points, more than the ripple itself.
let ripple = v(vtune) - tune_mean
let worst_dbc = -1e30
let worst_harmonic = 0
let worst_amplitude = 0
let worst_beta = 0
let k = 1
while k <= harmonics_in
  let omega = 2*pi*k*fref_in
  let ripple_cos = ripple*cos(omega*time)
  let ripple_sin = ripple*sin(omega*time)
  let part_cos = 1e30
  let part_sin = 1e30
  meas tran part_cos integ ripple_cos from=$&from_in to=$&spur_to
  meas tran part_sin integ ripple_sin from=$&from_in to=$&spur_to
  if abs(part_cos) > 1e29 or abs(part_sin) > 1e29
    echo "spur: Fourier integral of harmonic $&k not found"
    quit 1
  end
  let amplitude = 2*sqrt(part_cos^2 + part_sin^2)*fref_in/periods_in

  * narrowband FM: peak deviation over the modulating rate, each sideband beta/2
  let beta = kvco_in*amplitude/(k*fref_in)
  let level_dbc = 20*log10(max(beta, 1e-30)/2)
  let amplitude_uv = amplitude*1e6
  echo "ripple_uv_h$&k = $&amplitude_uv"
  echo "spur_dbc_h$&k = $&level_dbc"
  if level_dbc > worst_dbc
    let worst_dbc = level_dbc
    let worst_harmonic = k
    let worst_amplitude = amplitude
    let worst_beta = beta
  end
  let k = k + 1
end

* A linear drift of D a period alone would read D/(pi k) at harmonic k.
let drift_uv = drift*1e6
let drift_share_pct = abs(drift)/(pi*worst_harmonic)/worst_amplitude*100
echo "ref_dbc = $&worst_dbc"
echo "ref_harmonic = $&worst_harmonic"
echo "ref_beta = $&worst_beta"
echo "drift_uv = $&drift_uv"
echo "drift_share_pct = $&drift_share_pct"
.endc

* phasestep bench measure, also run by tests/meas/test_phasestep_meas.sh
* Reads the plots named by plot_late and plot_early, each with v(phase) in oscillator cycles,
* and the vectors f0, ndiv and tref0. The reference edge k lies at tref0 + shift + k * 10 ns
* (+300 ps in the late run, -300 ps in the early one). There the phase error, fb's edge less the
* reference edge, is -delta / f0, where delta is the phase past the nearest multiple of N.
* Its mean is taken over the edges from 10 to 40 ns (the start) and from 1.8 to 2 us (the rest).
.control
set phasestep_failed = 0
foreach r 0 1
  if $r = 0
    set run = late
    setplot $plot_late
    let ps_shift = 300e-12
  else
    set run = early
    setplot $plot_early
    let ps_shift = -300e-12
  end
  let ps_f0 = f0
  let ps_ndiv = ndiv
  let ps_tref0 = tref0
  let ps_end = time[length(time) - 1]
  foreach w 0 1
    if $w = 0
      set window = start
      let ps_from = 10e-9
      let ps_to = 40e-9
    else
      set window = rest
      let ps_from = 1.8e-6
      let ps_to = 2.0e-6
    end
    if ps_to > ps_end + 1e-12
      set phasestep_failed = 1
    end
    let ps_k = ceil((ps_from - ps_tref0 - ps_shift) / 10e-9)
    let ps_sum = 0
    let ps_count = 0
    let ps_t = ps_tref0 + ps_shift + ps_k * 10e-9
    while ps_t < ps_to
      let ps_p = 1e99
      meas tran ps_p find v(phase) at=$&ps_t
      if abs(ps_p) > 1e90
        set phasestep_failed = 1
      end
      let ps_delta = ps_p - ps_ndiv * floor(ps_p / ps_ndiv + 0.5)
      let ps_sum = ps_sum - ps_delta / ps_f0
      let ps_count = ps_count + 1
      let ps_k = ps_k + 1
      let ps_t = ps_tref0 + ps_shift + ps_k * 10e-9
    end
    if ps_count < 3
      set phasestep_failed = 1
      let ps_count = 1
    end
    let ps_mean = ps_sum / ps_count * 1e12
    set perr_{$window}_{$run} = $&ps_mean
  end
end
if $phasestep_failed = 1
  echo "Error: phasestep could not read a phase error"
else
  echo "perr_start_late_ps = $perr_start_late"
  echo "perr_start_early_ps = $perr_start_early"
  echo "perr_rest_late_ps = $perr_rest_late"
  echo "perr_rest_early_ps = $perr_rest_early"
  let ps_gap = abs($perr_rest_late - $perr_rest_early)
  echo "rest_gap_ps = $&ps_gap"
end
.endc

* divider_top bench measures, also run by tests/meas/test_divider_top_meas.sh
* The deck sets t_release and t_step as csparams, and v(phase) counts tank cycles.
.control
* A missing vector leaves its length at 0, because a failed let keeps the old value.
let vdd_points = 0
let fb_points = 0
let phase_points = 0
let vdd_points = length(v(vdd))
let fb_points = length(v(fb))
let phase_points = length(v(phase))
if vdd_points < 2 or fb_points < 2 or phase_points < 2
  echo "divider_top: v(vdd), v(fb) or v(phase) is missing"
  quit 1
end
let supply = v(vdd)[0]
let half = supply / 2

* rising edges of fb and the tank phase at each
let fb_wave = v(fb)
let phase_wave = v(phase)
let times = time
let points = length(times)
let edges = vector(40) * 0
let cycles = vector(40) * 0
let count = 0
let i = 1
while i < points
  if fb_wave[i-1] < half and fb_wave[i] >= half
    if count >= 40
      echo "divider_top: more than 40 fb edges"
      quit 1
    end
    let share = (half - fb_wave[i-1]) / (fb_wave[i] - fb_wave[i-1])
    let edges[count] = times[i-1] + share * (times[i] - times[i-1])
    let cycles[count] = phase_wave[i-1] + share * (phase_wave[i] - phase_wave[i-1])
    let count = count + 1
  end
  let i = i + 1
end

* worst period of each frequency
* The first two periods after the release are left out: the first counts 30 because n31 is
* taken at the first reload, and in the second the input coupling is still settling. A period
* at the top frequency must start a nanosecond after t_step, so that the edge that starts it
* left the tank after the step too.
let worst_channel = 0
let worst_top = 0
let periods_channel = 0
let periods_top = 0
let k = 2
while k < count - 1
  let length_cycles = cycles[k+1] - cycles[k]
  if edges[k+1] <= t_step
    if periods_channel = 0 or abs(length_cycles - 31) > abs(worst_channel - 31)
      let worst_channel = length_cycles
    end
    let periods_channel = periods_channel + 1
  end
  if edges[k] >= t_step + 1e-9
    if periods_top = 0 or abs(length_cycles - 31) > abs(worst_top - 31)
      let worst_top = length_cycles
    end
    let periods_top = periods_top + 1
  end
  let k = k + 1
end

* figures
let missing = 0
if periods_channel >= 1
  echo "ratio_channel = $&worst_channel"
else
  echo "divider_top: no whole fb period at the channel frequency"
  let missing = 1
end
if periods_top >= 1
  echo "ratio_top = $&worst_top"
else
  echo "divider_top: no whole fb period at the top frequency"
  let missing = 1
end
echo "fb_edges = $&count"
if missing = 1
  quit 1
end
.endc

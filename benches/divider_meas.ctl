* divider bench measures, also run by tests/meas/test_divider_meas.sh
* The deck sets t_request_up, t_request_down, t_assert, t_release and period before this block.
.control
let supply = v(vdd_swallow)[0]
let half = supply / 2

* every rising edge of fb
let fb_wave = v(fb)
let times = time
let points = length(times)
let edges = vector(40) * 0
let count = 0
let i = 1
while i < points
  if fb_wave[i-1] < half and fb_wave[i] >= half
    if count >= 40
      echo "divider: more than 40 fb edges"
      quit 1
    end
    let edges[count] = times[i-1] + (half - fb_wave[i-1]) * (times[i] - times[i-1]) / (fb_wave[i] - fb_wave[i-1])
    let count = count + 1
  end
  let i = i + 1
end

* wrong-state start
* The counter counts right from the first edge after which every period up to the hop's
* compare edge is 30 cycles of 3.00 GHz within 0.01 cycle, with at least two such periods.
* Those periods also give ratio30, the swallow power and the duty cycle.
let hop = 0
while hop < count
  if edges[hop] > t_request_up
    break
  end
  let hop = hop + 1
end
if count - hop < 6
  echo "divider: fewer than 6 fb edges from the hop on"
  quit 1
end
let first_good = -1
let k = hop - 2
while k >= 0
  let good = 1
  let j = k
  while j < hop
    if abs((edges[j+1] - edges[j]) * 3.0e9 - 30) > 0.01
      let good = 0
    end
    let j = j + 1
  end
  if good = 1
    let first_good = k
  end
  let k = k - 1
end
if first_good < 0
  echo "divider: the counter never counted right after the wrong-state start"
  quit 1
end
let wrong_state_periods = edges[first_good] / period
let ratio30 = (edges[hop] - edges[first_good]) / (hop - first_good) * 3.0e9
let good_start = edges[first_good]
let good_end = edges[hop]
let good_last = edges[hop-1]

* compare edges from the hop up on
let h0 = edges[hop]
let h1 = edges[hop+1]
let h2 = edges[hop+2]
let h3 = edges[hop+3]
let h4 = edges[hop+4]
let h5 = edges[hop+5]
if h3 < t_request_down or h2 > t_request_down
  echo "divider: the hop down did not fall between the third and fourth edges after the hop up"
  quit 1
end

* the logic stand-in must present the hops at h0 and h3
let n31_up_before = -1
let n31_up_after = -1
let n31_down_before = -1
let n31_down_after = -1
let at_point = h0 - 0.5e-9
meas tran n31_up_before find v(n31) at=$&at_point
let at_point = h0 + 2e-9
meas tran n31_up_after find v(n31) at=$&at_point
let at_point = h3 - 0.5e-9
meas tran n31_down_before find v(n31) at=$&at_point
let at_point = h3 + 2e-9
meas tran n31_down_after find v(n31) at=$&at_point
if n31_up_before > half or n31_up_after < half or n31_down_before < half or n31_down_after > half
  echo "divider: the hops were not presented at the expected compare edges"
  quit 1
end

* band must move at h1 and h4, not earlier
let band3_up_before = -1
let band3_up_after = -1
let band3_down_before = -1
let band3_down_after = -1
let at_point = h1 - 0.5e-9
meas tran band3_up_before find v(band3) at=$&at_point
let at_point = h1 + 2e-9
meas tran band3_up_after find v(band3) at=$&at_point
let at_point = h4 - 0.5e-9
meas tran band3_down_before find v(band3) at=$&at_point
let at_point = h4 + 2e-9
meas tran band3_down_after find v(band3) at=$&at_point
if band3_up_before > half or band3_up_after < half or band3_down_before < half or band3_down_after > half
  echo "divider: band did not change at the compare edge after the reload"
  quit 1
end

* band against the compare edge
let t_band3_up = -1
let t_band3_down = -1
meas tran t_band3_up when v(band3)=$&half rise=1 td=$&h0
meas tran t_band3_down when v(band3)=$&half fall=1 td=$&h3
if t_band3_up < h1 - 1e-9 or t_band3_down < h4 - 1e-9
  echo "divider: band3 edges not found"
  quit 1
end

* n31 at the reload
let t_reload_up = -1
let t_count_up = -1
meas tran t_reload_up when v(fb)=$&half fall=1 td=$&h0
meas tran t_count_up when v(xswallow.n31_latched)=$&half rise=1 td=$&h0
if t_reload_up < h0 or t_count_up < t_reload_up or t_count_up > h1
  echo "divider: n31 was not taken at the reload after the hop's compare edge"
  quit 1
end

* fb again after the reset
let after = hop
while after < count
  if edges[after] > t_release
    break
  end
  let after = after + 1
end
if after >= count or after < hop + 6
  echo "divider: no fb edge after the reset"
  quit 1
end
let r1 = edges[after]

* swallow supply over the good N = 30 periods
let i_swallow = 1
meas tran i_swallow avg i(Vdd_swallow) from=$&good_start to=$&good_end
if i_swallow >= 0
  echo "divider: swallow supply current not measured"
  quit 1
end
let t_fall_good = -1
meas tran t_fall_good when v(fb)=$&half fall=1 td=$&good_last
if t_fall_good < good_last or t_fall_good > good_end
  echo "divider: fb did not fall in the last good period"
  quit 1
end

* figures
* Every period here should hold exactly N cycles of its own band, 10 ns for either channel.
let ratio31 = (h3 - h2) * 3.1e9
let before_up_ps = (h1 - h0 - period) * 1e12
let hop_up_ps = (h2 - h1 - period) * 1e12
let before_down_ps = (h4 - h3 - period) * 1e12
let hop_down_ps = (h5 - h4 - period) * 1e12
let hop_step_ps = max(abs(hop_up_ps), abs(hop_down_ps))
let hop_step_ps = max(hop_step_ps, abs(before_up_ps))
let hop_step_ps = max(hop_step_ps, abs(before_down_ps))
let band_after_fb_ps = (t_band3_up - h1) * 1e12
let band_after_fb_down_ps = (t_band3_down - h4) * 1e12
let reset_to_fb_ns = (r1 - t_release) * 1e9
let duty_pct = (t_fall_good - good_last) / (good_end - good_last) * 100
let power_uw = -i_swallow * supply * 1e6
echo "ratio30 = $&ratio30"
echo "ratio31 = $&ratio31"
echo "hop_step_ps = $&hop_step_ps"
echo "hop_up_ps = $&hop_up_ps"
echo "hop_down_ps = $&hop_down_ps"
echo "before_up_ps = $&before_up_ps"
echo "before_down_ps = $&before_down_ps"
echo "wrong_state_periods = $&wrong_state_periods"
echo "band_after_fb_ps = $&band_after_fb_ps"
echo "band_after_fb_down_ps = $&band_after_fb_down_ps"
echo "reset_to_fb_ns = $&reset_to_fb_ns"
echo "duty_pct = $&duty_pct"
echo "power_uw = $&power_uw"
.endc

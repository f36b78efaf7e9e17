Dipra divider bench: presc and swallow on a band-driven oscillator, wrong-state start, reset, hop to 3.1 GHz and back

* supplies, swallow on its own for the power figure
Vdd_analog vdd 0 {vdd}
Vdd_swallow vdd_swallow 0 {vdd}

* bias for the presc tail
* The other outputs see resistors that drop about 0.3 to 0.5 V, standing in for their diode loads.
Xbias vdd 0 0 icp ivco icml ibuf vmid bias
Rload_icp vdd icp 30k
Rload_ivco vdd ivco 3k
Rload_ibuf ibuf 0 10k

* oscillator stand-in
* Its frequency follows the band bits that the counter drives: 3.00 GHz at code 6 and 3.10 GHz at
* code 10, 25 MHz a code, so a skew between bits shows up as a frequency glitch. The phase is
* integrated on Cphase in cycles, and the tank is 0.3 V peak a side around vdd/2 through 50 Ohm.
* Each bit switches its share of the tank between 37.5 % and 62.5 % of vdd, as a bank switch
* does, so small ripple on a band line does not move the frequency.
Bcode code 0 v = 8*min(max(4*v(band3)/v(vdd)-1.5,0),1) + 4*min(max(4*v(band2)/v(vdd)-1.5,0),1)
+ + 2*min(max(4*v(band1)/v(vdd)-1.5,0),1) + min(max(4*v(band0)/v(vdd)-1.5,0),1)
Bphase 0 phase i = time > 0 ? 1e-9 * (3.0e9 + 25e6 * (v(code) - 6)) : 0
Cphase phase 0 1n
Rphase phase 0 1T
Btank_p tank_p 0 v = v(vdd)/2 + 0.3 * sin(2 * pi * v(phase))
Btank_n tank_n 0 v = v(vdd)/2 - 0.3 * sin(2 * pi * v(phase))
Rtank_p tank_p tp 50
Rtank_n tank_n tn 50
Cw_tp tp 0 10f
Cw_tn tn 0 10f

* divider
Xpresc vdd 0 0 tp tn mc clk icml presc
Xswallow vdd_swallow 0 rst_n clk n31 band_in0 band_in1 band_in2 band_in3 mc fb band0 band1 band2 band3 swallow
Cw_clk clk 0 5f
Cw_mc mc 0 5f

* loads: oscillator bank, PFD and logic
Cband0 band0 0 20f
Cband1 band1 0 20f
Cband2 band2 0 20f
Cband3 band3 0 20f
Cfb fb 0 20f

* logic stand-in
* A kit flip-flop on fb presents the channel just after a rising edge of fb, as the logic does.
* Channel 0 is n31 = 0 with band code 6 (0110) and channel 1 is n31 = 1 with code 10 (1010), so
* band_in2 and band_in3 follow n31 through inverters and the other two bits are tied.
* The request rises in the second period after the reset and falls in the fifth, so the hop up
* is presented at the third compare edge and the hop down at the sixth.
Xlogic_clock1 logic_clock_n fb vdd 0 sg13g2_inv_1
Xlogic_clock2 logic_clock logic_clock_n vdd 0 sg13g2_inv_1
Vlogic_reset logic_rst_n 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vrequest request_source 0 pwl(0 0 50.5n 0 50.6n {vdd} 80.5n {vdd} 80.6n 0)
Rrequest request_source request 1k
Xlogic_n31 n31 n31_n logic_clock request logic_rst_n vdd 0 sg13g2_dfrbp_1
Xlogic_band3 band_in3 n31_n vdd 0 sg13g2_inv_1
Xlogic_band2 band_in2 n31 vdd 0 sg13g2_inv_1
Xlogic_band1 band_in1 0 vdd 0 sg13g2_inv_1
Xlogic_band0 band_in0 vdd vdd 0 sg13g2_inv_1

* reset pin, asserted once the wrong-state start has been watched
Vrst rst_source 0 pwl(0 {vdd} 33n {vdd} 33.1n 0 34n 0 34.1n {vdd})
Rrst rst_source rst_n 1k

* wrong start state
* The ring starts in 10101110 (q0 first) with rst_n high. That state lies on a wrong cycle of a
* plain twisted ring and is among the slowest to reach the counting cycle here (11 clocks).
* The static flip-flops and latches start at n31 = 0 and band 6.
.ic v(xswallow.q0)={vdd} v(xswallow.xstage0.qb)=0
.ic v(xswallow.q1)=0 v(xswallow.xstage1.qb)={vdd}
.ic v(xswallow.q2)={vdd} v(xswallow.xstage2.qb)=0
.ic v(xswallow.q3)=0 v(xswallow.xstage3.qb)={vdd}
.ic v(xswallow.q4)={vdd} v(xswallow.xstage4.qb)=0
.ic v(xswallow.q5)={vdd} v(xswallow.xstage5.qb)=0
.ic v(xswallow.q6)={vdd} v(xswallow.xstage6.qb)=0
.ic v(xswallow.q7)=0 v(xswallow.xstage7.qb)={vdd}
.ic v(xswallow.sync1)={vdd} v(xswallow.xsync1.qb)=0
.ic v(xswallow.run)={vdd} v(xswallow.xsync2.qb)=0
.ic v(mc)=0 v(xswallow.xswallow_flop.qb)={vdd}
.ic v(xswallow.n31_latched)=0 v(xswallow.n31_latched_n)={vdd} v(xswallow.xlatch_n31.net5)=0
+ v(xswallow.xlatch_n31.net2)={vdd} v(xswallow.xlatch_n31.net1)={vdd}
+ v(xswallow.xlatch_n31.net4)=0 v(xswallow.xlatch_n31.net6)={vdd}
.ic v(xswallow.band_early)=0 v(xswallow.xband_flop.qb)={vdd}
.ic v(xswallow.band_armed)=0 v(xswallow.xband_arm.qb)={vdd}
.ic v(xswallow.pending0)=0 v(xswallow.pending0_n)={vdd} v(xswallow.xpending0.net5)=0
+ v(xswallow.xpending0.net2)={vdd} v(xswallow.xpending0.net1)={vdd}
+ v(xswallow.xpending0.net4)=0 v(xswallow.xpending0.net6)={vdd}
.ic v(xswallow.pending1)={vdd} v(xswallow.pending1_n)=0 v(xswallow.xpending1.net5)={vdd}
+ v(xswallow.xpending1.net2)=0 v(xswallow.xpending1.net1)=0
+ v(xswallow.xpending1.net4)={vdd} v(xswallow.xpending1.net6)=0
.ic v(xswallow.pending2)={vdd} v(xswallow.pending2_n)=0 v(xswallow.xpending2.net5)={vdd}
+ v(xswallow.xpending2.net2)=0 v(xswallow.xpending2.net1)=0
+ v(xswallow.xpending2.net4)={vdd} v(xswallow.xpending2.net6)=0
.ic v(xswallow.pending3)=0 v(xswallow.pending3_n)={vdd} v(xswallow.xpending3.net5)=0
+ v(xswallow.xpending3.net2)={vdd} v(xswallow.xpending3.net1)={vdd}
+ v(xswallow.xpending3.net4)=0 v(xswallow.xpending3.net6)={vdd}
.ic v(band0)=0 v(xswallow.xlatch_band0.s)={vdd}
.ic v(band1)={vdd} v(xswallow.xlatch_band1.s)=0
.ic v(band2)={vdd} v(xswallow.xlatch_band2.s)=0
.ic v(band3)=0 v(xswallow.xlatch_band3.s)={vdd}
.ic v(phase)=0

.option method=trap
.tran 6.67p 107n

.control
run

let supply = v(vdd_swallow)[0]
let half = supply / 2
let t_assert = 33.05e-9
let t_release = 34.05e-9
let period = 10e-9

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
* The counter counts right from the first edge after which every period up to the reset is
* 30 cycles of 3.00 GHz within 0.01 cycle, with at least two such periods. Those periods also
* give ratio30, the swallow power and the duty cycle.
let before = 0
while before < count
  if edges[before] > t_assert
    break
  end
  let before = before + 1
end
let first_good = -1
let k = before - 3
while k >= 0
  let good = 1
  let j = k
  while j < before - 1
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
let ratio30 = (edges[before-1] - edges[first_good]) / (before - 1 - first_good) * 3.0e9
let good_start = edges[first_good]
let good_end = edges[before-1]
let good_last = edges[before-2]

* edges after the reset
let after = before
while after < count
  if edges[after] > t_release
    break
  end
  let after = after + 1
end
if count - after < 8
  echo "divider: fewer than 8 fb edges after the reset"
  quit 1
end
let r1 = edges[after]
let r2 = edges[after+1]
let r3 = edges[after+2]
let r4 = edges[after+3]
let r5 = edges[after+4]
let r6 = edges[after+5]
let r7 = edges[after+6]
let r8 = edges[after+7]

* the logic stand-in must present the hops at r3 and r6
let n31_up_before = -1
let n31_up_after = -1
let n31_down_before = -1
let n31_down_after = -1
let at_point = r3 - 0.5e-9
meas tran n31_up_before find v(n31) at=$&at_point
let at_point = r3 + 2e-9
meas tran n31_up_after find v(n31) at=$&at_point
let at_point = r6 - 0.5e-9
meas tran n31_down_before find v(n31) at=$&at_point
let at_point = r6 + 2e-9
meas tran n31_down_after find v(n31) at=$&at_point
if n31_up_before > half or n31_up_after < half or n31_down_before < half or n31_down_after > half
  echo "divider: the hops were not presented at the third and sixth compare edges"
  quit 1
end

* band must move at r4 and r7, not earlier
let band3_up_before = -1
let band3_up_after = -1
let band3_down_before = -1
let band3_down_after = -1
let at_point = r4 - 0.5e-9
meas tran band3_up_before find v(band3) at=$&at_point
let at_point = r4 + 2e-9
meas tran band3_up_after find v(band3) at=$&at_point
let at_point = r7 - 0.5e-9
meas tran band3_down_before find v(band3) at=$&at_point
let at_point = r7 + 2e-9
meas tran band3_down_after find v(band3) at=$&at_point
if band3_up_before > half or band3_up_after < half or band3_down_before < half or band3_down_after > half
  echo "divider: band did not change at the compare edge after the reload"
  quit 1
end

* band against the compare edge
let t_band3_up = -1
let t_band3_down = -1
meas tran t_band3_up when v(band3)=$&half rise=1 td=$&r3
meas tran t_band3_down when v(band3)=$&half fall=1 td=$&r6
if t_band3_up < r4 - 1e-9 or t_band3_down < r7 - 1e-9
  echo "divider: band3 edges not found"
  quit 1
end

* n31 at the reload
let t_reload_up = -1
let t_count_up = -1
meas tran t_reload_up when v(fb)=$&half fall=1 td=$&r3
meas tran t_count_up when v(xswallow.n31_latched)=$&half rise=1 td=$&t_release
if t_reload_up < r3 or t_count_up < t_reload_up or t_count_up > r4
  echo "divider: n31 was not taken at the reload after r3"
  quit 1
end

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
let ratio31 = (r6 - r5) * 3.1e9
let before_up_ps = (r4 - r3 - period) * 1e12
let hop_up_ps = (r5 - r4 - period) * 1e12
let before_down_ps = (r7 - r6 - period) * 1e12
let hop_down_ps = (r8 - r7 - period) * 1e12
let hop_step_ps = max(abs(hop_up_ps), abs(hop_down_ps))
let hop_step_ps = max(hop_step_ps, abs(before_up_ps))
let hop_step_ps = max(hop_step_ps, abs(before_down_ps))
let band_after_fb_ps = (t_band3_up - r4) * 1e12
let band_after_fb_down_ps = (t_band3_down - r7) * 1e12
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
.end

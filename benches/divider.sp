Dipra divider bench: presc and swallow from a 3.0 GHz tank, N = 30 then 31

* supplies, swallow on its own for the power figure
Vdd_analog vdd 0 {vdd}
Vdd_swallow vdd_swallow 0 {vdd}

* bias for the presc tail
* The other outputs see resistors that drop about 0.3 to 0.5 V, standing in for their diode loads.
Xbias vdd 0 0 icp ivco icml ibuf vmid bias
Rload_icp vdd icp 30k
Rload_ivco vdd ivco 3k
Rload_ibuf ibuf 0 10k

* tank at 3.0 GHz, 0.3 V peak a side around vdd/2, 50 Ohm a side
Vtank_p tank_p 0 sin({vdd/2} 0.3 3.0g 0 0 0)
Vtank_n tank_n 0 sin({vdd/2} 0.3 3.0g 0 0 180)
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

* controls
* n31 and band_in move to 1 and 5 in fb's fourth high phase, so they are taken at the fourth reload
Vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
Vn31 n31 0 pwl(0 0 33n 0 33.1n {vdd})
Vband_in0 band_in0 0 pwl(0 0 33n 0 33.1n {vdd})
Vband_in1 band_in1 0 0
Vband_in2 band_in2 0 pwl(0 0 33n 0 33.1n {vdd})
Vband_in3 band_in3 0 0

.option method=trap
.tran 6.67p 75n

.control
run

* fb edges: periods 1 to 3 at N = 30, the fourth takes the reload, 5 to 7 at N = 31
let supply = v(vdd_swallow)[0]
let half = supply / 2
let t_rise1 = -1
let t_fall1 = -1
let t_rise4 = -1
let t_reload = -1
let t_rise5 = -1
let t_rise8 = -1
meas tran t_rise1 when v(fb)=$&half rise=1
meas tran t_fall1 when v(fb)=$&half fall=1
meas tran t_rise4 when v(fb)=$&half rise=4
meas tran t_reload when v(fb)=$&half fall=4
meas tran t_rise5 when v(fb)=$&half rise=5
meas tran t_rise8 when v(fb)=$&half rise=8
if t_rise1 < 0 or t_fall1 < 0 or t_rise4 < 0 or t_reload < 0 or t_rise5 < 0 or t_rise8 < 0
  echo "divider: an fb edge is missing"
  quit 1
end
if t_rise4 > 33e-9 or t_reload < 33.1e-9
  echo "divider: n31 did not change in the fourth high phase of fb"
  quit 1
end

* latched outputs at the reload
let t_band0 = -1
let t_band2 = -1
let t_count = -1
meas tran t_band0 when v(band0)=$&half rise=1
meas tran t_band2 when v(band2)=$&half rise=1
meas tran t_count when v(xswallow.n31_latched)=$&half rise=1
if t_band0 < 0 or t_band2 < 0 or t_count < 0
  echo "divider: a latched output did not change"
  quit 1
end
if t_band0 < t_reload or t_count < t_reload or t_band0 > t_rise5 or t_count > t_rise5
  echo "divider: a latched output changed away from the reload"
  quit 1
end

* swallow supply over the N = 30 periods
let i_swallow = 1
meas tran i_swallow avg i(Vdd_swallow) from=t_rise1 to=t_rise4
if i_swallow >= 0
  echo "divider: swallow supply current not measured"
  quit 1
end

let ratio30 = (t_rise4 - t_rise1) / 3 * 3.0e9
let ratio_reload = (t_rise5 - t_rise4) * 3.0e9
let ratio31 = (t_rise8 - t_rise5) / 3 * 3.0e9
let latch_skew_ps = abs(t_band0 - t_count) * 1e12
let duty_pct = (t_fall1 - t_rise1) / ((t_rise4 - t_rise1) / 3) * 100
let power_uw = -i_swallow * supply * 1e6
let reload_delay_ps = (t_band0 - t_reload) * 1e12
echo "ratio30 = $&ratio30"
echo "ratio31 = $&ratio31"
echo "ratio_reload = $&ratio_reload"
echo "latch_skew_ps = $&latch_skew_ps"
echo "duty_pct = $&duty_pct"
echo "power_uw = $&power_uw"
echo "reload_delay_ps = $&reload_delay_ps"
.endc
.end

startup: oscillator start-up from rest, band 0, prescaler dividing
.option method=trap

* supplies
Vdd vdd 0 {vdd}
Vddvco vddvco 0 {vdd}

* The run starts from the DC operating point with pd low. The bias block alone takes far longer
* than this run to come up from a pd release, so a release here would not reach the tank.
Vpd pd 0 0

* bias, pump reference parked on a resistor
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Ricp vdd icp 60k
Cw_ivco ivco 0 20f
Cw_icml icml 0 20f
Cw_ibuf ibuf 0 20f
Cw_vmid vmid 0 30f

* band 0, tune at the window's low end
Vband band 0 0
Rband0 band b0 100
Rband1 band b1 100
Rband2 band b2 100
Rband3 band b3 100
Cw_b0 b0 0 30f
Cw_b1 b1 0 30f
Cw_b2 b2 0 30f
Cw_b3 b3 0 30f
Vtune tunesrc 0 0.3
Rtune tunesrc vtune 100
Cw_vtune vtune 0 30f

* oscillator and coil
Xvco vddvco 0 pd vtune b0 b1 b2 b3 tp tn ivco vco
Xcoil tp tn 0 coil
Cw_tp tp 0 15f
Cw_tn tn 0 15f

* tank noise
* ngspice's devices are silent in a transient, so a seeded random current across the tank stands in
* for the noise that starts a real oscillator. 4 uA every 10 ps is the thermal noise of about 18 mS,
* twice the tank's own loss, to count the core's channel noise as well.
Inoise tp tn dc 0 trrandom(2 10p 0 4u 0)

* prescaler dividing by 2, output buffer into the converter's clock load
Vmc mc 0 0
Xpresc vdd 0 pd tp tn mc pclk icml presc
Cw_pclk pclk 0 10f
Cpclk_load pclk 0 20f
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf
Cclk_p clkp 0 300f
Cclk_n clkn 0 300f

.control
set noaskquit
tran 6p 25n 0 6p
let vd = v(tp) - v(tn)

* settled amplitude over the last 3 ns
let vmax = 0
let vmin = 0
meas tran vmax max vd from=22n to=25n
meas tran vmin min vd from=22n to=25n
let amp = (vmax - vmin)/2
let idd_avg = 0
meas tran idd_avg avg i(Vddvco) from=22n to=25n
if amp < 0.05
  echo "startup: no oscillation at the end of the run"
  quit 1
end
if idd_avg >= 0
  echo "startup: supply current not measured"
  quit 1
end

* envelope crossings
let level_lo = 0.001
let level_hi = 0.1
let level_90 = 0.9*amp
let t_lo = -1
let t_hi = -1
let t_90 = -1
meas tran t_lo when vd=$&level_lo rise=1
meas tran t_hi when vd=$&level_hi rise=1
meas tran t_90 when vd=$&level_90 rise=1
if t_lo <= 0 or t_hi <= t_lo or t_90 < t_hi
  echo "startup: envelope crossings not found"
  quit 1
end

* oscillator and prescaler periods over the last 3 ns
let t1 = -1
let t2 = -1
let p1 = -1
let p2 = -1
meas tran t1 when vd=0 rise=1 td=22n
meas tran t2 when vd=0 rise=7 td=22n
let half = v(vdd)[0]/2
meas tran p1 when v(pclk)=$&half rise=1 td=21n
meas tran p2 when v(pclk)=$&half rise=3 td=21n
if t1 < 0 or t2 <= t1 or p1 < 0 or p2 <= p1
  echo "startup: oscillator or prescaler edges not found"
  quit 1
end
let freq = 6/(t2 - t1)
let ratio = (p2 - p1)/2*freq

* figures
let value = amp*1e3
echo "amp_mv = $&value"
let value = t_90*1e9
echo "time_ns = $&value"
let value = ln(level_hi/level_lo)/(t_hi - t_lo)*1e-9
echo "growth_per_ns = $&value"
let value = freq/1e9
echo "freq_ghz = $&value"
echo "presc_ratio = $&ratio"
let value = -idd_avg*1e3
echo "idd_ma = $&value"
.endc
.end

* Band change at mid window: frequencies before and after, settling, prescaler delay
* bands.spice sets the band sources and the band edge (tband_value, tstop_value).
.include osc_tank.cir
.include bands.spice
Vtune tune_src 0 {vdd/2}

Cpclk_swallow pclk 0 20f

.control
set noaskquit
tran 6p $&tstop_value 0 6p
let vd = v(tp) - v(tn)
let half = v(vdd)[0]/2
let failed = 0

* frequency just before the band edge and at the end of the run, 30 ns after it
let t1 = -1
let t2 = -1
let before = tband_value - 2.8e-9
meas tran t1 when vd=0 rise=1 td=$&before
meas tran t2 when vd=0 rise=7 td=$&before
let tail = tstop_value - 2.8e-9
let t3 = -1
let t4 = -1
meas tran t3 when vd=0 rise=1 td=$&tail
meas tran t4 when vd=0 rise=7 td=$&tail
if t1 < 0 or t2 > tband_value or t3 < 0 or t4 < t3
  echo "osc_bands: no steady oscillation around the band edge"
  quit 1
end
let fold = 6/(t2 - t1)
let fnew = 6/(t4 - t3)

* The frequency jumps at the band edge and then creeps for tens of ns while the varactor
* gates relax, and the creep holds most of the phase. band_settle is therefore the time
* constant of the exponential with the same phase: the area between the frequency and its
* final value, from whole cycles counted between a crossing before the edge and the end.
let t_a = -1
let t_b = -1
meas tran t_a when vd=0 rise=last to=$&tband_value
meas tran t_b when vd=0 rise=1 td=$&tail
if t_a < 0 or t_b < 0
  echo "osc_bands: no crossings around the band edge"
  quit 1
end
let start = t_a + 1e-12
let count = 0
let t_k = t_a
while t_k < t_b - 1e-12
  let count = count + 1
  let t_k = -1
  meas tran t_k when vd=0 rise=$&count td=$&start
  if t_k < 0 or count > 1000
    echo "osc_bands: cycle count failed"
    quit 1
  end
end
let area = count - fold*(tband_value - t_a) - fnew*(t_b - tband_value)
let band_settle = area/(fold - fnew)
if band_settle <= 0 or band_settle > 20e-9
  echo "osc_bands: band change settling out of range"
  quit 1
end

* prescaler delay: tank crossing to its latch, latch to its CMOS output
* Each step is taken from the latest edge before the next one. The latch must settle within
* half a tank period to divide at all, so its crossing is never more than one tank crossing late.
let pclk_rise = -1
meas tran pclk_rise when v(pclk)=$&half rise=last
let vap = v(xpresc.ap) - v(xpresc.an)
let ap_cross = -1
meas tran ap_cross when vap=0 rise=last to=$&pclk_rise
let tank_cross = -1
meas tran tank_cross when vd=0 cross=last to=$&ap_cross
if pclk_rise < 6e-9 or ap_cross < 0 or tank_cross < 0
  echo "osc_bands: prescaler edges not found"
  quit 1
end
let presc_delay = pclk_rise - tank_cross
echo "bands $&fold $&fnew $&band_settle" > bands.txt
echo "presc $&tank_cross $&ap_cross $&pclk_rise $&presc_delay" >> bands.txt
.endc

* Tune curve of one band from 0 V to vdd in transient, optionally a band change and a second curve
* curve.spice sets the band and tune sources and the timing: the first series of levels starts at
* first_value, one every dwell_value, count_value of them; with band_edge_value above 0 the band
* changes there and the second series (count2_value levels) starts at second_value.
.include osc_tank.cir
.include curve.spice

.control
set noaskquit
tran 6p $&tstop_value 0 6p
let vd = v(tp) - v(tn)
let half = v(vdd)[0]/2
let failed = 0

* three periods at the end of each level
* A vector of one would be a scalar, which can't be indexed, so it has a spare element.
let total = count_value + count2_value
let freq = vector(total + 1)*0
let k = 0
while k < total
  let stop = first_value + (k + 1)*dwell_value
  if k >= count_value
    let stop = second_value + (k - count_value + 1)*dwell_value
  end
  let start = stop - 1.45e-9
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=$&start
  meas tran t2 when vd=0 rise=4 td=$&start
  let amp = 0
  if t1 > 0 and t2 > t1 and t2 < stop + 0.1e-9
    meas tran amp pp vd from=$&t1 to=$&t2
    let freq[k] = 3/(t2 - t1)
  end
  if amp < 0.2 or freq[k] < 1e9
    echo "osc_curve: no steady oscillation at level $&k"
    let failed = failed + 1
  end
  let k = k + 1
end
if failed > 0
  quit 1
end

* tune-port charge of the steps from 0.3 V up to vdd - 0.3 V, to the end of that level
let ctune = 0
if ctune_from_value >= 0
  let ta = first_value + ctune_from_value*dwell_value
  let tb = first_value + (ctune_to_value + 1)*dwell_value
  let qtune = 0
  meas tran qtune integ i(Vtune) from=$&ta to=$&tb
  let ctune = -qtune/(v(vdd)[0] - 0.6)
  if ctune < 1e-13 or ctune > 5e-12
    echo "osc_curve: tune-port capacitance out of range"
    quit 1
  end
end
echo "ctune $&ctune" > curve.txt
let levels = freq[0,total - 1]
echo "levels $&levels" >> curve.txt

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
  echo "osc_curve: prescaler edges not found"
  quit 1
end
let presc_delay = pclk_rise - tank_cross
echo "presc $&tank_cross $&ap_cross $&pclk_rise $&presc_delay" >> curve.txt

if band_edge_value <= 0
  quit 0
end

* Band change at vdd/2: the frequency jumps and then creeps for tens of ns while the
* varactor and NMOS gates relax, and the creep holds most of the phase. band_settle is the
* time constant of the exponential with the same phase: the area between the frequency and
* its final value, from whole cycles counted between a crossing before the edge and the end
* of the wait. fold is the last level of the first series, at vdd/2 in the old band.
let fold = freq[count_value - 1]
let tail = second_value - 2.8e-9
let t3 = -1
let t4 = -1
meas tran t3 when vd=0 rise=1 td=$&tail
meas tran t4 when vd=0 rise=7 td=$&tail
let t_a = -1
meas tran t_a when vd=0 rise=last to=$&band_edge_value
if t3 < 0 or t4 < t3 or t4 > second_value or t_a < 0
  echo "osc_curve: no steady oscillation around the band edge"
  quit 1
end
let fnew = 6/(t4 - t3)
let t_b = t3
let start = t_a + 1e-12
let count = 0
let t_k = t_a
while t_k < t_b - 1e-12
  let count = count + 1
  let t_k = -1
  meas tran t_k when vd=0 rise=$&count td=$&start
  if t_k < 0 or count > 1000
    echo "osc_curve: cycle count failed"
    quit 1
  end
end
let area = count - fold*(band_edge_value - t_a) - fnew*(t_b - band_edge_value)
let band_settle = area/(fold - fnew)
if band_settle <= 0 or band_settle > 20e-9
  echo "osc_curve: band change settling out of range"
  quit 1
end
echo "bands $&fold $&fnew $&band_settle" >> curve.txt
.endc

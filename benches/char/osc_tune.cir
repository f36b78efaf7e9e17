* Tune-port capacitance by the osc bench's ramp, then the frequency at each tune level
* tune.spice sets the band sources and the tune source: the ramp from 0.3 V to vdd - 0.3 V
* over 6 ns to 12 ns, then a new level at 24.5 ns and every 5.8 ns after it.
.include osc_tank.cir
.include tune.spice

.control
set noaskquit
tran 6p 60n 0 6p
let vd = v(tp) - v(tn)

* charge between rising crossings that bracket the ramp and 12 ns of gate relaxation
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=5.5n
meas tran tb when vd=0 rise=1 td=24n
if ta < 0 or tb <= ta
  echo "osc_tune: no oscillation around the ramp"
  quit 1
end
let qtune = 0
meas tran qtune integ i(Vtune) from=$&ta to=$&tb
let ctune = -qtune/(v(vdd)[0] - 0.6)
if ctune < 1e-13 or ctune > 5e-12
  echo "osc_tune: tune-port capacitance out of range"
  quit 1
end

* six periods in each window
let freq = vector(7)*0
let failed = 0
foreach l 0 1 2 3 4 5 6
  let start = 22e-9
  if $l > 0
    let start = 24.5e-9 + ($l - 1)*5.8e-9 + 3.5e-9
  end
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=$&start
  meas tran t2 when vd=0 rise=7 td=$&start
  let amp = 0
  if t1 > 0 and t2 > t1
    meas tran amp pp vd from=$&t1 to=$&t2
    let freq[$l] = 6/(t2 - t1)
  end
  if amp < 0.2 or freq[$l] < 1e9
    echo "osc_tune: no steady oscillation in window $l"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end
echo "ctune $&ctune" > tune.txt
echo "levels $&freq" >> tune.txt
.endc

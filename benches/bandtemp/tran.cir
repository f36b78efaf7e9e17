* Frequency in each state of a band and tune sequence
* states.spice holds the band and tune sources and the timing: the first window opens at
* tfirst, state k > 0 starts at tfirst + 2.4 ns + (k - 1)*(twait + 2.4 ns) and is measured from
* twait after its start.
.include tank.cir
.include states.spice

* A short current pulse tips the tank off its balanced operating point.
Ikick 0 tp pwl(0 0 50p 0 100p 1m 150p 0)
.option method=trap klu

.control
set noaskquit
tran 6p $&tstop 0 6p
let vd = v(tp) - v(tn)
let freq = vector(nstates)*0
let failed = 0

* five periods a window
let k = 0
while k < nstates
  let start = tfirst
  if k > 0
    let start = tfirst + 2.4e-9 + (k - 1)*(twait + 2.4e-9) + twait
  end
  let finish = start + 2.4e-9
  let t1 = -1
  let t2 = -1
  meas tran t1 when vd=0 rise=1 td=$&start
  meas tran t2 when vd=0 rise=6 td=$&start
  let swing = 0
  if t1 > 0 and t2 > t1 and t2 < finish
    meas tran swing pp vd from=$&t1 to=$&t2
    let freq[k] = 5/(t2 - t1)
  end
  if swing < 0.2
    echo "bandtemp: no steady oscillation in state $&k"
    let failed = failed + 1
  end
  let k = k + 1
end
if failed > 0
  quit 1
end
echo "tran $&freq" > tran.txt
.endc

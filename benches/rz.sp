rz: zero-resistor array and loop filter capacitors
.param state=0 level=1 qrun=0
.option method=trap

* supplies and bandwidth code
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbw1 bw1 0 {state >= 1 ? vdd : 0}
Vbw2 bw2 0 {state >= 2 ? vdd : 0}
Vbw3 bw3 0 {state >= 3 ? vdd : 0}
Vbw4 bw4 0 {state >= 4 ? vdd : 0}
Vbw5 bw5 0 {state >= 5 ? vdd : 0}
Vbw6 bw6 0 {state >= 6 ? vdd : 0}

* tune drive at 0.3 V, vdd/2 or vdd-0.3 V
* The Rz copy has cz held at the same DC level, so the current leaving its cz pin is the
* resistor current alone and the array's own capacitance to vss drops out. The filter copy
* gives Cz from the current into lfcaps.
.param tunedc = {0.3 + level*(vdd/2 - 0.3)}
* The AC copies are left out of the charge runs, which need only their own copy.
.if (qrun == 0)
Vtune tune 0 dc {tunedc} ac 1
Vczhold czheld 0 dc {tunedc}
Vrzsense czrz czheld 0
Xrz vdd vss bw1 bw2 bw3 bw4 bw5 bw6 tune czrz rzarray

Vczsense cz czcaps 0
Xfilter vdd vss bw1 bw2 bw3 bw4 bw5 bw6 tune cz rzarray
Xcaps vss czcaps tune lfcaps

* known answers for the Rz and Cz formulas
Vkt kt 0 dc {tunedc} ac 1
Vkheld kheld 0 dc {tunedc}
Vkrsense kr kheld 0
Rkr kt kr 10k
Vkcsense kc kcaps 0
Rkc kt kc 10k
Ckc kcaps 0 10p
.endif

* whole cpf with the pump off and hold open, for the capacitance it puts on vtune
Vcpfsense tune vtune 0
Vmid vmid 0 {vdd/2}
Iicp icp 0 10u
Vlow low 0 0
Vhigh high 0 {vdd}
* Its operating point is slow to find, so it is in the netlist only for the one run that uses it.
.if (state + abs(level - 1) + qrun == 0)
Xcpf vdd vss low high low high bw1 bw2 bw3 bw4 bw5 bw6 low low vmid icp vtune cpf
.else
Rcpfopen vtune 0 1g
.endif

* switch charge copy
* Both tune and cz are held at the level, so the current out of the tune source is the
* charge that a bw step sends toward vtune, and what lands on the cz side goes to its own
* source. In the filter 25 pF of Cz holds cz almost as firmly.
.if (qrun == 1)
Vqtune qtune 0 {tunedc}
Vqcz qcz 0 {tunedc}
Xq vdd vss qbw1 qbw2 qbw3 qbw4 qbw5 qbw6 qtune qcz rzarray

* bw steps up one bit a window from 5 ns, then down, 20 ns apart
* Each bit comes from a kit inverter pair, the last one standing in for the logic's output.
Vqin1 qin1 0 pwl(0 0 5n 0 5.1n {vdd} 225n {vdd} 225.1n 0)
Vqin2 qin2 0 pwl(0 0 25n 0 25.1n {vdd} 205n {vdd} 205.1n 0)
Vqin3 qin3 0 pwl(0 0 45n 0 45.1n {vdd} 185n {vdd} 185.1n 0)
Vqin4 qin4 0 pwl(0 0 65n 0 65.1n {vdd} 165n {vdd} 165.1n 0)
Vqin5 qin5 0 pwl(0 0 85n 0 85.1n {vdd} 145n {vdd} 145.1n 0)
Vqin6 qin6 0 pwl(0 0 105n 0 105.1n {vdd} 125n {vdd} 125.1n 0)
Xqa1 qinv1 qin1 vdd vss sg13g2_inv_1
Xqb1 qbw1 qinv1 vdd vss sg13g2_inv_1
Xqa2 qinv2 qin2 vdd vss sg13g2_inv_1
Xqb2 qbw2 qinv2 vdd vss sg13g2_inv_1
Xqa3 qinv3 qin3 vdd vss sg13g2_inv_1
Xqb3 qbw3 qinv3 vdd vss sg13g2_inv_1
Xqa4 qinv4 qin4 vdd vss sg13g2_inv_1
Xqb4 qbw4 qinv4 vdd vss sg13g2_inv_1
Xqa5 qinv5 qin5 vdd vss sg13g2_inv_1
Xqb5 qbw5 qinv5 vdd vss sg13g2_inv_1
Xqa6 qinv6 qin6 vdd vss sg13g2_inv_1
Xqb6 qbw6 qinv6 vdd vss sg13g2_inv_1

* known charges for the window check
* A step of A volts on 1 fF in window 2 and one of B volts in window 9 give A and B fC on
* qcal. The pairs differ by level, so the worst comes late at 0.3 V, early at vdd/2 and
* late again at vdd - 0.3 V, with both signs.
.param cala = {level == 0 ? 0.5 : (level == 1 ? -1.5 : -0.25)}
.param calb = {level == 0 ? -1.0 : (level == 1 ? 0.75 : 1.25)}
Vqkick qkick 0 pwl(0 0 46n 0 46.1n {cala} 186n {cala} 186.1n {cala + calb})
Cqcal qkick qcal 1f
Vqcal qcal 0 0
.endif

.control
set noaskquit
set freq = 1e6
let failed = 0
let rzall = vector(21)*0
let rzrun = 0
let czrun = 0
let czmid = 0
let cpmid = 0

* Rz and Cz in every state and level
foreach s 0 1 2 3 4 5 6
  foreach l 0 1 2
    alterparam state = $s
    alterparam level = $l
    alterparam qrun = 0
    reset
    setplot const
    let rzrun = 0
    let czrun = 0
    ac lin 1 $freq $freq
    let const.rzrun = real(v(tune)/i(vrzsense))
    let const.czrun = imag(i(vczsense)/v(czcaps))/(2*pi*$freq)
    if const.rzrun > 100 and const.rzrun < 1e6 and const.czrun > 1e-12 and const.czrun < 1e-10
      let const.rzall[3*$s + $l] = const.rzrun
    else
      echo "rz: no valid impedance in state $s at level $l"
      let const.failed = 1
    end

    if $s = 0 and $l = 1
      let rknown = real(v(kt)/i(vkrsense))
      let cknown = imag(i(vkcsense)/v(kcaps))/(2*pi*$freq)
      if abs(rknown/10e3 - 1) > 1e-3 or abs(cknown/10e-12 - 1) > 1e-3
        echo "rz: the formulas read 10 kOhm as $&rknown and 10 pF as $&cknown"
        let const.failed = 1
      end
      let const.czmid = const.czrun
      ac lin 1 100e6 100e6
      let series = 1/(const.rzrun + 1/j(2*pi*100e6*const.czmid))
      let const.cpmid = imag(i(vcpfsense)/v(vtune) - series)/(2*pi*100e6)
    end
  end
end

* tracking error
* The same loop first reads two made-up tables, one with its worst (4 %) after a smaller
* error and one with its worst (6 %) before a smaller one, then the measured table.
setplot const
let table = vector(63)*0
foreach s 0 1 2 3 4 5 6
  foreach l 0 1 2
    let table[3*$s + $l] = 10e3/2^($s/2)
    let table[21 + 3*$s + $l] = 10e3/2^($s/2)
    let table[42 + 3*$s + $l] = rzall[3*$s + $l]
  end
end
let table[6] = table[6]*0.97
let table[17] = table[17]*1.04
let table[24] = table[24]*0.94
let table[40] = table[40]*1.02
let picks = vector(3)*0
foreach b 0 1 2
  foreach s 0 1 2 3 4 5 6
    foreach l 0 1 2
      let err = abs(table[21*$b + 3*$s + $l]*2^($s/2)/table[21*$b + $l] - 1)*100
      if err > picks[$b]
        let picks[$b] = err
      end
    end
  end
end
let pickfirst = picks[0]
let picksecond = picks[1]
if abs(pickfirst - 4) > 1e-6 or abs(picksecond - 6) > 1e-6
  echo "rz: the made-up tables give $&pickfirst and $&picksecond % against 4 and 6"
  let failed = 1
end
let worst = picks[2]

* switch charge, worst single step
let qworst = 0
let calworst = 0
let calpick = vector(3)*0
let calexpect = vector(12)*0
let points = 0
let tend = 0
foreach l 0 1 2
  alterparam state = 0
  alterparam level = $l
  alterparam qrun = 1
  reset
  setplot const
  let points = 0
  let tend = 0
  tran 10p 245n 0 0.5n
  let const.points = length(time)
  let const.tend = time[const.points - 1]
  if const.points < 500 or const.tend < 244e-9
    echo "rz: no whole charge run at level $l"
    let const.failed = 1
    break
  end

  * trapezoids between time points, each counted in the window that holds its middle
  let last = const.points - 1
  let before = time[0,last-1]
  let after = time[1,last]
  let middle = (before + after)/2
  let slice = (after - before)/2
  let qtrap = (i(vqtune)[0,last-1] + i(vqtune)[1,last])*slice
  let caltrap = (i(vqcal)[0,last-1] + i(vqcal)[1,last])*slice

  let const.calexpect = vector(12)*0
  if $l = 0
    let const.calexpect[2] = 0.5e-15
    let const.calexpect[9] = -1.0e-15
  end
  if $l = 1
    let const.calexpect[2] = -1.5e-15
    let const.calexpect[9] = 0.75e-15
  end
  if $l = 2
    let const.calexpect[2] = -0.25e-15
    let const.calexpect[9] = 1.25e-15
  end

  * The known charges read about 1 % low at this step limit, so they are allowed 2 %.
  let levelworst = 0
  let calmax = 0
  foreach w 0 1 2 3 4 5 6 7 8 9 10 11
    let start = 5e-9 + $w*20e-9
    let stop = start + 20e-9
    let inside = (middle ge start) and (middle lt stop)
    let qstep = mean(qtrap*inside)*last
    let qknown = mean(caltrap*inside)*last
    if abs(qstep) > 1e-13 or abs(qknown) > 1e-13
      echo "rz: charge out of range in window $w at level $l"
      let const.failed = 1
    end
    if abs(qknown - const.calexpect[$w]) > 0.02*abs(const.calexpect[$w]) + 0.005e-15
      echo "rz: window $w at level $l reads the known charge as $&qknown"
      let const.failed = 1
    end
    if abs(qstep) > abs(levelworst)
      let levelworst = qstep
    end
    if abs(qknown) > abs(calmax)
      let calmax = qknown
    end
  end
  let const.calpick[$l] = calmax
  if abs(levelworst) > abs(const.qworst)
    let const.qworst = levelworst
  end
  if abs(calmax) > abs(const.calworst)
    let const.calworst = calmax
  end
end

setplot const
if abs(calpick[0] + 1.0e-15) > 0.02e-15 or abs(calpick[1] + 1.5e-15) > 0.03e-15
  echo "rz: the known charges pick the wrong worst"
  let failed = 1
end
if abs(calpick[2] - 1.25e-15) > 0.025e-15 or abs(calworst + 1.5e-15) > 0.03e-15
  echo "rz: the known charges pick the wrong worst"
  let failed = 1
end
if failed > 0 or cpmid < 0.1e-12 or cpmid > 2e-12
  quit 1
end

foreach s 0 1 2 3 4 5 6
  let value = rzall[3*$s + 1]/1e3
  echo "rz_kohm_s$s = $&value"
end
echo "track_err_pct = $&worst"
let value = czmid*1e12
echo "cz_pf = $&value"
let value = cpmid*1e12
echo "cp_cpf_pf = $&value"
let value = qworst*1e15
echo "switch_q_fc = $&value"
.endc
.end

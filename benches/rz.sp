rz: zero-resistor array and loop filter capacitors
.param state=0 level=1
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
Vtune tune 0 dc {tunedc} ac 1
Vczhold czheld 0 dc {tunedc}
Vrzsense czrz czheld 0
Xrz vdd vss bw1 bw2 bw3 bw4 bw5 bw6 tune czrz rzarray

Vczsense cz czcaps 0
Xfilter vdd vss bw1 bw2 bw3 bw4 bw5 bw6 tune cz rzarray
Xcaps vss czcaps tune lfcaps

* whole cpf with the pump off and hold open, for the capacitance it puts on vtune
Vcpfsense tune vtune 0
Vmid vmid 0 {vdd/2}
Iicp icp 0 10u
Vlow low 0 0
Vhigh high 0 {vdd}
* Its operating point is slow to find, so it is in the netlist only for the one run that uses it.
.if (state + abs(level - 1) == 0)
Xcpf vdd vss low high low high bw1 bw2 bw3 bw4 bw5 bw6 low low vmid icp vtune cpf
.else
Rcpfopen vtune 0 1g
.endif

.control
set noaskquit
set freq = 1e6
let rzmid = vector(7)*0
let rzref = vector(3)*0
let worst = 0
let failed = 0
let czmid = 0
let cpmid = 0
let rzkeep = 0

foreach s 0 1 2 3 4 5 6
  foreach l 0 1 2
    alterparam state = $s
    alterparam level = $l
    reset
    ac lin 1 $freq $freq
    let rz = real(v(tune)/i(vrzsense))
    let cz = imag(i(vczsense)/v(czcaps))/(2*pi*$freq)
    if rz > 100 and rz < 1e6 and cz > 1e-12 and cz < 1e-10
      if $s = 0
        let const.rzref[$l] = rz
      end
      if $l = 1
        let const.rzmid[$s] = rz
      end
      let err = abs(rz*2^($s/2)/const.rzref[$l] - 1)*100
      if err > const.worst
        let const.worst = err
      end
      if $s = 0 and $l = 1
        let const.czmid = cz
        let const.rzkeep = rz
        ac lin 1 100e6 100e6
        let series = 1/(const.rzkeep + 1/j(2*pi*100e6*const.czmid))
        let const.cpmid = imag(i(vcpfsense)/v(vtune) - series)/(2*pi*100e6)
      end
    else
      echo "rz: no valid impedance in state $s at level $l"
      let const.failed = 1
    end
  end
end

setplot const
if failed > 0 or cpmid < 0.1e-12 or cpmid > 2e-12
  quit 1
end

foreach s 0 1 2 3 4 5 6
  let value = rzmid[$s]/1e3
  echo "rz_kohm_s$s = $&value"
end
echo "track_err_pct = $&worst"
let value = czmid*1e12
echo "cz_pf = $&value"
let value = cpmid*1e12
echo "cp_cpf_pf = $&value"
.endc
.end

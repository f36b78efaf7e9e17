* Pump current after each bw move of the sequencer, up held on and then dn held on

.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en_cp 0 {vdd}
Vhold hold 0 0

* up on for the first pass, dn on for the second
Vup up_src 0 pwl(0 {vdd} 6460n {vdd} 6460.05n 0)
Vupb upb_src 0 pwl(0 0 6460n 0 6460.05n {vdd})
Vdn dn_src 0 pwl(0 0 6460n 0 6460.05n {vdd})
Vdnb dnb_src 0 pwl(0 {vdd} 6460n {vdd} 6460.05n 0)
Rup up_src up 1k
Rupb upb_src upb 1k
Rdn dn_src dn 1k
Rdnb dnb_src dnb 1k

* each pass: 0 until 20 ns, 6 at 20 ns, 5 at 2420 ns, then one state down every 500 ns,
* and state 0 held 1.5 us
* The wide state keeps the long window that an earlier pump needed, whose legs' source
* gates started from off; this pump still read 253 ns for the move 0 to 6 at typ.
.include enable.spice
Rbw1 bw1_src bw1 1k
Rbw2 bw2_src bw2 1k
Rbw3 bw3_src bw3 1k
Rbw4 bw4_src bw4 1k
Rbw5 bw5_src bw5 1k
Rbw6 bw6_src bw6 1k

Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf
Vset set 0 {vdd/2}
Vprobe set vtune 0
.ic v(xcpf.cz)={vdd/2}

* Trapezoidal integration rang point to point by about 2 % on the held-tune current at
* slow and fast (2 ns largest step), so no window ever came within 1 %; Gear damps it.
.option method=gear
.control
set noaskquit
tran 10p 13020n 0 2n
let into = abs(i(vprobe))
let enable = vector(7)*0
let failed = 0
foreach pass 0 1
  foreach s 6 5 4 3 2 1 0
    let start = $pass*6500e-9 + 20e-9
    let length = 2400e-9
    if $s < 6
      let start = $pass*6500e-9 + 2420e-9 + (5 - $s)*500e-9
      let length = 500e-9
    end
    if $s = 0
      let length = 1500e-9
    end
    let stop = start + length
    let tail = stop - length/10
    let early = tail - length/10

    * the window must end settled: the last tenth moves by under 0.3 %
    let final = 0
    let previous = 0
    meas tran final avg into from=$&tail to=$&stop
    meas tran previous avg into from=$&early to=$&tail
    let error = abs(into - final)/final
    * a move that leaves the current within 1 % from the start counts as settled at once
    let last = -1
    let at_start = 1
    let just_after = start + 1e-12
    meas tran at_start find error at=$&just_after
    if at_start < 0.01
      let last = start
    else
      meas tran last when error=0.01 cross=last from=$&start to=$&tail
    end
    if final < 50e-6 or last < 0 or abs(previous - final) > 0.003*final
      echo "pump_enable: state $s not settled in its window (pass $pass)"
      let failed = failed + 1
    end
    let settle = last - start
    if settle > enable[$s]
      let enable[$s] = settle
    end
  end
end
if failed > 0
  echo "pump_enable: $&failed measures failed"
  quit 1
end
echo "enable $&enable" > pump_enable.txt
.endc

* Charge that each bw move of the sequencer leaves on the filter, pump idle, mid window

.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en_cp 0 {vdd}
Vhold hold 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* moves at 20 ns and every 30 ns: 0-6, 6-5, 5-4, 4-3, 3-2, 2-1, 1-0, 0-6, 6-0
.include stepq.spice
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

* oscillator's tune port as measured, top-level wire
Ctune vtune 0 {ctune}
Cw_vtune vtune 0 30f
.ic v(vtune)={vdd/2} v(xcpf.cz)={vdd/2}

.option method=trap
.control
set noaskquit
tran 10p 300n 0 1n
let charge = cz_value*v(xcpf.cz) + cp_value*v(vtune)
* A failed meas keeps the value of the last one that worked, so a window past the end of the run
* is caught by its time.
let stepq = vector(9)*0
let failed = 0
let run_end = time[length(time) - 1]
foreach k 0 1 2 3 4 5 6 7 8
  let edge = 20e-9 + $k*30e-9
  let early = edge - 9e-9
  let before = edge - 1e-9
  let after = edge + 25e-9
  let q_early = 1
  let q_before = 1
  let q_after = 1
  meas tran q_early find charge at=$&early
  meas tran q_before find charge at=$&before
  meas tran q_after find charge at=$&after
  * leakage taken from the 8 ns before the move
  let drift = (q_before - q_early)/8e-9
  let stepq[$k] = q_after - q_before - drift*26e-9
  let failed = failed + (abs(q_early) gt 0.5) + (abs(q_before) gt 0.5) + (abs(q_after) gt 0.5) + (after gt run_end)
end
if failed > 0
  echo "pump_stepq: $&failed measures failed"
  quit 1
end
echo "stepq $&stepq" > pump_stepq.txt
.endc

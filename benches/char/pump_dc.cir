* Pump currents into a held tune node over the grid and the seven states, the filter's own Cp

.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0

* bandwidth code from one swept level (state 0 to 6)
Vstate state 0 0
Bbw1 bw1 0 v = v(state) > 0.5 ? {vdd} : 0
Bbw2 bw2 0 v = v(state) > 1.5 ? {vdd} : 0
Bbw3 bw3 0 v = v(state) > 2.5 ? {vdd} : 0
Bbw4 bw4 0 v = v(state) > 3.5 ? {vdd} : 0
Bbw5 bw5 0 v = v(state) > 4.5 ? {vdd} : 0
Bbw6 bw6 0 v = v(state) > 5.5 ? {vdd} : 0

* steering inputs held through 1 kOhm
Vup up_src 0 0
Vupb upb_src 0 {vdd}
Vdn dn_src 0 0
Vdnb dnb_src 0 {vdd}
Rup up_src up 1k
Rupb upb_src upb 1k
Rdn dn_src dn 1k
Rdnb dnb_src dnb 1k
Ven en_cp 0 {vdd}
Vhold hold 0 0

* the pump's reference from the bias cell, as in the lock bench's settling run
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f

* tune node held at grid step k of vdd/12; the probe reads the current into it
Vgrid grid 0 6
Bset set 0 v = v(grid)*{vdd/12}
Vac set set_ac dc 0 ac 1
Vprobe set_ac vtune 0
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

.control
set noaskquit

* filter's own admittance at 100 MHz, state 0, mid window, pump idle
op
ac lin 1 100e6 100e6
let cpf_admittance = i(vprobe)/v(vtune)
let cpf_imag = imag(cpf_admittance)
set cpf_value = $&cpf_imag
rusage time

* up alone, then dn alone
alter vup dc = $&vdd_value
alter vupb dc = 0
dc vgrid 0 12 1 vstate 0 6 1
rusage time
wrdata pump_up.dat -i(vprobe)
alter vup dc = 0
alter vupb dc = $&vdd_value
alter vdn dc = $&vdd_value
alter vdnb dc = 0
dc vgrid 0 12 1 vstate 0 6 1
wrdata pump_dn.dat i(vprobe)
echo "cpf_imag_100mhz $cpf_value" > pump_dc.txt
.endc

* Charge per ps of phase offset at a free tune node, every state
* free.spice sets the up, upb, dn and dnb sources (both pulses pfd_reset long, one of them early
* by the state's offset), the bw sources and periods_value. Compare k is at 10 + 10 k ns, and bw
* moves on fb's falling edge 5 ns after compares 2, 5, 8 and so on.

.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en_cp 0 {vdd}
Vhold hold 0 0

* pulses through an inv_2 and an inv_4 as the PFD's own output stage drives them
.include free.spice
Xup_first up_n up_in vdd 0 sg13g2_inv_2
Xup_out up up_n vdd 0 sg13g2_inv_4
Xupb_first upb_n upb_in vdd 0 sg13g2_inv_2
Xupb_out upb upb_n vdd 0 sg13g2_inv_4
Xdn_first dn_n dn_in vdd 0 sg13g2_inv_2
Xdn_out dn dn_n vdd 0 sg13g2_inv_4
Xdnb_first dnb_n dnb_in vdd 0 sg13g2_inv_2
Xdnb_out dnb dnb_n vdd 0 sg13g2_inv_4
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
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

* A 0.1 ns step cap read the gains within 2 % of a 5 ps cap at a thirteenth of the CPU time, and
* 0.25 ns within 0.1 % of 0.1 ns with 38 % fewer time points (typ, hand runs).
.option method=trap
.control
set noaskquit
let tstop = 10e-9*periods_value + 5e-9
tran 10p $&tstop 0 0.25n
let charge = cz_value*v(xcpf.cz) + cp_value*v(vtune)

.endc
.include pump_free.ctl

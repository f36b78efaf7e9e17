* Drain-node charge sharing of one state, charge into a held tune node at every compare edge
* sharing.spice sets the up, upb, dn and dnb sources (both pulses pfd_reset long at zero offset
* from compare k at 5 + 10 k ns), the bw levels and the tune steps: vtune and Cz's node sit at
* vdd/2 for one period, step 0.3 V down on the falling edge at 10 ns and to 0.3 V above vdd/2
* at 30 ns. A second period at rest left every charge within 0.2 fC (state 5, typ).

.csparam vdd_value={vdd}
Vdd vdd 0 {vdd}
Vpd pd 0 0
Ven en_cp 0 {vdd}
Vhold hold 0 0

* pulses through an inv_2 and an inv_4 as the PFD's own output stage drives them
.include sharing.spice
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

Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Cw_icp icp 0 20f
Cw_vmid vmid 0 30f
Xcpf vdd 0 up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

* The tune node is held by Vset through the probe, and Cz's inner node by Vcz at the same level,
* so the filter carries no current when the level steps.
Vprobe set vtune 0

.control
set noaskquit
tran 10p 50n 0 0.1n
let into = -i(vprobe)
.endc
.include pump_sharing.ctl

* CML divide-by-2/3 prescaler

.subckt presc_latch vdd vss track hold dp dn qp qn bias
* 1.4 kOhm loads, 0.38 V swing at 270 uA
XRp vdd qp vss rppd w=1u l=5.2u
XRn vdd qn vss rppd w=1u l=5.2u

* Junctions of multi-finger devices: outer diffusions 0.34u long, shared inner ones 0.38u,
* each strip's perimeter 2*(finger width + length), as in the kit cells.

* six 50 uA mirror units, long for a 0.15 V drain floor
XMtail tail bias vss vss sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* clock pair, smallest that steers fully with 0.2 V peak at the tank
XMtrack track_node track tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMhold hold_node hold tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* sampling pair, wide for a latch gain of 2
XMdp qn dp track_node vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMdn qp dn track_node vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* regenerative pair, two thirds of the sampling pair
XMxp qn qp hold_node vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMxn qp qn hold_node vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends presc_latch

.subckt presc_retime_latch vdd vss track hold dp dn qp qn bias
* 6 kOhm loads, 0.3 V swing at 50 uA
XRp vdd qp vss rppd w=0.5u l=11.5u
XRn vdd qn vss rppd w=0.5u l=11.5u

* one 50 uA mirror unit, it runs at the output rate
XMtail tail bias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* minimum useful pairs to keep the load on the A outputs small
XMtrack track_node track tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhold hold_node hold tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdp qn dp track_node vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdn qp dn track_node vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxp qn qp hold_node vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMxn qp qn hold_node vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends presc_retime_latch

* y = not(a or (b and m)), one current level deep
.subckt presc_next_state vdd vss ap an bp bn mp mn yp yn bias
* same loads and tail as the latches
XRp vdd yp vss rppd w=1u l=5.2u
XRn vdd yn vss rppd w=1u l=5.2u
XMtail tail bias vss vss sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* yp low for a + b.m, series devices twice as wide
XMa yp ap tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMb yp bp stack_p vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMm stack_p mp tail vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* yn low for a'.(b' + m'), series devices twice as wide
XMan yn an stack_n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMbn stack_n bn tail vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMmn stack_n mn tail vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
.ends presc_next_state

.subckt presc vdd vss pd inp inn mc out icml
* bias mirror and power-down
* reference unit, 50 uA at about 0.48 V
XMdiode icml icml vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* pulls every tail gate low
XMoff icml pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpdinv pd_n pd vdd vss sg13g2_inv_1

* clock input coupling
* The tank sits near vdd/2, which leaves no room for a tail under the clock pair. The inputs are
* AC-coupled and rebiased to about 0.93 V from an rhigh divider (10 uA, cut by pd).
XCp inp clkp cap_cmim w=10u l=10u
XCn inn clkn cap_cmim w=10u l=10u
* 20 kOhm, far above the 0.34 kOhm of the coupling cap at 3.1 GHz
XRbp clkp clk_bias vss rhigh w=0.5u l=6u
XRbn clkn clk_bias vss rhigh w=0.5u l=6u
XMbias_switch bias_top pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRtop bias_top clk_bias vss rhigh w=0.5u l=8u
XRbottom clk_bias vss vss rhigh w=0.5u l=28u
XCbias clk_bias vss cap_cmim w=10u l=10u
* wire estimate
Cw_clkp clkp vss 10f
Cw_clkn clkn vss 10f

* divider core
XLam vdd vss clkn clkp dp dn am_p am_n icml presc_latch
XLas vdd vss clkp clkn am_p am_n ap an icml presc_latch
XLbm vdd vss clkn clkp ap an bm_p bm_n icml presc_latch
XLbs vdd vss clkp clkn bm_p bm_n bp bn icml presc_latch
XNext vdd vss ap an bp bn mcr_p mcr_n dp dn icml presc_next_state
* wire estimate
Cw_ap ap vss 5f
Cw_an an vss 5f

* modulus retiming
* mc is sampled on the rising edge of A, about 180 ps before out rises, and sets the length of the
* cycle that A starts. A change of mc just after out rises therefore lands in the next cycle.
Xmcinv mc_n mc vdd vss sg13g2_inv_1
XLrm vdd vss an ap mc mc_n mcm_p mcm_n icml presc_retime_latch
XLrs vdd vss ap an mcm_p mcm_n mcr_p mcr_n icml presc_retime_latch

* CML to CMOS
* 300 uA tail, smaller tails add 30 ps to the output delay
XMconv_tail conv_tail icml vss vss sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMconv_ref conv_ref an conv_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMconv_in conv_out ap conv_tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* mirror load, wider ones only slow the output node
XMconv_diode conv_ref conv_ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMconv_load conv_out conv_ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* holds out low in power-down
XMconv_hold conv_out pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The rising edge of out comes from the fast pull-down of conv_out. One inv_4 drives the
* 30 fF clock load, since a three-stage taper added 55 ps.
Xdrive out conv_out vdd vss sg13g2_inv_4
.ends presc

* Dipra phase-frequency detector
.subckt pfd vdd vss ref fb up upb dn dnb refmiss

* input buffers
* The miss flop gets its own fb buffer, so the dn flop's clock carries the same load as the up
* flop's. ref gets an unloaded twin so that both pins present the same capacitance.
Xref_buffer ref_clock ref vdd vss sg13g2_buf_1
Xref_twin ref_spare ref vdd vss sg13g2_buf_1
Xfb_buffer fb_clock fb vdd vss sg13g2_buf_1
Xfb_miss_buffer fb_miss_clock fb vdd vss sg13g2_buf_1

* phase flops
Xup_flop up_q up_qn ref_clock vdd reset_n vdd vss sg13g2_dfrbp_1
Xdn_flop dn_q dn_qn fb_clock vdd reset_n vdd vss sg13g2_dfrbp_1

* reset path
* Two NOR2 cells with swapped pins share one output. A lone NOR2 is slower from its outer input,
* which made the lag response 9 ps larger than the lead response.
Xreset_nor reset up_qn dn_qn vdd vss sg13g2_nor2_1
Xreset_nor_swapped reset dn_qn up_qn vdd vss sg13g2_nor2_1
* delay pair, about 175 ps from the later flop output to RESET_B
Xreset_delay_1 reset_delayed_n reset vdd vss sg13g2_inv_2
Xreset_delay_2 reset_delayed reset_delayed_n vdd vss sg13g2_inv_2
* drives the RESET_B pins of three flops
Xreset_driver reset_n reset_delayed vdd vss sg13g2_inv_2
* wire estimate
Cw_reset reset_n vss 4f

* missing-reference flop
* An fb edge that samples dn_q high sets miss. The shared reset pulse clears it after the next ref
* edge. Its Q and the extra buffer land about 85 ps after up_qn and dn_qn are back high, so the
* output gates never open on a runt pulse at restart.
Xmiss_flop miss miss_n fb_miss_clock dn_q reset_n vdd vss sg13g2_dfrbp_1
Xmiss_delay miss_late miss vdd vss sg13g2_buf_1
* wire estimate
Cw_miss miss_late vss 2f
Xmiss_buffer refmiss miss vdd vss sg13g2_buf_1

* pump gating
Xup_gate up_gated up_qn miss_late vdd vss sg13g2_nor2_1
Xdn_gate dn_gated dn_qn miss_late vdd vss sg13g2_nor2_1

* up true and complement
* Junction areas are for single fingers, as=ad=W*0.34u and ps=pd=2*(W+0.34u).
* predriver for the split stage, pass gate and keeper
Xup_predriver up_bar up_gated vdd vss sg13g2_inv_2
* split inverter, PMOS wider than the kit ratio to match its rise to the pass gate
XMup_split_n up_true up_bar vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMup_split_p up_true up_bar vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* pass gate sized to the split inverter delay
XMup_pass_n up_bar vdd up_bar_passed vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMup_pass_p up_bar vss up_bar_passed vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* keeper at about 40 % of the split stage pulls the two crossings together
XMup_keep_n1 up_bar_passed up_true vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_keep_p1 up_bar_passed up_true vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMup_keep_n2 up_true up_bar_passed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_keep_p2 up_true up_bar_passed vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* drivers, 60 fF of steering gate in about 80 ps
Xupb_driver upb up_true vdd vss sg13g2_inv_4
Xup_driver up up_bar_passed vdd vss sg13g2_inv_4

* dn true and complement
Xdn_predriver dn_bar dn_gated vdd vss sg13g2_inv_2
XMdn_split_n dn_true dn_bar vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdn_split_p dn_true dn_bar vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XMdn_pass_n dn_bar vdd dn_bar_passed vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMdn_pass_p dn_bar vss dn_bar_passed vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMdn_keep_n1 dn_bar_passed dn_true vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn_keep_p1 dn_bar_passed dn_true vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMdn_keep_n2 dn_true dn_bar_passed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn_keep_p2 dn_true dn_bar_passed vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
Xdnb_driver dnb dn_true vdd vss sg13g2_inv_4
Xdn_driver dn dn_bar_passed vdd vss sg13g2_inv_4

.ends pfd

* Dipra LC oscillator
.subckt vco vdd vss pd vtune b0 b1 b2 b3 tp tn ivco

* Junction areas: the drain of an even-ng device sits on the ng/2 shared inner strips
* (0.38u long), the source on the two outer strips (0.34u) and the other (ng-2)/2 inner ones.

* power-down
Xpd_inv pdb pd vdd vss sg13g2_inv_1
Xpd_tail ivco pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ holds the mirror gate at vdd

* tail reference
* The tail mirrors a local reference that holds the gate-source voltage of Xm1 across Xrref_h
* and Xrref_p. ivco follows rhigh, and with it the supply and temperature, and the pairs'
* capacitance follows the tail current, so a tail on ivco moved the band by 60 MHz over
* temperature. Half rhigh in Xrref keeps the current nearly flat with temperature, because Vgs
* falls about as fast as rhigh. Xstart leaks a little of ivco into ry so that the loop never
* rests with no current.
Xref ivco ivco vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ load for the bias block's 100 uA
Xstart ry ivco vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ a small leak, only for the start
Xm3 pa pa vdd vdd sg13_lv_pmos w=4.2u l=0.3u ng=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u   $ 50 uA diode, same length as the tail
Xm4 ry pa vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xm1 ry rx vss vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ long, so Vgs sits near Vth
Xm2 pa ry rx vss sg13_lv_nmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xrref_h rx rmid vss rhigh w=2u l=4.8u   $ 3.3 kOhm
Xrref_p rmid rbot vss rppd w=1u l=12.5u   $ 3.3 kOhm
Xpd_ref rbot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xpd_pg pg pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds the tail gate at vdd
Cw_pa pa vss 20f   $ wire estimate

* tail gate filter
* The tail gate is filtered from the reference, because the pairs' capacitance turns tail current
* noise straight into frequency noise. The 16 kHz corner costs 25 to 80 us after a pd release
* while pg comes down from vdd. The pull-up sits on pg, so pd still cuts the tail within 0.35 us.
* pg is a high-impedance node, so its pull-up is long to keep its leakage low.
Xrfilt pa pg vss rhigh w=0.5u l=180u   $ about 0.5 MOhm
Xcfilt pg vdd cap_cmim w=115u l=115u   $ 20 pF, to vdd so that Vsg holds under supply ripple
Cw_pg pg vss 20f   $ wire estimate

* tail
Xtail ptail pg vdd vdd sg13_lv_pmos w=450u l=0.3u ng=90 as=87p ad=85.5p ps=494.8u pd=484.2u   $ 107 units, about 5.3 mA at typ, sized for start-up at ff with wcs passives, 1.14 V and 100 C
Xctail ptail vss cap_cmim w=25u l=25u   $ about 0.95 pF, shunts tail noise at twice the carrier
Cw_ptail ptail vss 20f   $ wire estimate

* NMOS gate bias
* The NMOS gates are AC-coupled and sit 0.15 V above the tank's common mode, the drop of the
* 10 uA from Xshift across the two 30 kOhm sense resistors, which gives the tail more headroom
* than DC-coupled gates. The NMOS pair stays saturated as long as the shift is below Vtn.
* The shift is kept smaller than headroom alone would ask. With 0.2 V the common mode sat low
* at ff, the pairs lost capacitance from cold to hot there, and the bands ran 18 MHz faster
* hot than cold.
* The shift comes from the local reference and drops across rppd, so it holds with
* temperature and supply.
Xshift cm pg vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 10 uA
Xrs_p tp cm vss rppd w=0.5u l=57.75u   $ 30 kOhm
Xrs_n tn cm vss rppd w=0.5u l=57.75u
Xccm cm vss cap_cmim w=10u l=10u
Xrg_n1 cm gn1 vss rhigh w=0.5u l=6u   $ 20 kOhm, under 1 % of the tank loss
Xrg_n2 cm gn2 vss rhigh w=0.5u l=6u
Xcg_n1 tn gn1 cap_cmim w=55u l=55u   $ 4.5 pF, about ten times the gate
Xcg_n2 tp gn2 cap_cmim w=55u l=55u

* cross-coupled pairs
Xp1 tp tn ptail ptail sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u   $ 2.7 mA near 0.5 V source-gate, bulk on the source
Xp2 tn tp ptail ptail sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u   $ 2.7 mA near 0.5 V source-gate, bulk on the source
Xn1 tp gn1 vss vss sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=227.6u pd=219u   $ 2.7 mA, wide for gm at a low overdrive
Xn2 tn gn2 vss vss sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=227.6u pd=219u   $ 2.7 mA, wide for gm at a low overdrive

* fixed tank capacitance, plates both ways round
Xcfix_p tp tn cap_cmim w=20.2u l=20.2u   $ with Xcfix_n 1.23 pF, trimmed for the band plan
Xcfix_n tn tp cap_cmim w=20.2u l=20.2u
Cw_tp tp vss 10f   $ wire estimate
Cw_tn tn vss 10f   $ wire estimate

* varactor gate bias
* The varactor is split in two sections whose C-V steps sit low and high in the tune range,
* so the tuning slope holds from rail to rail. The ladder stands on a diode of the varactor's
* length, so both gate biases move with half the supply, as mid window does, and the lower
* one also with half of the threshold's drift.
* The ladder is stiff because the tank's common mode steps at start-up and at band changes,
* and reaches the gates through the coupling capacitors.
* The upper tap is 0.09 V lower than the edge gains alone would place it, which moves tuning
* slope into the upper half of the window. A band code stored at one end of the temperature
* range needs that half at the other end.
Xrdiv_top vdd gbu vss rppd w=1u l=6.77u   $ ladder of 4 kOhm, 0.19 mA
Xrdiv_mid gbu gbl vss rppd w=1u l=2.06u
Xrdiv_bot gbl gdio vss rppd w=1u l=6.6u
Xdio gdio gdio divbot vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ about 0.44 V
Xpd_div divbot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ about 60 Ohm
* The feed resistors are kept small so that the gate pole sits far above the 8 MHz wide
* loop. With a large feed the tune gain steps down by the Cv/Cc share near the loop
* crossover, a doublet that the static gain of the osc bench would not show.
Xrfeed_lp gvlp gbl vss rppd w=0.5u l=2.7u   $ 1.5 kOhm
Xrfeed_ln gvln gbl vss rppd w=0.5u l=2.7u
Xrfeed_up gvup gbu vss rppd w=0.5u l=5.6u   $ 3 kOhm, less tank loss where the pole allows it
Xrfeed_un gvun gbu vss rppd w=0.5u l=5.6u

* lower varactor section, on vtune
Xccl_p tp gvlp cap_cmim w=40u l=40u   $ 2.4 pF, about six times the section
Xccl_n tn gvln cap_cmim w=40u l=40u
Xvarl_p vtune gvlp vtune vss sg13_lv_nmos w=64u l=0.5u ng=12 rfmode=1 as=13.76p ad=12.16p ps=79.83u pd=68.56u   $ 0.5u halves the junctions of 0.25u
Xvarl_n vtune gvln vtune vss sg13_lv_nmos w=64u l=0.5u ng=12 rfmode=1 as=13.76p ad=12.16p ps=79.83u pd=68.56u
Cw_vtune vtune vss 10f   $ wire estimate

* upper varactor section, on a follower of vtune
* The follower lifts this section's C-V step by its own Vgs, which a gate bias below vdd can't
* do, and its Vgs falls with temperature as the section's threshold does. The section's
* channel charge comes from the follower, not from vtune, so the tune port sees only the
* follower's gate.
Xfol vdd vtune vsf vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ 2 mS at 0.1 mA
Xrfol vsf folbot vss rppd w=1u l=10u   $ 2.6 kOhm
Xpd_fol folbot pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcsf vsf vss cap_cmim w=15u l=15u   $ 0.34 pF for the common mode at twice the carrier, 0.2 ns with the follower
Cw_vsf vsf vss 10f   $ wire estimate
Xccu_p tp gvup cap_cmim w=30u l=30u   $ 1.35 pF
Xccu_n tn gvun cap_cmim w=30u l=30u
Xvaru_p vsf gvup vsf vss sg13_lv_nmos w=52u l=0.5u ng=8 rfmode=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u
Xvaru_n vsf gvun vsf vss sg13_lv_nmos w=52u l=0.5u ng=8 rfmode=1 as=11.83p ad=9.88p ps=68.64u pd=55.04u

* band bank
* A high bit opens its switch, so code 0 is the lowest band. An open switch has its plates
* pulled to vdd, which keeps its junctions reverse-biased under the tank swing.

Xinv0 s0 b0 vdd vss sg13g2_inv_1
Xcb0_p tp xp0 cap_cmim w=8.1u l=8.1u   $ 1 unit of 100 fF
Xcb0_n tn xn0 cap_cmim w=8.1u l=8.1u
Xsw0 xp0 s0 xn0 vss sg13_lv_nmos w=25u l=0.13u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u   $ about 24 Ohm a unit, Q near 40
Xlow0_p xp0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xlow0_n xn0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh0_p xp0 s0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh0_n xn0 s0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only

Xinv1 s1 b1 vdd vss sg13g2_inv_1
Xcb1_p tp xp1 cap_cmim w=11.5u l=11.5u   $ 2 units of 100 fF
Xcb1_n tn xn1 cap_cmim w=11.5u l=11.5u
Xsw1 xp1 s1 xn1 vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u   $ about 24 Ohm a unit, Q near 40
Xlow1_p xp1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xlow1_n xn1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh1_p xp1 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh1_n xn1 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only

Xinv2 s2 b2 vdd vss sg13g2_inv_1
Xcb2_p tp xp2 cap_cmim w=16.2u l=16.2u   $ 4 units of 100 fF
Xcb2_n tn xn2 cap_cmim w=16.2u l=16.2u
Xsw2 xp2 s2 xn2 vss sg13_lv_nmos w=100u l=0.13u ng=40 as=19.75p ad=19p ps=120.8u pd=115.2u   $ about 24 Ohm a unit, Q near 40
Xlow2_p xp2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xlow2_n xn2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh2_p xp2 s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh2_n xn2 s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only

Xinv3 s3 b3 vdd vss sg13g2_inv_1
Xcb3_p tp xp3 cap_cmim w=22.9u l=22.9u   $ 8 units of 100 fF
Xcb3_n tn xn3 cap_cmim w=22.9u l=22.9u
Xsw3 xp3 s3 xn3 vss sg13_lv_nmos w=200u l=0.13u ng=80 as=38.75p ad=38p ps=236u pd=230.4u   $ about 24 Ohm a unit, Q near 40
Xlow3_p xp3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xlow3_n xn3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh3_p xp3 s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only
Xhigh3_n xn3 s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ DC path only

.ends vco

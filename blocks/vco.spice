* Dipra LC oscillator
.subckt vco vdd vss pd vtune b0 b1 b2 b3 tp tn ivco

* Junction areas: the drain of an even-ng device sits on the ng/2 shared inner strips
* (0.38u long), the source on the two outer strips (0.34u) and the other (ng-2)/2 inner ones.

* power-down
Xpd_inv pdb pd vdd vss sg13g2_inv_1
Xpd_tail ivco pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ holds the mirror gate at vdd

* tail mirror
Xref ivco ivco vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 100 uA diode, same length as the tail
Xtail ptail ivco vdd vdd sg13_lv_pmos w=450u l=0.3u ng=90 as=87p ad=85.5p ps=494.8u pd=484.2u   $ 45 units, 4.5 mA at 100 uA, for a start-up loop gain of 2.3 at ss and 1.14 V
Xctail ptail vss cap_cmim w=25u l=25u   $ about 0.95 pF, shunts tail noise at twice the carrier
Cw_ptail ptail vss 20f   $ wire estimate

* NMOS gate bias
* The NMOS gates are AC-coupled and sit 0.2 V above the tank's common mode, the drop of the
* 10 uA from Xshift across the two 40 kOhm sense resistors. The tank then settles 0.2 V lower
* than with DC-coupled gates, and the tail keeps 0.16 V at ss, 1.14 V and -40 C instead of
* 0.04 V. The NMOS pair stays saturated as long as the shift is below Vtn.
Xshift cm ivco vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 10 uA, a tenth of the diode
Xrs_p tp cm vss rhigh w=0.5u l=12u   $ 40 kOhm
Xrs_n tn cm vss rhigh w=0.5u l=12u
Xccm cm vss cap_cmim w=10u l=10u
Xrg_n1 cm gn1 vss rhigh w=0.5u l=6u   $ 20 kOhm, under 1 % of the tank loss
Xrg_n2 cm gn2 vss rhigh w=0.5u l=6u
Xcg_n1 tn gn1 cap_cmim w=55u l=55u   $ 4.5 pF, about ten times the gate
Xcg_n2 tp gn2 cap_cmim w=55u l=55u

* cross-coupled pairs
Xp1 tp tn ptail ptail sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u   $ 2.2 mA near 0.5 V source-gate, bulk on the source
Xp2 tn tp ptail ptail sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u   $ 2.2 mA near 0.5 V source-gate, bulk on the source
Xn1 tp gn1 vss vss sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=227.6u pd=219u   $ 2.2 mA, wide for gm at a low overdrive
Xn2 tn gn2 vss vss sg13_lv_nmos w=200u l=0.13u ng=50 as=39.2p ad=38p ps=227.6u pd=219u   $ 2.2 mA, wide for gm at a low overdrive

* fixed tank capacitance, plates both ways round
Xcfix_p tp tn cap_cmim w=21u l=21u   $ with Xcfix_n 1.33 pF, trimmed for the band plan
Xcfix_n tn tp cap_cmim w=21u l=21u
Cw_tp tp vss 10f   $ wire estimate
Cw_tn tn vss 10f   $ wire estimate

* varactor gate bias
* The gates sit near 0.99 V so that the 0.3 V to vdd-0.3 V window spans the C-V slope
* under the tank swing. The swing of this core pushes the port capacitance up at the
* earlier 1.06 V, so the bias came down with it.
* The divider is stiff because the tank's common mode steps at start-up and at band changes,
* and reaches gbias through the coupling capacitors.
Xrdiv_top vdd gbias vss rppd w=1u l=2.5u   $ with Xrdiv_bot 0.82 of vdd from 600 Ohm, 0.3 mA
Xrdiv_bot gbias divbot vss rppd w=0.5u l=6u
Xpd_div divbot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ about 60 Ohm, 1 % of the divider
* The feed resistors are kept small so that the gate pole, about 40 MHz, sits far above the
* 8 MHz wide loop. With a large feed the tune gain steps down by the Cv/Cc share near the
* loop crossover, a doublet that the static gain of this bench would not show.
Xrfeed_p gvp gbias vss rppd w=0.5u l=2.7u   $ 1.5 kOhm, costs about 2 % of the amplitude
Xrfeed_n gvn gbias vss rppd w=0.5u l=2.7u

* varactors
Xcc_p tp gvp cap_cmim w=40u l=40u   $ 2.4 pF, about six times the varactor
Xcc_n tn gvn cap_cmim w=40u l=40u
Xvar_p vtune gvp vtune vss sg13_lv_nmos w=60u l=0.5u ng=12 rfmode=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u   $ about 80 MHz/V at mid band, 0.5u halves the junctions of 0.25u
Xvar_n vtune gvn vtune vss sg13_lv_nmos w=60u l=0.5u ng=12 rfmode=1 as=12.9p ad=11.4p ps=75.16u pd=64.56u   $ about 80 MHz/V at mid band, 0.5u halves the junctions of 0.25u
Cw_vtune vtune vss 10f   $ wire estimate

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

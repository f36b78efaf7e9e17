* Dipra output buffer: tank to CMOS clock drivers
.subckt outbuf vdd vss pd inp inn outp outn ibuf

* Junction areas: one finger of width W has as=ad=W*0.34u and ps=pd=2*(W+0.34u).
* With ng fingers every diffusion strip counts in full, so the drain has ng/2 strips
* (even ng) or (ng+1)/2 (odd ng) and the source takes the rest of the ng+1.

* power-down inverter
Xpd_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ logic level only
Xpd_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ logic level only

* tail mirror
Xibuf_diode ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 50 uA unit
Xibuf_off ibuf pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input bias, about 0.95 V
Xsw_bias vdd pd biastop vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small against 120 kOhm
Xrbias_top biastop vbias vss rhigh w=1u l=17.6u   $ 25 kOhm
Xrbias_bot vbias vss vss rhigh w=1u l=67u       $ 95 kOhm, 0.25 V left for the tail
Xrgate_p vbias gatep vss rhigh w=1u l=42u   $ 60 kOhm, corner near 30 MHz with the input cap
Xrgate_n vbias gaten vss rhigh w=1u l=42u

* input coupling
Xcin_p inp gatep cap_cmim w=7u l=7u   $ smallest MIM, about 75 fF against 15 fF of gate
Xcin_n inn gaten cap_cmim w=7u l=7u

* CML stage
Xtail tail ibuf vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=7.48p ad=6.8p ps=51.48u pd=46.8u   $ 20 units, 1 mA nominal, 0.85 mA at its low drain voltage
Xpair_p cmln gatep tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u   $ switches fully on 0.3 V of input
Xpair_n cmlp gaten tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
Xload_p vdd cmlp vss rppd w=2u l=4.4u   $ 600 Ohm, 0.5 V swing and a 25 ps pole
Xload_n vdd cmln vss rppd w=2u l=4.4u
Cw_cmlp cmlp vss 10f   $ wire estimate
Cw_cmln cmln vss 10f   $ wire estimate

* coupling to the self-biased stage
Xcc_p cmlp firstp cap_cmim w=10u l=10u   $ 150 fF, about 6 times the stage input
Xcc_n cmln firstn cap_cmim w=10u l=10u

* self-biased first stage
* The feedback resistor goes through a transmission gate so that pd can open it and hold the input without a static current.
* In power-down the two paths are held in opposite states (outp high, outn low), because equal states would make the keepers fight.
Xinv1_pp secondp firstp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   $ fanout 1, the sine input needs the gain
Xinv1_pn secondp firstp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xinv1_np secondn firstn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Xinv1_nn secondn firstn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* feedback and power-down hold
Xrfb_p secondp feedp vss rhigh w=1u l=70u   $ 100 kOhm holds the trip point
Xtg_pn feedp pdb firstp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ off-state switch only, 100 kOhm in series
Xtg_pp feedp pd firstp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold_p firstp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrfb_n secondn feedn vss rhigh w=1u l=70u
Xtg_nn feedn pdb firstn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_np feedn pd firstn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold_n firstn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_secondp secondp vss 5f   $ wire estimate
Cw_secondn secondn vss 5f   $ wire estimate

* second and third stages
Xinv2_pp thirdp secondp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   $ fanout 2 per stage up to the driver
Xinv2_pn thirdp secondp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xinv2_np thirdn secondn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Xinv2_nn thirdn secondn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
Xinv3_pp fourthp thirdp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
Xinv3_pn fourthp thirdp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
Xinv3_np fourthn thirdn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
Xinv3_nn fourthn thirdn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
Cw_thirdp thirdp vss 5f   $ wire estimate
Cw_thirdn thirdn vss 5f   $ wire estimate
Cw_fourthp fourthp vss 10f   $ wire estimate
Cw_fourthn fourthn vss 10f   $ wire estimate

* cross-coupled keepers
* The keepers tie the two paths into complementary pairs, so the duty cycle no longer depends on the PMOS to NMOS edge balance of each chain.
Xxc3_pp thirdn thirdp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ a quarter of the stage, weak enough not to latch
Xxc3_pn thirdn thirdp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xxc3_np thirdp thirdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xxc3_nn thirdp thirdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xxc4_pp fourthn fourthp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ a quarter of the stage
Xxc4_pn fourthn fourthp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xxc4_np fourthp fourthn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xxc4_nn fourthp fourthn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output drivers
Xdrv_pp outp fourthp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u   $ fanout 4 into the 300 fF clock load
Xdrv_pn outp fourthp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
Xdrv_np outn fourthn vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
Xdrv_nn outn fourthn vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
.ends outbuf

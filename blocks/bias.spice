* Dipra bias: rhigh-referenced currents, the rppd-referenced CML current and vmid
.subckt bias vdd vss pd icp ivco icml ibuf vmid

* Junction areas: one finger of width W has as=ad=W*0.34u and ps=pd=2*(W+0.34u).
* With ng fingers every diffusion strip counts in full, so the drain has ng/2 strips
* (even ng) or (ng+1)/2 (odd ng) and the source takes the rest of the ng+1.

* power-down inverter
Xpd_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ logic level only
Xpd_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ logic level only

* reference divider
Xsw_ref vdd pd divtop vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ about 150 Ohm, 0.1 % of the divider
Xrref_top divtop vref vss rhigh w=1u l=67.5u   $ 100 kOhm, 6 uA
Xrref_bot vref vss vss rhigh w=1u l=67.5u      $ 100 kOhm

* vmid divider
Xsw_mid vdd pd midtop vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   $ about 80 Ohm against 40 kOhm
Xrmid_top midtop vmid vss rhigh w=1u l=27u   $ 40 kOhm, 20 kOhm seen from vmid
Xrmid_bot vmid vss vss rhigh w=1u l=27u      $ 40 kOhm

* amplifier tail bias
Xsw_tail vdd pd tailtop vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ small against 170 kOhm
Xrtail tailtop tailgate vss rhigh w=1u l=120u   $ 4 uA into the diode
Xtail_diode tailgate tailgate vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same unit as the tail
Xtail_off tailgate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* amplifier holding sense at vref
Xtail tail tailgate vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 4 uA tail
Xin_sense fold sense tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   $ weak inversion for gain at 0.6 V input
Xin_ref pgate vref tail vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u     $ matches Xin_sense
Xload_diode fold fold vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 2 uA at about 0.55 V
Xload pgate fold vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference branch, 10 uA = (vdd/2)/R
Xref sense pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 10 uA unit, long for output resistance
Xrref sense vss vss rhigh w=1u l=40.5u   $ 60 kOhm sets the reference current
Xpgate_off pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_pgate pgate vss 20f   $ wire estimate

* CML reference, 10 uA = (vdd/2)/R on rppd
* The prescaler's loads are rppd, so its tails follow rppd to hold their swing. Taken from rhigh,
* icml fell to 65 % at ss, 1.14 V, -40 C with high-R passives, and the divider stopped above 3.05 GHz.
Xtail_cml tail_cml tailgate vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 4 uA tail
Xin_sense_cml fold_cml sense_cml tail_cml vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   $ as the pump reference's pair
Xin_ref_cml pgate_cml vref tail_cml vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
Xload_diode_cml fold_cml fold_cml vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xload_cml pgate_cml fold_cml vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xref_cml sense_cml pgate_cml vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 10 uA unit
Xrref_cml sense_cml vss vss rppd w=1u l=232u   $ 60 kOhm, the prescaler loads' width
Xpgate_cml_off pgate_cml pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcomp_cml vdd pgate_cml vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u   $ two units of gate, which take the margin at fast from 45 to 56 deg
Cw_pgate_cml pgate_cml vss 20f   $ wire estimate
Cw_sense_cml sense_cml vss 30f   $ wire estimate, the 232 um resistor to the pair

* sourced outputs
Xsrc_icml icml pgate_cml vdd vdd sg13_lv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u   $ 5 units, 50 uA
Xsrc_ibuf ibuf pgate vdd vdd sg13_lv_pmos w=40u l=4u ng=5 as=8.16p ad=8.16p ps=50.04u pd=50.04u   $ 5 units, 50 uA

* NMOS side
Xsrc_nfeed ngate pgate vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 1 unit, 10 uA
Xn_diode ngate ngate vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 10 uA unit
Xngate_off ngate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_ngate ngate vss 20f   $ wire estimate

* sunk outputs
Xsink_icp icp ngate vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1 unit, 10 uA
Xsink_ivco ivco ngate vss vss sg13_lv_nmos w=20u l=4u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u   $ 10 units, 100 uA
.ends bias

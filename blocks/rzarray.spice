* Switched zero resistor, Rz = R0 / 2^(s/2)
.subckt rzarray vdd vss bw1 bw2 bw3 bw4 bw5 bw6 tune cz

* Resistors are rhigh at w=1u, about 1478 Ohm per um plus 160 Ohm of heads at typ. Each
* branch is R0/(2^(j/2)-2^((j-1)/2)) in all and R0 is 25 kOhm, so each resistor, R0's
* included, is shortened by its switch resistance at the middle of its spread over the
* tune window.

* R0 and its always-on switch
* R0 goes through an always-on copy of the branch switch, sized like the others per 1/R0, so
* the switch takes the same share of every state's Rz. The transmission gates are weakest
* near vdd/2 and at ss, and without this copy that spread landed on the switched states
* alone (11.6 % tracking error at slow in the rz bench). The copy never switches and puts
* no charge on vtune.
Xr0 tune tap0 vss rhigh w=1u l=14.98u $ 25.0 kOhm less 2.7 kOhm of switch
Xn0 tap0 vdd cz vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.7u per 1/R0, always on
Xp0 tap0 vss cz cz sg13_lv_pmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ 2.7x NMOS, always on

* Switch drives
* The always-on pass gate delays off by about one inverter, so the NMOS and PMOS halves of
* each switch open together. With a plain inverter pair the PMOS opens first and its charge
* escapes to cz while the tap side of its dummy still dumps in full. The pass gate is narrow
* to give off a slower edge than on. At 0.5u the six branches of the one-step from 6 to 0
* together took 1.5 to 3.8 fC off vtune.
Xdrive1 early1 bw1 vdd vss sg13g2_inv_1
Xbuffer1 on1 early1 vdd vss sg13g2_inv_1
Xpassn1 early1 vdd off1 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xpassp1 early1 vss off1 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xdrive2 early2 bw2 vdd vss sg13g2_inv_1
Xbuffer2 on2 early2 vdd vss sg13g2_inv_1
Xpassn2 early2 vdd off2 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xpassp2 early2 vss off2 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xdrive3 early3 bw3 vdd vss sg13g2_inv_1
Xbuffer3 on3 early3 vdd vss sg13g2_inv_1
Xpassn3 early3 vdd off3 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xpassp3 early3 vss off3 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xdrive4 early4 bw4 vdd vss sg13g2_inv_1
Xbuffer4 on4 early4 vdd vss sg13g2_inv_1
Xpassn4 early4 vdd off4 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xpassp4 early4 vss off4 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xdrive5 early5 bw5 vdd vss sg13g2_inv_1
Xbuffer5 on5 early5 vdd vss sg13g2_inv_1
Xpassn5 early5 vdd off5 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xpassp5 early5 vss off5 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xdrive6 early6 bw6 vdd vss sg13g2_inv_1
Xbuffer6 on6 early6 vdd vss sg13g2_inv_1
Xpassn6 early6 vdd off6 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge
Xpassp6 early6 vss off6 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u $ about one inverter delay, slow edge

* Switch widths scale with branch conductance, 0.7u NMOS and 1.9u PMOS per 1/R0. Wider
* switches track better but put more charge on vtune at every step. Each dummy is half its
* switch device, except the PMOS dummy on the tap, which is 0.43 of Xp. At half, with off's
* slower edge, the one-step still took 1.3 to 2.1 fC off vtune at typ. Every switch and dummy
* PMOS has its well on cz, which flattens the on-resistance across the window and keeps the
* dummies' gate-to-well charge off the tap. A tap-to-well junction of an open branch conducts
* only if vtune runs about 0.5 V above cz.

* Tap capacitors
* A cap_cmim from each tap to cz (0.25 ns with the branch resistor) holds the charge that the
* switch and its dummies move while they switch. Without it each tap dipped by tens of mV for
* about 0.1 ns, and through the six resistors the dips pulled vtune down by about 1 mV more at
* the one-step at 0.3 V at typ, although the net charge was under 1 fC. Shorted by the switch
* while its branch is on, it adds a 0.25 ns series RC from vtune to cz in each open branch,
* 70 fF in all in state 0.

* Branch 1, R0/0.414
Xr1 tune tap1 vss rhigh w=1u l=36.42u $ 60.4 kOhm less 6.4 kOhm of switch
Xn1 tap1 on1 cz vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.7u per 1/R0
Xp1 tap1 off1 cz cz sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 2.7x NMOS for flat Ron
Xn1t tap1 off1 tap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of Xn1
Xp1t tap1 on1 tap1 cz sg13_lv_pmos w=0.34u l=0.13u ng=1 as=0.1156p ad=0.1156p ps=1.36u pd=1.36u $ 0.43 of Xp1
Xn1c cz off1 cz vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of Xn1
Xp1c cz on1 cz cz sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of Xp1
Xct1 tap1 cz cap_cmim w=1.61u l=1.61u $ 4.2 fF, 0.25 ns with Xr1

* Branch 2, R0/0.586
Xr2 tune tap2 vss rhigh w=1u l=25.62u $ 42.7 kOhm less 4.6 kOhm of switch
Xn2 tap2 on2 cz vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 0.7u per 1/R0
Xp2 tap2 off2 cz cz sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 2.7x NMOS for flat Ron
Xn2t tap2 off2 tap2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ half of Xn2
Xp2t tap2 on2 tap2 cz sg13_lv_pmos w=0.47u l=0.13u ng=1 as=0.1598p ad=0.1598p ps=1.62u pd=1.62u $ 0.43 of Xp2
Xn2c cz off2 cz vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ half of Xn2
Xp2c cz on2 cz cz sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u $ half of Xp2
Xct2 tap2 cz cap_cmim w=1.92u l=1.92u $ 5.9 fF, 0.25 ns with Xr2

* Branch 3, R0/0.828
Xr3 tune tap3 vss rhigh w=1u l=18.17u $ 30.2 kOhm less 3.2 kOhm of switch
Xn3 tap3 on3 cz vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 0.7u per 1/R0
Xp3 tap3 off3 cz cz sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 2.7x NMOS for flat Ron
Xn3t tap3 off3 tap3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of Xn3
Xp3t tap3 on3 tap3 cz sg13_lv_pmos w=0.68u l=0.13u ng=1 as=0.2312p ad=0.2312p ps=2.04u pd=2.04u $ 0.43 of Xp3
Xn3c cz off3 cz vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of Xn3
Xp3c cz on3 cz cz sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half of Xp3
Xct3 tap3 cz cap_cmim w=2.3u l=2.3u $ 8.3 fF, 0.25 ns with Xr3

* Branch 4, R0/1.172
Xr4 tune tap4 vss rhigh w=1u l=12.78u $ 21.3 kOhm less 2.3 kOhm of switch
Xn4 tap4 on4 cz vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 0.7u per 1/R0
Xp4 tap4 off4 cz cz sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ 2.7x NMOS for flat Ron
Xn4t tap4 off4 tap4 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of Xn4
Xp4t tap4 on4 tap4 cz sg13_lv_pmos w=0.94u l=0.13u ng=1 as=0.3196p ad=0.3196p ps=2.56u pd=2.56u $ 0.43 of Xp4
Xn4c cz off4 cz vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ half of Xn4
Xp4c cz on4 cz cz sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ half of Xp4
Xct4 tap4 cz cap_cmim w=2.74u l=2.74u $ 11.7 fF, 0.25 ns with Xr4

* Branch 5, R0/1.657
Xr5 tune tap5 vss rhigh w=1u l=9.05u $ 15.1 kOhm less 1.6 kOhm of switch
Xn5 tap5 on5 cz vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.7u per 1/R0
Xp5 tap5 off5 cz cz sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 2.7x NMOS for flat Ron
Xn5t tap5 off5 tap5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of Xn5
Xp5t tap5 on5 tap5 cz sg13_lv_pmos w=1.36u l=0.13u ng=1 as=0.4624p ad=0.4624p ps=3.4u pd=3.4u $ 0.43 of Xp5
Xn5c cz off5 cz vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of Xn5
Xp5c cz on5 cz cz sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ half of Xp5
Xct5 tap5 cz cap_cmim w=3.26u l=3.26u $ 16.5 fF, 0.25 ns with Xr5

* Branch 6, R0/2.343
Xr6 tune tap6 vss rhigh w=1u l=6.35u $ 10.7 kOhm less 1.1 kOhm of switch
Xn6 tap6 on6 cz vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 0.7u per 1/R0
Xp6 tap6 off6 cz cz sg13_lv_pmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u $ 2.7x NMOS for flat Ron
Xn6t tap6 off6 tap6 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half of Xn6
Xp6t tap6 on6 tap6 cz sg13_lv_pmos w=1.87u l=0.13u ng=1 as=0.6358p ad=0.6358p ps=4.42u pd=4.42u $ 0.43 of Xp6
Xn6c cz off6 cz vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ half of Xn6
Xp6c cz on6 cz cz sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ half of Xp6
Xct6 tap6 cz cap_cmim w=3.9u l=3.9u $ 23.4 fF, 0.25 ns with Xr6

.ends rzarray

* Dipra charge pump, current steering, seven binary legs

* junctions: one finger uses 0.34u strips; ng even puts sources on both ends (0.34u) and shares 0.38u inner strips
* Fingers stay at 10u or less because the PMOS model loses most of its current in wider single fingers.
.func cp_as(w,ng) {ng == 1 ? w*0.34e-6 : w/ng*(0.68e-6+(ng-2)/2*0.38e-6)}
.func cp_ad(w,ng) {ng == 1 ? w*0.34e-6 : w/ng*ng/2*0.38e-6}
.func cp_ps(w,ng) {ng == 1 ? 2*(w+0.34e-6) : 2*(w/ng*(ng/2+1)+0.68e-6+(ng-2)/2*0.38e-6)}
.func cp_pd(w,ng) {ng == 1 ? 2*(w+0.34e-6) : ng/2*2*(w/ng+0.38e-6)}

.subckt cp_nmos d g s b w=1u l=0.13u ng=1
Xm d g s b sg13_lv_nmos w={w} l={l} ng={ng} as={cp_as(w,ng)} ad={cp_ad(w,ng)} ps={cp_ps(w,ng)} pd={cp_pd(w,ng)}
.ends cp_nmos

.subckt cp_pmos d g s b w=1u l=0.13u ng=1
Xm d g s b sg13_lv_pmos w={w} l={l} ng={ng} as={cp_as(w,ng)} ad={cp_ad(w,ng)} ps={cp_ps(w,ng)} pd={cp_pd(w,ng)}
.ends cp_pmos

* steering gate drivers for n units of switches
* A disabled leg keeps its dummy switches on, so its current flows to the dummy node. Each switch
* turns on fast and off slowly, so a pair never opens both at once and the source drains never jump.
.subckt cp_drive vdd vss up upb dn dnb en enb pon pdum non ndum n=1 kon=1
.param k={max(0.6, n/4)}

* up side: out switch on while up and en, dummy switch on otherwise
Xo1 a1 upb x1 vdd cp_pmos w={2u*k} ng=1 $ strong pull-up for a fast on
Xo2 x1 enb vdd vdd cp_pmos w={2u*k} ng=1
Xo3 a1 upb vss vss cp_nmos w={max(0.15u, 0.15u*k)} ng=1 $ weak pull-down for a slow off
Xo4 a1 enb vss vss cp_nmos w={max(0.15u, 0.15u*k)} ng=1
Xo5 pon a1 vdd vdd cp_pmos w={0.6u*k} ng=1 $ slow off, sized for zero net charge at zero phase error
Xo6 pon a1 vss vss cp_nmos w={1.2u*k} ng=1 $ fast on, 4u of switch gate per unit
Xd1 a2 up y2 vss cp_nmos w={0.3u*k} ng=1 $ weak pull-down for a slow off
Xd2 y2 en vss vss cp_nmos w={0.3u*k} ng=1
Xd3 a2 up vdd vdd cp_pmos w={1u*k} ng=1 $ strong pull-up for a fast on
Xd4 a2 en vdd vdd cp_pmos w={1u*k} ng=1
Xd5 pdum a2 vdd vdd cp_pmos w={0.4u*k} ng=1
Xd6 pdum a2 vss vss cp_nmos w={1.2u*k} ng=1

* down side: out switch on while dn and en, dummy switch on otherwise
Xn1 a3 dn y3 vss cp_nmos w={1.2u*k} ng=1 $ strong pull-down for a fast on
Xn2 y3 en vss vss cp_nmos w={1.2u*k} ng=1
Xn3 a3 dn vdd vdd cp_pmos w={0.3u*k} ng=1 $ weak pull-up for a slow off
Xn4 a3 en vdd vdd cp_pmos w={0.3u*k} ng=1
Xn5 non a3 vdd vdd cp_pmos w={1.2u*k*kon} ng=1 $ fast on, 2u of switch gate per unit
Xn6 non a3 vss vss cp_nmos w={max(0.15u, 0.15u*k)} ng=1 $ slow off
Xm1 a4 dnb x4 vdd cp_pmos w={0.6u*k} ng=1 $ weak pull-up for a slow off
Xm2 x4 enb vdd vdd cp_pmos w={0.6u*k} ng=1
Xm3 a4 dnb vss vss cp_nmos w={0.6u*k} ng=1 $ strong pull-down for a fast on
Xm4 a4 enb vss vss cp_nmos w={0.6u*k} ng=1
Xm5 ndum a4 vdd vdd cp_pmos w={1.2u*k} ng=1
Xm6 ndum a4 vss vss cp_nmos w={max(0.15u, 0.15u*k)} ng=1
.ends cp_drive

* one leg of n units with its segment of the replica amplifier's output
* The sources stay biased whatever bw says. Switching a leg at its source gate took hundreds
* of ns and pulled the gate lines of the legs already on.
.subckt cp_leg vdd vss out dummy pbias nbias en enb pon pdum non ndum na nx pa py n=1

* current sources
Xsrc ps pbias vdd vdd cp_pmos w={40u*n} l=0.5u ng={4*n} $ 100 uA a unit at 0.15 V saturation
Xsnk ns nbias vss vss cp_nmos w={10u*n} l=0.5u ng={2*n} $ 100 uA a unit at 0.1 V overdrive

* steering
Xpo out pon ps vdd cp_pmos w={4u*n} ng={2*n} $ 40 mV at 100 uA with out at vdd-0.3
Xpd dummy pdum ps vdd cp_pmos w={4u*n} ng={2*n}
Xno out non ns vss cp_nmos w={2u*n} ng={2*n} $ 25 mV at 100 uA with out at 0.3
Xnd2 dummy ndum ns vss cp_nmos w={2u*n} ng={2*n}

* output segment gates
* A disabled leg parks its segment's gates at the rails. The amplifier's input stage never
* sees bw, so no charge of its input pairs reaches out at a move.
Xga gna enb na vdd cp_pmos w={1u*max(1, n/8)} ng=1 $ passes DC only, so small
Xgao gna en vdd vdd cp_pmos w=0.5u ng=1 $ parks the gate off
Xgy gpy enb py vdd cp_pmos w={1u*max(1, n/8)} ng=1
Xgyo gpy en vdd vdd cp_pmos w=0.5u ng=1
Xgp gpa en pa vss cp_nmos w={1u*max(1, n/8)} ng=1
Xgpo gpa enb vss vss cp_nmos w=0.5u ng=1
Xgx gnx en nx vss cp_nmos w={1u*max(1, n/8)} ng=1
Xgxo gnx enb vss vss cp_nmos w=0.5u ng=1

* output segment, a 64th of the full output a unit
Xoa dummy gna vdd vdd cp_pmos w={1.5625u*n} ng={max(1, n/4)} $ 100u full output over 64 units
Xoy dummy gpy vdd vdd cp_pmos w={1.5625u*n} ng={max(1, n/4)}
Xop dummy gpa vss vss cp_nmos w={0.625u*n} ng={max(1, n/8)} $ 40u full output over 64 units
Xox dummy gnx vss vss cp_nmos w={0.625u*n} ng={max(1, n/8)}
.ends cp_leg

.subckt cp vdd vss up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp icp out

* leg enables
* An always-on pass gate delays each enb by about the inverter that makes en, so both reach the
* drivers together. An early enb turned a dummy switch off before the out switch was on.
Xe0 enbe0 en_cp vdd vss sg13g2_inv_1
Xfp0 en0 enbe0 vdd vdd cp_pmos w=1u ng=1 $ wider for the legs with larger drivers
Xfn0 en0 enbe0 vss vss cp_nmos w=0.5u ng=1
Xgn0 enbe0 vdd enb0 vss cp_nmos w=0.5u ng=1 $ about one inverter delay
Xgp0 enbe0 vss enb0 vdd cp_pmos w=1u ng=1
Xe1 enbe1 en_cp bw1 vdd vss sg13g2_nand2_1
Xfp1 en1 enbe1 vdd vdd cp_pmos w=1u ng=1
Xfn1 en1 enbe1 vss vss cp_nmos w=0.5u ng=1
Xgn1 enbe1 vdd enb1 vss cp_nmos w=0.5u ng=1
Xgp1 enbe1 vss enb1 vdd cp_pmos w=1u ng=1
Xe2 enbe2 en_cp bw2 vdd vss sg13g2_nand2_1
Xfp2 en2 enbe2 vdd vdd cp_pmos w=1u ng=1
Xfn2 en2 enbe2 vss vss cp_nmos w=0.5u ng=1
Xgn2 enbe2 vdd enb2 vss cp_nmos w=0.5u ng=1
Xgp2 enbe2 vss enb2 vdd cp_pmos w=1u ng=1
Xe3 enbe3 en_cp bw3 vdd vss sg13g2_nand2_1
Xfp3 en3 enbe3 vdd vdd cp_pmos w=1u ng=1
Xfn3 en3 enbe3 vss vss cp_nmos w=0.5u ng=1
Xgn3 enbe3 vdd enb3 vss cp_nmos w=0.5u ng=1
Xgp3 enbe3 vss enb3 vdd cp_pmos w=1u ng=1
Xe4 enbe4 en_cp bw4 vdd vss sg13g2_nand2_1
Xfp4 en4 enbe4 vdd vdd cp_pmos w=1u ng=1
Xfn4 en4 enbe4 vss vss cp_nmos w=0.5u ng=1
Xgn4 enbe4 vdd enb4 vss cp_nmos w=0.5u ng=1
Xgp4 enbe4 vss enb4 vdd cp_pmos w=1u ng=1
Xe5 enbe5 en_cp bw5 vdd vss sg13g2_nand2_1
Xfp5 en5 enbe5 vdd vdd cp_pmos w=2u ng=1
Xfn5 en5 enbe5 vss vss cp_nmos w=1.0u ng=1
Xgn5 enbe5 vdd enb5 vss cp_nmos w=1.0u ng=1
Xgp5 enbe5 vss enb5 vdd cp_pmos w=2u ng=1
Xe6 enbe6 en_cp bw6 vdd vss sg13g2_nand2_1
Xfp6 en6 enbe6 vdd vdd cp_pmos w=4u ng=1
Xfn6 en6 enbe6 vss vss cp_nmos w=2.0u ng=1
Xgn6 enbe6 vdd enb6 vss cp_nmos w=2.0u ng=1
Xgp6 enbe6 vss enb6 vdd cp_pmos w=4u ng=1

* reference mirror
Xref icp icp vdd vdd cp_pmos w=3.8u l=0.5u ng=1 $ 10 uA, trimmed so a unit gives 100 uA at mid window
* A switching leg's source drains kick icp through their gate-drain capacitance. These 34 pF
* hold the kick on the legs already on under 1 % at the slow corner, where the edges are longest.
Xcicp1 icp vss cap_cmim w=75u l=75u $ 8.4 pF
Xcicp2 icp vss cap_cmim w=75u l=75u
Xcicp3 icp vss cap_cmim w=75u l=75u
Xcicp4 icp vss cap_cmim w=75u l=75u

* amplifier bias lines, fixed
Xac anbias icp vdd vdd cp_pmos w=40u l=0.5u ng=4 $ 105 uA
Xad anbias anbias vss vss cp_nmos w=10u l=0.5u ng=2
Xae apbias anbias vss vss cp_nmos w=10u l=0.5u ng=2
Xaf apbias apbias vdd vdd cp_pmos w=40u l=0.5u ng=4

* steering input buffers, at the pump's top edge beside its input pins
* Each drives the drawn line down to the seven drivers (about 150 fF of wiring and 25u of gate)
* that the PFD's inv_4 could not swing in a 0.4 ns pulse. Each line is the inverse of its
* complement, so the drivers keep their polarities.
Xbup upi upb vdd vss sg13g2_inv_8
Xbupb upbi up vdd vss sg13g2_inv_8
Xbdn dni dnb vdd vss sg13g2_inv_8
Xbdnb dnbi dn vdd vss sg13g2_inv_8

* steering drivers
Xdr0 vdd vss upi upbi dni dnbi en0 enb0 pon0 pdum0 non0 ndum0 cp_drive n=1
Xdr1 vdd vss upi upbi dni dnbi en1 enb1 pon1 pdum1 non1 ndum1 cp_drive n=1
Xdr2 vdd vss upi upbi dni dnbi en2 enb2 pon2 pdum2 non2 ndum2 cp_drive n=2
Xdr3 vdd vss upi upbi dni dnbi en3 enb3 pon3 pdum3 non3 ndum3 cp_drive n=4 kon=2 $ its sink line carries 102 fF of drawn wiring
Xdr4 vdd vss upi upbi dni dnbi en4 enb4 pon4 pdum4 non4 ndum4 cp_drive n=8
Xdr5 vdd vss upi upbi dni dnbi en5 enb5 pon5 pdum5 non5 ndum5 cp_drive n=16
Xdr6 vdd vss upi upbi dni dnbi en6 enb6 pon6 pdum6 non6 ndum6 cp_drive n=32

* legs
Xl0 vdd vss out dummy icp nbias en0 enb0 pon0 pdum0 non0 ndum0 na nx pa py cp_leg n=1
Xl1 vdd vss out dummy icp nbias en1 enb1 pon1 pdum1 non1 ndum1 na nx pa py cp_leg n=1
Xl2 vdd vss out dummy icp nbias en2 enb2 pon2 pdum2 non2 ndum2 na nx pa py cp_leg n=2
Xl3 vdd vss out dummy icp nbias en3 enb3 pon3 pdum3 non3 ndum3 na nx pa py cp_leg n=4
Xl4 vdd vss out dummy icp nbias en4 enb4 pon4 pdum4 non4 ndum4 na nx pa py cp_leg n=8
Xl5 vdd vss out dummy icp nbias en5 enb5 pon5 pdum5 non5 ndum5 na nx pa py cp_leg n=16
Xl6 vdd vss out dummy icp nbias en6 enb6 pon6 pdum6 non6 ndum6 na nx pa py cp_leg n=32

* matching replica, half a unit with the unit's finger widths
* The sink bias comes from this loop, not from a diode, because the sink current moves 10 % to 25 % over the tune window.
* The series RC from rep to out damps the loop, which otherwise rang for tens of ns after every
* kick that a switching leg gave rep.
Xrs rp icp vdd vdd cp_pmos w=20u l=0.5u ng=2 $ 50 uA, two unit fingers
Xrsw rep vss rp vdd cp_pmos w=2u ng=1 $ half a unit switch, always on
Xrnw rep vdd rn vss cp_nmos w=1u ng=1
Xrn rn nbias vss vss cp_nmos w=5u l=0.5u ng=1 $ one unit finger
Xrrep rep repc vss rhigh w=1u l=13.4u $ 20 kOhm
Xcrep repc out cap_cmim w=25u l=25u $ 0.94 pF, keeps the amplifier's offset off the match

* matching amplifier, complementary input, drives nbias
Xmt mtp icp vdd vdd cp_pmos w=0.8u l=0.5u ng=1 $ 2 uA tails
Xmb mbias mbias vss vss cp_nmos w=0.2u l=0.5u ng=1 $ 2 uA from Xmbs
Xmbs mbias icp vdd vdd cp_pmos w=0.8u l=0.5u ng=1
Xmtn mtn mbias vss vss cp_nmos w=0.2u l=0.5u ng=1
Xm5 m5 out mtn vss cp_nmos w=4u l=0.5u ng=1 $ weak inversion keeps the pair alive at 0.3 V
Xm6 m6 rep mtn vss cp_nmos w=4u l=0.5u ng=1
Xm5l m5 m5 vdd vdd cp_pmos w=1u l=0.5u ng=1
Xm6l m6 m6 vdd vdd cp_pmos w=1u l=0.5u ng=1
Xm6o nbias m6 vdd vdd cp_pmos w=1u l=0.5u ng=1
Xm5o m9 m5 vdd vdd cp_pmos w=1u l=0.5u ng=1
Xm9 m9 m9 vss vss cp_nmos w=0.5u l=0.5u ng=1
Xm9o nbias m9 vss vss cp_nmos w=0.5u l=0.5u ng=1
Xm7 nbias out mtp vdd cp_pmos w=8u l=0.5u ng=1 $ covers the top of the window
Xm8 m8 rep mtp vdd cp_pmos w=8u l=0.5u ng=1
Xm7l nbias m8 vss vss cp_nmos w=0.5u l=0.5u ng=1
Xm8l m8 m8 vss vss cp_nmos w=0.5u l=0.5u ng=1
Xcnb nbias vss cap_cmim w=60u l=60u $ 5.4 pF, dominant pole of the matching loop, and it holds nbias when the sink drains jump

* replica amplifier input stage, fixed
* Its tails never follow bw, so the gate charge of the pairs on out is the same in every state.
* Each diode carries the pair current less a reference of 120 uA, about 40 uA at balance.
Xtn ntail anbias vss vss cp_nmos w=30u l=0.5u ng=6 $ 315 uA
Xtp ptail apbias vdd vdd cp_pmos w=120u l=0.5u ng=12 $ 315 uA
Xra na apbias vdd vdd cp_pmos w=45u l=0.5u ng=6 $ 118 uA
Xrb nb apbias vdd vdd cp_pmos w=45u l=0.5u ng=6
Xrc pa anbias vss vss cp_nmos w=11.5u l=0.5u ng=2 $ 121 uA
Xrd pb anbias vss vss cp_nmos w=11.5u l=0.5u ng=2

* input gate resistors
* Without them the trapezoidal rule kept an undamped alternation of 0.8 uA in the pairs' gate
* current on out at 10 ns steps, which the pump bench's power-down case read as a ringing pump
* current at the fast corner.
Xrsense out sense vss rhigh w=1u l=1.25u $ 2 kOhm
Xrdsense dummy dsense vss rhigh w=1u l=1.25u

* NMOS cell: pull-up direct, pull-down through a mirror
Xa1 na sense ntail vss cp_nmos w=80u ng=16 $ low Vgs keeps the cell alive down to mid window
Xa2 nb dsense ntail vss cp_nmos w=80u ng=16
Xa3 na na vdd vdd cp_pmos w=10u ng=2
Xa4 nb nb vdd vdd cp_pmos w=10u ng=2
Xa5 nx nb vdd vdd cp_pmos w=10u ng=2
Xa6 nx nx vss vss cp_nmos w=4u ng=2

* PMOS cell: pull-down direct, pull-up through a mirror
Xb1 pa sense ptail vdd cp_pmos w=160u ng=32 $ low Vgs keeps the cell alive up to mid window
Xb2 pb dsense ptail vdd cp_pmos w=160u ng=32
Xb3 pa pa vss vss cp_nmos w=4u ng=2
Xb4 pb pb vss vss cp_nmos w=4u ng=2
Xb5 py pb vss vss cp_nmos w=4u ng=2
Xb6 py py vdd vdd cp_pmos w=10u ng=2

* class AB output, always-on part
* An eighth of the full output stays on in every state, so the dummy node still follows out in
* the nominal state while the disabled legs' sources and sinks meet there.
Xo1 dummy na vdd vdd cp_pmos w=12.5u ng=2 $ an eighth of the 100u output
Xo2 dummy py vdd vdd cp_pmos w=12.5u ng=2
Xo3 dummy pa vss vss cp_nmos w=5u ng=1 $ an eighth of the 40u output
Xo4 dummy nx vss vss cp_nmos w=5u ng=1

* dummy reservoir, twelve 8.4 pF units
* The amplifier answers a 0.5 ns wide-state pulse (3.2 pC) only after it, so the reservoir
* carries the pulse within 50 mV. Ten units gave 56.7 mV at the fast corner.
Xres1 dummy vss cap_cmim w=75u l=75u
Xres2 dummy vss cap_cmim w=75u l=75u
Xres3 dummy vss cap_cmim w=75u l=75u
Xres4 dummy vss cap_cmim w=75u l=75u
Xres5 dummy vss cap_cmim w=75u l=75u
Xres6 dummy vss cap_cmim w=75u l=75u
Xres7 dummy vss cap_cmim w=75u l=75u
Xres8 dummy vss cap_cmim w=75u l=75u
Xres9 dummy vss cap_cmim w=75u l=75u
Xres10 dummy vss cap_cmim w=75u l=75u
Xres11 dummy vss cap_cmim w=75u l=75u
Xres12 dummy vss cap_cmim w=75u l=75u
.ends cp

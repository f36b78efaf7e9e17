* Charge pump and loop filter
.include cp.spice
.include rzarray.spice
.include lfcaps.spice

.subckt cpf vdd vss up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune

Xpump vdd vss up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp icp vtune cp
Xzero vdd vss bw1 bw2 bw3 bw4 bw5 bw6 vtune cz rzarray
Xcaps vss cz vtune lfcaps

* Hold switch to vmid
* Cz settles through Rz as well, so the hold time follows Rz times Cz.
Xholdinv holdn hold vdd vss sg13g2_inv_1
Xholdn vtune hold vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 5 kOhm with Xholdp at vmid
Xholdp vtune holdn vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x NMOS
Xholdnd vtune holdn vtune vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of Xholdn
Xholdpd vtune hold vtune vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of Xholdp

.ends cpf

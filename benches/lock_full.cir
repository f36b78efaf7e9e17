* Whole-loop lock run body: every block on transistors, from the preset band
* with vtune at vmid, in the wide state, stepped down to nominal.
* The start repeats pass one of the ten-period run, so fb's phase is known.

* supplies and controls
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 {vdd}
Ren en_src en_cp 1k
Vhold hold_src 0 pwl(0 {vdd} {ten} {vdd} {ten+50p} 0)
Rhold hold_src hold 1k
Vn31 n31 0 0
.include band.spice
.include steps.spice

* reference, 50 ps edges through a kit buffer
.include ref.spice
Xref_buf ref ref_src vdd 0 sg13g2_buf_4

Xpll vdd 0 pd rst_n ref n31 band_in0 band_in1 band_in2 band_in3
+ bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold clkp clkn refmiss fb pll

* converter clock load, 250 fF per side and 50 fF of wire
Cload_p clkp 0 300f
Cload_n clkn 0 300f

.ic v(xpll.vtune)={vdd/2} v(xpll.xcpf.cz)={vdd/2} v(xpll.tp)={vdd/2+0.1} v(xpll.tn)={vdd/2-0.1}
.option method=trap
.save v(ref) v(fb) v(xpll.vtune) i(vdd)
.tran 2p {tstop} 0 10p
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata full.dat v(ref) v(fb) v(xpll.vtune)
.endc

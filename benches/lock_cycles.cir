* Ten-period run, pass two: the whole loop on transistors, started near lock.
* It starts as pass one did, with vtune held at vmid and no reference, so fb
* runs as it did there until the reference starts a small offset from fb.

* supplies and controls
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rst_n 1k
* The pump is enabled, and the hold opened, on the fb falling edge after the
* first fb edge, once a single reference edge has cleared the dn that this edge
* raised. Enabled any earlier, that dn would pull vtune far below vmid.
Ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
Ren en_src en_cp 1k
Vhold hold_src 0 pwl(0 {vdd} {ten} {vdd} {ten+50p} 0)
Rhold hold_src hold 1k
Vn31 n31 0 0
.include band.spice
Vbw bw_src 0 0
Rbw1 bw_src bw1 1k
Rbw2 bw_src bw2 1k
Rbw3 bw_src bw3 1k
Rbw4 bw_src bw4 1k
Rbw5 bw_src bw5 1k
Rbw6 bw_src bw6 1k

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
.options klu
.save v(ref) v(fb) v(xpll.tp) v(xpll.tn) v(xpll.vtune) v(xpll.xcpf.cz) i(vdd)
.tran 2p {tstop} 0 10p
.control
run
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata cycles.dat v(ref) v(fb) v(xpll.tp) v(xpll.tn) v(xpll.vtune) v(xpll.xcpf.cz) idd
.endc

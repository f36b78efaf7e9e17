* Whole-loop lock run body: every block on transistors, the logic through
* d_cosim (lock_logic.cir), from the preset band with vtune at vmid. The start
* repeats pass one of the ten-period run, so fb's phase is known.

* supplies and reset
Vdd vdd 0 {vdd}
Vpd pd 0 0
* rst_n falls at 0.2 ns: the Verilated logic takes its asynchronous reset at
* that edge, and would not take it from a level held low since time zero.
Vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rst_n 1k

* n31 and band from the logic, as lock_logic.cir takes the other outputs
Xlogic_n31 n31 n31_l vdd 0 sg13g2_buf_1
Xlogic_band0 band_in0 band0_l vdd 0 sg13g2_buf_1
Xlogic_band1 band_in1 band1_l vdd 0 sg13g2_buf_1
Xlogic_band2 band_in2 band2_l vdd 0 sg13g2_buf_1
Xlogic_band3 band_in3 band3_l vdd 0 sg13g2_buf_1
Cw_n31 n31 0 30f
Cw_band_in0 band_in0 0 30f
Cw_band_in1 band_in1 0 30f
Cw_band_in2 band_in2 0 30f
Cw_band_in3 band_in3 0 30f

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
.save v(ref) v(fb) v(xpll.vtune) v(hold) v(bw1) i(vdd)
.tran 2p {tstop} 0 10p
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata full.dat v(ref) v(fb) v(xpll.vtune) v(hold) v(bw1)
.endc

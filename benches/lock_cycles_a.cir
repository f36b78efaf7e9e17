* Ten-period run, pass one: oscillator, dividers, buffer and bias on
* transistors, with vtune held at vmid as the hold switch holds it in pass
* two. Pass two repeats this start with the PFD and pump in place, so fb's
* edges found here tell it where to put the reference.

* supplies and controls
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_src rst_n 1k
Vn31 n31 0 0
.include band.spice

* blocks on transistors
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xvco vdd 0 pd vtune band0 band1 band2 band3 tp tn ivco vco
Xcoil tp tn 0 coil
Xpresc vdd 0 pd tp tn mc pclk icml presc
Xswallow vdd 0 rst_n pclk n31 band_in0 band_in1 band_in2 band_in3 mc fb band0 band1 band2 band3 swallow
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf

* PFD and pump stand-ins: the PFD's two fb buffers, the pump's reference
* input parked as in the osc bench, and the held filter
Xfb_load1 fb_clock fb vdd 0 sg13g2_buf_1
Xfb_load2 fb_miss_clock fb vdd 0 sg13g2_buf_1
Ricp vdd icp 60k
Rhold vmid vtune 1k
Cfilter vtune 0 1p

* wire estimates as on the top level
Cw_fb fb 0 40f
Cw_vtune vtune 0 30f
Cw_tp tp 0 15f
Cw_tn tn 0 15f
Cw_pclk pclk 0 10f
Cw_mc mc 0 5f
Cw_band0 band0 0 30f
Cw_band1 band1 0 30f
Cw_band2 band2 0 30f
Cw_band3 band3 0 30f
Cw_icp icp 0 20f
Cw_ivco ivco 0 20f
Cw_icml icml 0 20f
Cw_ibuf ibuf 0 20f
Cw_vmid vmid 0 30f
Cw_clkp clkp 0 10f
Cw_clkn clkn 0 10f

* converter clock load, 250 fF per side and 50 fF of wire
Cload_p clkp 0 300f
Cload_n clkn 0 300f

.ic v(vtune)={vdd/2} v(tp)={vdd/2+0.1} v(tn)={vdd/2-0.1}
.option method=trap
.options klu
.save v(fb)
.tran 2p {tstop} 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata cycles_a.dat v(fb)
.endc

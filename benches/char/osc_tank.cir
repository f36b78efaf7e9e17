* Oscillator with its coil, bias and loads, as on the top level

Vdd vdd 0 {vdd}
Vpd pd 0 0

Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Ricp vdd icp 60k
Cw_ivco ivco 0 20f
Cw_icml icml 0 20f
Cw_ibuf ibuf 0 20f
Cw_vmid vmid 0 30f

* band code, edges from kit inverters as the swallow counter's flops would give
Xband_drive0 b0 b0_src vdd 0 sg13g2_inv_1
Xband_drive1 b1 b1_src vdd 0 sg13g2_inv_1
Xband_drive2 b2 b2_src vdd 0 sg13g2_inv_1
Xband_drive3 b3 b3_src vdd 0 sg13g2_inv_1
Cw_b0 b0 0 30f
Cw_b1 b1 0 30f
Cw_b2 b2 0 30f
Cw_b3 b3 0 30f

Rtune tune_src vtune 100
Xvco vdd 0 pd vtune b0 b1 b2 b3 tp tn ivco vco
Xcoil tp tn 0 coil
Cw_tp tp 0 15f
Cw_tn tn 0 15f

Vmc mc 0 0
Xpresc vdd 0 pd tp tn mc pclk icml presc
Cw_pclk pclk 0 10f
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf
Cclk_p clkp 0 300f
Cclk_n clkn 0 300f

* A short current pulse tips the tank off its balanced operating point.
Ikick 0 tp pwl(0 0 50p 0 100p 1m 150p 0)
.option method=trap

* Oscillator and coil with the bias cell and the tank's next stages

Vsupply vdd 0 {supply}
Vpd pd 0 0

* bias, pump reference parked on a resistor
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Ricp vdd icp 60k
Cw_ivco ivco 0 20f
Cw_icml icml 0 20f
Cw_ibuf ibuf 0 20f
Cw_vmid vmid 0 30f

* band code through kit inverters, as the swallow counter's latches drive it
Xband0 b0 b0_src vdd 0 sg13g2_inv_1
Xband1 b1 b1_src vdd 0 sg13g2_inv_1
Xband2 b2 b2_src vdd 0 sg13g2_inv_1
Xband3 b3 b3_src vdd 0 sg13g2_inv_1
Cw_b0 b0 0 30f
Cw_b1 b1 0 30f
Cw_b2 b2 0 30f
Cw_b3 b3 0 30f

* tune node, driven through the filter's output resistance
Rtune tune_src vtune 100
Cw_vtune vtune 0 30f

Xvco vdd 0 pd vtune b0 b1 b2 b3 tp tn ivco vco
Xcoil tp tn 0 coil
Cw_tp tp 0 15f
Cw_tn tn 0 15f

* prescaler and output buffer on the tank, the converter's clock load on the buffer
Vmc mc 0 0
Xpresc vdd 0 pd tp tn mc pclk icml presc
Cw_pclk pclk 0 10f
Cin_swallow pclk 0 20f
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf
Cload_p clkp 0 300f
Cload_n clkn 0 300f

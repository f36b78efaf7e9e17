* Dipra top level: block wiring and estimated wire loads
.subckt pll vdd vss pd rst_n ref n31 band_in0 band_in1 band_in2 band_in3
+ bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold clkp clkn refmiss fb

* bias
Xbias vdd vss pd icp ivco icml ibuf vmid bias

* phase detector and pump
Xpfd vdd vss ref fb up upb dn dnb refmiss pfd
Xcpf vdd vss up upb dn dnb bw1 bw2 bw3 bw4 bw5 bw6 en_cp hold vmid icp vtune cpf

* oscillator, coil outside the block
Xvco vdd vss pd vtune band0 band1 band2 band3 tp tn ivco vco
Xcoil tp tn vss coil

* feedback divider
Xpresc vdd vss pd tp tn mc pclk icml presc
Xswallow vdd vss rst_n pclk n31 band_in0 band_in1 band_in2 band_in3 mc fb band0 band1 band2 band3 swallow

* output
Xoutbuf vdd vss pd tp tn clkp clkn ibuf outbuf

* wire estimates, 0.2 fF/um of Metal2-3
Cw_ref ref vss 20f
Cw_fb fb vss 40f
Cw_up up vss 10f
Cw_upb upb vss 10f
Cw_dn dn vss 10f
Cw_dnb dnb vss 10f
Cw_vtune vtune vss 30f
Cw_tp tp vss 15f
Cw_tn tn vss 15f
Cw_pclk pclk vss 10f
Cw_mc mc vss 5f
Cw_band0 band0 vss 30f
Cw_band1 band1 vss 30f
Cw_band2 band2 vss 30f
Cw_band3 band3 vss 30f
Cw_icp icp vss 20f
Cw_ivco ivco vss 20f
Cw_icml icml vss 20f
Cw_ibuf ibuf vss 20f
Cw_vmid vmid vss 30f
Cw_clkp clkp vss 10f
Cw_clkn clkn vss 10f
.ends pll

* Oscillator fit circuit: the oscillator with its coil and bias, loaded by the
* prescaler and the buffer, at one band and one tune drive (stimulus.spice).

Vdd vdd 0 {vdd}
Vpd pd 0 0
.include stimulus.spice
Rtune tune_src vtune 100

Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Xvco vdd 0 pd vtune band0 band1 band2 band3 tp tn ivco vco
Xcoil tp tn 0 coil
Xpresc vdd 0 pd tp tn mc pclk icml presc
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf
Vmc mc 0 0
Ricp vdd icp 60k
Cload_pclk pclk 0 30f
Cload_p clkp 0 300f
Cload_n clkn 0 300f
Cw_tp tp 0 15f
Cw_tn tn 0 15f

* No initial condition on the tank: at the fast corner a 0.2 V kick set by .ic
* stopped the run with a time step too small on vtune. The fit and tune-port
* decks start the tank with a 0.1 pC current pulse on tp instead.
.option method=trap
.options klu
.save v(tp) v(tn) i(vtune)

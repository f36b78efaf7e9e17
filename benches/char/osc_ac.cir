* Tank resonance of every band at mid window, small signal

.csparam vdd_value={vdd}

Vdd vdd 0 {vdd}
Vpd pd 0 0

* band code through the bank's wire load
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Cw_b0 b0 0 30f
Cw_b1 b1 0 30f
Cw_b2 b2 0 30f
Cw_b3 b3 0 30f

Vtune tunesrc 0 {vdd/2}
Rtune tunesrc vtune 100

* oscillator, coil and the tank's loads as on the top level
Xbias vdd 0 pd icp ivco icml ibuf vmid bias
Ricp vdd icp 60k
Cw_ivco ivco 0 20f
Cw_icml icml 0 20f
Cw_ibuf ibuf 0 20f
Cw_vmid vmid 0 30f
Xvco vdd 0 pd vtune b0 b1 b2 b3 tp tn ivco vco
Xcoil tp tn 0 coil
Cw_tp tp 0 15f
Cw_tn tn 0 15f
Vmc mc 0 0
Xpresc vdd 0 pd tp tn mc pclk icml presc
Cw_pclk pclk 0 30f
Xoutbuf vdd 0 pd tp tn clkp clkn ibuf outbuf
Cclk_p clkp 0 300f
Cclk_n clkn 0 300f

* differential probe current
* At the balanced operating point the pairs give a net negative conductance, so the
* impedance is not a peak. Its imaginary part still crosses zero at the resonance.
Iprobe tp tn dc 0 ac 1

.control
set noaskquit
let freq = vector(16)*0
let failed = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * The sources are altered rather than the netlist reset, so each operating point starts
  * from the last band's. That halves the run and gives the same resonances.
  foreach bit 0 1 2 3
    let level = vdd_value*(floor($k/2^$bit) - 2*floor($k/2^($bit + 1)))
    alter vb$bit dc = $&level
  end
  ac lin 101 2.4e9 3.6e9
  let zi = imag(v(tn) - v(tp))
  let fres = -1
  meas ac fres when zi=0 fall=1
  if fres < 0
    echo "osc_ac: no resonance in band $k"
    let const.failed = const.failed + 1
  end
  let const.freq[$k] = fres
end
setplot const
if failed > 0
  quit 1
end
echo "bands_ac $&freq" > osc_ac.txt
.endc

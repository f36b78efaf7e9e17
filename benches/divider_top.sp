Dipra divider at the top of the tuning range: presc and swallow from a tank-like source, n31 high

* supplies
Vdd vdd 0 {vdd}

* bias for the presc tail
* The other outputs see resistors that drop about 0.3 to 0.5 V, standing in for their diode loads.
Xbias vdd 0 0 icp ivco icml ibuf vmid bias
Rload_icp vdd icp 30k
Rload_ivco vdd ivco 3k
Rload_ibuf ibuf 0 10k

* tank stand-in
* 3.10 GHz, the upper channel, until t_step and 3.25 GHz after it, above the top of band 15 at
* every corner at -40 C (3.21 GHz at vdd - 0.3 V). Its phase is integrated on Cphase in cycles.
* The swing, 0.42 V peak a side, is a little under the tank's 0.45 V in bands 12 to 15 at ss,
* 1.14 V and -40 C with high-R passives, and 100 Ohm a side is the tank's resistance at resonance.
.param t_step=34n
.csparam t_step={t_step}
Bphase 0 phase i = time > t_step ? 3.25 : (time > 0 ? 3.10 : 0)
Cphase phase 0 1n
Rphase phase 0 1T
Btank_p tank_p 0 v = 0.4 + 0.42 * sin(2 * pi * v(phase))
Btank_n tank_n 0 v = 0.4 - 0.42 * sin(2 * pi * v(phase))
Rtank_p tank_p tp 100
Rtank_n tank_n tn 100
Cw_tp tp 0 15f
Cw_tn tn 0 15f

* divider
Xpresc vdd 0 0 tp tn mc pclk icml presc
Xswallow vdd 0 rst_n pclk n31 vdd vdd vdd vdd mc fb band0 band1 band2 band3 swallow
Cw_pclk pclk 0 10f
Cw_mc mc 0 5f

* loads: oscillator bank, PFD and logic
Cband0 band0 0 50f
Cband1 band1 0 50f
Cband2 band2 0 50f
Cband3 band3 0 50f
Cfb fb 0 60f

* n31 high and rst_n from kit buffers, reset released at 0.5 ns
Xn31 n31 vdd vdd 0 sg13g2_buf_1
.param t_release=0.5n
.csparam t_release={t_release}
Vrst rst_source 0 pwl(0 0 {t_release - 50p} 0 {t_release + 50p} {vdd})
Rrst rst_source rst_in 1k
Xrst rst_n rst_in vdd 0 sg13g2_buf_1

* counter in its reset state, without which the operating point fails at typ
.ic v(xswallow.q0)=0 v(xswallow.xstage0.qb)={vdd}
.ic v(xswallow.q1)=0 v(xswallow.xstage1.qb)={vdd}
.ic v(xswallow.q2)=0 v(xswallow.xstage2.qb)={vdd}
.ic v(xswallow.q3)=0 v(xswallow.xstage3.qb)={vdd}
.ic v(xswallow.q4)=0 v(xswallow.xstage4.qb)={vdd}
.ic v(xswallow.q5)=0 v(xswallow.xstage5.qb)={vdd}
.ic v(xswallow.q6)=0 v(xswallow.xstage6.qb)={vdd}
.ic v(xswallow.q7)=0 v(xswallow.xstage7.qb)={vdd}
.ic v(xswallow.sync1)=0 v(xswallow.xsync1.qb)={vdd}
.ic v(xswallow.run)=0 v(xswallow.xsync2.qb)={vdd}
.ic v(mc)=0 v(xswallow.xswallow_flop.qb)={vdd}
.ic v(xswallow.band_early)=0 v(xswallow.xband_flop.qb)={vdd}
.ic v(xswallow.band_armed)=0 v(xswallow.xband_arm.qb)={vdd}

.option method=trap
* 25 steps a cycle at 3.25 GHz
.tran 12p 54n

.control
run
.endc

.include $ROOT/benches/divider_top_meas.ctl

.end

Dipra divider bench: presc and swallow on a band-driven oscillator, wrong-state start, hop to 3.1 GHz and back, reset

* supplies, swallow on its own for the power figure
Vdd_analog vdd 0 {vdd}
Vdd_swallow vdd_swallow 0 {vdd}

* bias for the presc tail
* The other outputs see resistors that drop about 0.3 to 0.5 V, standing in for their diode loads.
Xbias vdd 0 0 icp ivco icml ibuf vmid bias
Rload_icp vdd icp 30k
Rload_ivco vdd ivco 3k
Rload_ibuf ibuf 0 10k

* oscillator stand-in
* Its frequency follows the band bits that the counter drives: 3.00 GHz at code 6 and 3.10 GHz at
* code 10, 25 MHz a code, so a skew between bits shows up as a frequency glitch. The phase is
* integrated on Cphase in cycles, and the tank is 0.3 V peak a side around vdd/2 through 50 Ohm.
* Each bit switches its share of the tank between 37.5 % and 62.5 % of vdd, as a bank switch
* does, so small ripple on a band line does not move the frequency.
Bcode code 0 v = 8*min(max(4*v(band3)/v(vdd)-1.5,0),1) + 4*min(max(4*v(band2)/v(vdd)-1.5,0),1)
+ + 2*min(max(4*v(band1)/v(vdd)-1.5,0),1) + min(max(4*v(band0)/v(vdd)-1.5,0),1)
Bphase 0 phase i = time > 0 ? 1e-9 * (3.0e9 + 25e6 * (v(code) - 6)) : 0
Cphase phase 0 1n
Rphase phase 0 1T
Btank_p tank_p 0 v = v(vdd)/2 + 0.3 * sin(2 * pi * v(phase))
Btank_n tank_n 0 v = v(vdd)/2 - 0.3 * sin(2 * pi * v(phase))
Rtank_p tank_p tp 50
Rtank_n tank_n tn 50
Cw_tp tp 0 10f
Cw_tn tn 0 10f

* divider
Xpresc vdd 0 0 tp tn mc clk icml presc
Xswallow vdd_swallow 0 rst_n clk n31 band_in0 band_in1 band_in2 band_in3 mc fb band0 band1 band2 band3 swallow
Cw_clk clk 0 5f
Cw_mc mc 0 5f

* loads: oscillator bank, PFD and logic
Cband0 band0 0 20f
Cband1 band1 0 20f
Cband2 band2 0 20f
Cband3 band3 0 20f
Cfb fb 0 20f

* logic stand-in
* A kit flip-flop on fb presents the channel just after a rising edge of fb, as the logic does.
* Channel 0 is n31 = 0 with band code 6 (0110) and channel 1 is n31 = 1 with code 10 (1010), so
* band_in2 and band_in3 follow n31 through inverters and the other two bits are tied.
* The request rises in the third period and falls in the sixth, so the hop up is presented at
* the fourth compare edge (about 30 ns) and the hop down at the seventh.
Xlogic_clock1 logic_clock_n fb vdd 0 sg13g2_inv_1
Xlogic_clock2 logic_clock logic_clock_n vdd 0 sg13g2_inv_1
Vlogic_reset logic_rst_n 0 pwl(0 0 0.2n 0 0.3n {vdd})
Vrequest request_source 0 pwl(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
Rrequest request_source request 1k
Xlogic_n31 n31 n31_n logic_clock request logic_rst_n vdd 0 sg13g2_dfrbp_1
Xlogic_band3 band_in3 n31_n vdd 0 sg13g2_inv_1
Xlogic_band2 band_in2 n31 vdd 0 sg13g2_inv_1
Xlogic_band1 band_in1 0 vdd 0 sg13g2_inv_1
Xlogic_band0 band_in0 vdd vdd 0 sg13g2_inv_1

* reset pin, asserted after the hop down
* The reset is last because band reads 0 for the first period after it, and waiting that out
* cost two more periods. It comes about 1.5 ns after the sixth edge from the hop, whose time
* moves by up to a nanosecond with the start-up at each corner.
Vrst rst_source 0 pwl(0 {vdd} 82n {vdd} 82.1n 0 83n 0 83.1n {vdd})
Rrst rst_source rst_n 1k

* wrong start state
* The ring starts in 10101110 (q0 first) with rst_n high. That state lies on a wrong cycle of a
* plain twisted ring and is among the slowest to reach the counting cycle here (11 clocks).
* The static flip-flops and latches start at n31 = 0 and band 6.
.ic v(xswallow.q0)={vdd} v(xswallow.xstage0.qb)=0
.ic v(xswallow.q1)=0 v(xswallow.xstage1.qb)={vdd}
.ic v(xswallow.q2)={vdd} v(xswallow.xstage2.qb)=0
.ic v(xswallow.q3)=0 v(xswallow.xstage3.qb)={vdd}
.ic v(xswallow.q4)={vdd} v(xswallow.xstage4.qb)=0
.ic v(xswallow.q5)={vdd} v(xswallow.xstage5.qb)=0
.ic v(xswallow.q6)={vdd} v(xswallow.xstage6.qb)=0
.ic v(xswallow.q7)=0 v(xswallow.xstage7.qb)={vdd}
.ic v(xswallow.sync1)={vdd} v(xswallow.xsync1.qb)=0
.ic v(xswallow.run)={vdd} v(xswallow.xsync2.qb)=0
.ic v(mc)=0 v(xswallow.xswallow_flop.qb)={vdd}
.ic v(xswallow.n31_latched)=0 v(xswallow.n31_latched_n)={vdd} v(xswallow.xlatch_n31.net5)=0
+ v(xswallow.xlatch_n31.net2)={vdd} v(xswallow.xlatch_n31.net1)={vdd}
+ v(xswallow.xlatch_n31.net4)=0 v(xswallow.xlatch_n31.net6)={vdd}
.ic v(xswallow.band_early)=0 v(xswallow.xband_flop.qb)={vdd}
.ic v(xswallow.band_armed)=0 v(xswallow.xband_arm.qb)={vdd}
.ic v(xswallow.pending0)=0 v(xswallow.pending0_n)={vdd} v(xswallow.xpending0.net5)=0
+ v(xswallow.xpending0.net2)={vdd} v(xswallow.xpending0.net1)={vdd}
+ v(xswallow.xpending0.net4)=0 v(xswallow.xpending0.net6)={vdd}
.ic v(xswallow.pending1)={vdd} v(xswallow.pending1_n)=0 v(xswallow.xpending1.net5)={vdd}
+ v(xswallow.xpending1.net2)=0 v(xswallow.xpending1.net1)=0
+ v(xswallow.xpending1.net4)={vdd} v(xswallow.xpending1.net6)=0
.ic v(xswallow.pending2)={vdd} v(xswallow.pending2_n)=0 v(xswallow.xpending2.net5)={vdd}
+ v(xswallow.xpending2.net2)=0 v(xswallow.xpending2.net1)=0
+ v(xswallow.xpending2.net4)={vdd} v(xswallow.xpending2.net6)=0
.ic v(xswallow.pending3)=0 v(xswallow.pending3_n)={vdd} v(xswallow.xpending3.net5)=0
+ v(xswallow.xpending3.net2)={vdd} v(xswallow.xpending3.net1)={vdd}
+ v(xswallow.xpending3.net4)=0 v(xswallow.xpending3.net6)={vdd}
.ic v(band0)=0 v(xswallow.xlatch_band0.s)={vdd}
.ic v(band1)={vdd} v(xswallow.xlatch_band1.s)=0
.ic v(band2)={vdd} v(xswallow.xlatch_band2.s)=0
.ic v(band3)=0 v(xswallow.xlatch_band3.s)={vdd}
.ic v(phase)=0

* The operating point failed at ss, 1.14 V, -40 C, with gmin and source stepping both, until the
* CML reference's gate had a starting guess.
.nodeset v(xbias.pgate_cml)={vdd - 0.7}

.option method=trap
* 25 steps a cycle are enough here because the stand-in's frequency comes from its phase
* integral, not from a tank. At typ no period moved by more than 0.12 ps against 6.67 ps steps.
.tran 13.3p 87n

.control
run

* bench timing
let t_request_up = 25.05e-9
let t_request_down = 55.05e-9
let t_assert = 82.05e-9
let t_release = 83.05e-9
let period = 10e-9
.endc

* edges, periods and figures
.include $ROOT/benches/divider_meas.ctl

.end

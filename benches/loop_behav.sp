Dipra behavioural loop at the design's loop numbers
* Loop-number check only: ideal PFD, pump, filter, oscillator and divider.
* None of these elements stands in for a block of the IP.

.param vdd=1.2 fref=100e6 ndiv=30 kvco=80e6 f0=3.0e9
.param iunit=100e-6 r0=25e3 cz=25e-12 cp=1e-12
.param perr0=0.5e-9 tref0=4e-9

* bandwidth state: 6 (wide) down to 0 in six steps, each at an fb falling edge
.param t0=1.004e-6 tstep=0.3e-6
vstate state 0 pwl(0 6 {t0} 6 {t0+1p} 5 {t0+tstep} 5 {t0+tstep+1p} 4
+ {t0+2*tstep} 4 {t0+2*tstep+1p} 3 {t0+3*tstep} 3 {t0+3*tstep+1p} 2
+ {t0+4*tstep} 2 {t0+4*tstep+1p} 1 {t0+5*tstep} 1 {t0+5*tstep+1p} 0)

* reference
vref ref 0 pulse(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})

* oscillator phase in cycles, started perr0 late
cphase phase 0 1
bphase 0 phase i={f0 + kvco*(v(vtune)-vdd/2)}
.ic v(phase)={-f0*(tref0+perr0)}

* divider
bfb fb 0 v={vdd/2 + vdd/2*tanh(20*sin(2*pi*v(phase)/ndiv))}

* tristate PFD with 150 ps reset delay
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
aup one dref zero rst up upb dff
adn one dfb zero rst dn dnb dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
aone one one_src
azero zero zero_src
.model zero_src d_pulldown
.model one_src d_pullup
aand [up dn] rst and
.model and d_and(rise_delay=150p fall_delay=20p)
aout [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and filter
bcp 0 vtune i={iunit*pow(2, v(state))*(v(vup)-v(vdn))/vdd}
brz vtune cz i={(v(vtune)-v(cz))*pow(2, v(state)/2)/r0}
ccz cz 0 {cz}
ccp vtune 0 {cp}
.ic v(vtune)={vdd/2} v(cz)={vdd/2}

.option method=trap
.tran 5p 6u 0 5p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_behav.dat v(ref) v(fb) v(phase) v(vtune) v(state)
.endc
.end

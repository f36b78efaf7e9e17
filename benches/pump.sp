pump bench: cp alone, DC currents and wide-state pulses

.param vsel=1 bwv=0 udc=0 ddc=0
.param vo={vsel == 0 ? 0.3 : (vsel == 1 ? vdd/2 : vdd-0.3)}

* supplies and reference
Vdd vdd 0 {vdd}
Ibias icp 0 10u
Ven en_cp 0 {vdd}
Vbw bw 0 {bwv*vdd}

* steering inputs, 50 ps edges through 1 kOhm
* Each line is a pulse source in series with a DC source, so the DC runs hold up or dn on without touching the pulse trains.
* Cycles at 0, 10 ns: up alone at 1 ns, dn alone at 6 ns, 0.5 ns each. Cycles at 20, 30, 40 ns: up and dn together, 150 ps.
Vupp upp 0 pwl(0 0 1n 0 1.05n {vdd} 1.5n {vdd} 1.55n 0 11n 0 11.05n {vdd} 11.5n {vdd} 11.55n 0
+ 21n 0 21.05n {vdd} 21.15n {vdd} 21.2n 0 31n 0 31.05n {vdd} 31.15n {vdd} 31.2n 0 41n 0 41.05n {vdd} 41.15n {vdd} 41.2n 0)
Vupbp upbp 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd} 11n {vdd} 11.05n 0 11.5n 0 11.55n {vdd}
+ 21n {vdd} 21.05n 0 21.15n 0 21.2n {vdd} 31n {vdd} 31.05n 0 31.15n 0 31.2n {vdd} 41n {vdd} 41.05n 0 41.15n 0 41.2n {vdd})
Vdnp dnp 0 pwl(0 0 6n 0 6.05n {vdd} 6.5n {vdd} 6.55n 0 16n 0 16.05n {vdd} 16.5n {vdd} 16.55n 0
+ 21n 0 21.05n {vdd} 21.15n {vdd} 21.2n 0 31n 0 31.05n {vdd} 31.15n {vdd} 31.2n 0 41n 0 41.05n {vdd} 41.15n {vdd} 41.2n 0)
Vdnbp dnbp 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 6.5n 0 6.55n {vdd} 16n {vdd} 16.05n 0 16.5n 0 16.55n {vdd}
+ 21n {vdd} 21.05n 0 21.15n 0 21.2n {vdd} 31n {vdd} 31.05n 0 31.15n 0 31.2n {vdd} 41n {vdd} 41.05n 0 41.15n 0 41.2n {vdd})
Vupd ups upp {udc*vdd}
Vupbd upbs upbp {-udc*vdd}
Vdnd dns dnp {ddc*vdd}
Vdnbd dnbs dnbp {-ddc*vdd}
Rup ups up 1k
Rupb upbs upb 1k
Rdn dns dn 1k
Rdnb dnbs dnb 1k

* tune node held at vo
Vset set 0 {vo}
Rset set hold 1
Chold hold 0 1n
Vq hold out 0

* the pump inside its cpf block, filter hold switch open
Vhold_off hold_switch 0 0
Vmid vmid 0 {vdd/2}
Xdut vdd 0 up upb dn dnb bw bw bw bw bw bw en_cp hold_switch vmid icp out cpf

.option method=trap

.control
set failed = 0
set worst_match = 0

* DC currents, states 0 and 6, three tune voltages
foreach state 0 1
  alterparam bwv = $state
  foreach sel 0 1 2
    alterparam vsel = $sel
    alterparam udc = 1
    alterparam ddc = 0
    reset
    op
    let iup = -i(vq)
    set iup_val = $&iup
    alterparam udc = 0
    alterparam ddc = 1
    reset
    op
    let idn = i(vq)
    let iupv = $iup_val
    let match = 200 * abs(iupv - idn) / (iupv + idn)
    if iupv < 1e-6 or idn < 1e-6
      set failed = 1
    end
    let previous = $worst_match
    if match > previous
      set worst_match = $&match
    end
    if $sel = 1
      if $state = 0
        set iup_s0 = $iup_val
        set idn_s0 = $&idn
      else
        set iup_s6 = $iup_val
        set idn_s6 = $&idn
      end
    end
  end
end

* quiescent supply, state 0, no pulses
alterparam bwv = 0
alterparam vsel = 1
alterparam udc = 0
alterparam ddc = 0
reset
op
let iq = -i(vdd)
set iq_val = $&iq

* wide-state pulses at the three tune voltages
set worst_dev = 0
set worst_charge = 0
foreach sel 0 1 2
  alterparam bwv = 1
  alterparam vsel = $sel
  alterparam udc = 0
  alterparam ddc = 0
  reset
  tran 20p 50n
  let dev = abs(v(xdut.xpump.dummy) - v(out))
  let devmax = -1
  let charge = 1e99
  meas tran devmax max dev from=0.5n to=50n
  let into_out = -i(vq)
  meas tran charge integ into_out from=30.5n to=40.5n
  if devmax < 0 or abs(charge) > 1e90
    set failed = 1
  end
  let previous = $worst_dev
  if devmax > previous
    set worst_dev = $&devmax
  end
  let previous = $worst_charge
  let magnitude = abs(charge)
  if magnitude > previous
    set worst_charge = $&magnitude
  end
end

if $failed = 1
  echo "pump: a measure failed"
  quit 1
end

let iup_s0 = $iup_s0 * 1e6
let idn_s0 = $idn_s0 * 1e6
let iup_s6 = $iup_s6 * 1e6
let idn_s6 = $idn_s6 * 1e6
let iq_s0 = $iq_val * 1e6
let match_pct = $worst_match
let dev_mv = $worst_dev * 1e3
let charge_fc = $worst_charge * 1e15
echo "iup_ua_s0 = $&iup_s0"
echo "idn_ua_s0 = $&idn_s0"
echo "iup_ua_s6 = $&iup_s6"
echo "idn_ua_s6 = $&idn_s6"
echo "match_pct = $&match_pct"
echo "dummy_dev_mv = $&dev_mv"
echo "charge_err_fc = $&charge_fc"
echo "iq_ua_s0 = $&iq_s0"
.endc

.end

#!/usr/bin/env bash
# known-answer tests of benches/phasestep_meas.ctl on synthetic oscillator phases
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_phasestep_meas "${1:-benches/phasestep_meas.ctl}"

# The phase is f0 * (t - tref0 - tau), so fb's edges lie at tref0 + tau + k * 10 ns and the
# phase error against the reference at tref0 + shift + k * 10 ns is tau - shift. tau holds one
# value up to 100 ns and another from 1.5 us on. Volts stand for oscillator cycles.
phase_pwl() {
  awk -v a="$1" -v b="$2" -v stop="$3" 'BEGIN {
    f0 = 3e9; t0 = 3e-9
    printf "0 %.9f 100n %.9f 1.5u %.9f %gu %.9f", f0 * (0 - t0 - a), f0 * (100e-9 - t0 - a),
      f0 * (1.5e-6 - t0 - b), stop, f0 * (stop * 1e-6 - t0 - b)
  }'
}

# deck NAME LATE_START LATE_REST EARLY_START EARLY_REST [STOP_US] [SKIP]: errors in ps
deck() {
  local name=$1 stop=${6:-2.01} skip=${7:-}
  local la lb ea eb
  la=$(awk -v e="$2" 'BEGIN { print (e + 300) * 1e-12 }')
  lb=$(awk -v e="$3" 'BEGIN { print (e + 300) * 1e-12 }')
  ea=$(awk -v e="$4" 'BEGIN { print (e - 300) * 1e-12 }')
  eb=$(awk -v e="$5" 'BEGIN { print (e - 300) * 1e-12 }')
  {
    echo "phase step measurement test $name"
    echo ".param f0=3.0e9 ndiv=30 tref0=3n tstop=${stop}u"
    echo ".csparam f0={f0}"
    echo ".csparam ndiv={ndiv}"
    echo ".csparam tref0={tref0}"
    echo ".csparam tstop={tstop}"
    echo "Vlate late 0 pwl($(phase_pwl "$la" "$lb" "$stop"))"
    echo "Vearly early 0 pwl($(phase_pwl "$ea" "$eb" "$stop"))"
    echo "Rlate late 0 1k"
    echo "Rearly early 0 1k"
    echo ".control"
    echo "tran 1n ${stop}u"
    [ -z "$skip" ] && echo "let phase = v(late)"
    echo "set plot_late = \$curplot"
    echo "tran 1n ${stop}u"
    echo "let phase = v(early)"
    echo "set plot_early = \$curplot"
    echo ".endc"
    echo ".include $piece"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# the late run comes to rest above the early one, then below it
deck late_above -290 37 270 -61
check "late_above runs" $?
near late_above perr_start_late_ps -290 0.01
near late_above perr_start_early_ps 270 0.01
near late_above perr_rest_late_ps 37 0.01
near late_above perr_rest_early_ps -61 0.01
near late_above rest_gap_ps 98 0.01

deck late_below -310 -61 280 37
near late_below perr_rest_late_ps -61 0.01
near late_below perr_rest_early_ps 37 0.01
near late_below rest_gap_ps 98 0.01

# inputs that must fail
deck missing_phase -290 37 270 -61 2.01 skip
grep -q "could not read a phase error" "$work/missing_phase.log"
check "missing_phase fails" $?
[ -z "$(value missing_phase rest_gap_ps)" ]
check "missing_phase prints no gap" $?
deck short_run -290 37 270 -61 1.9
grep -q "could not read a phase error" "$work/short_run.log"
check "short_run fails" $?
[ -z "$(value short_run rest_gap_ps)" ]
check "short_run prints no gap" $?

echo "test_phasestep_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

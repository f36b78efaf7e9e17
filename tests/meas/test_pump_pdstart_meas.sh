#!/usr/bin/env bash
# known-answer tests of benches/pump_pdstart.ctl on synthetic output currents
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_pump_pdstart_meas "${1:-benches/pump_pdstart.ctl}"

# deck from the PWL of the output current; with no PWL the vector is left out
deck() {
  local name=$1 pwl=$2
  {
    echo "pump power-down measurement test $name"
    echo "Vout out_node 0 pwl(0 0 100n 0 $pwl)"
    echo ".control"
    echo "tran 1n 6u 0 10n"
    [ -n "$pwl" ] && echo "let pd_out = v(out_node)"
    echo "let t_pd_release = 100n"
    echo "let t_pd_end = 6u"
    echo "set failed = 0"
    echo ".endc"
    echo ".include $piece"
    echo ".control"
    echo 'echo "failed = $failed"'
    echo 'echo "pd_start_us = $pd_start_us"'
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# Currents in amperes, read as volts. From 98 uA at 2.1 us the current climbs to 100 uA at
# 4.1 us, so it is within 1 % from 3.1 us, 3.0 us after the release at 0.1 us.
deck undershoot "2.1u 98u 4.1u 100u 6u 100u"
near undershoot failed 0 0
near undershoot pd_start_us 3.0 0.01

# From 103 uA at 1.1 us down to 100 uA at 2.6 us, within 1 % from 2.1 us
deck overshoot "1.1u 103u 2.6u 100u 6u 100u"
near overshoot failed 0 0
near overshoot pd_start_us 2.0 0.01

# inputs that must fail
deck still_rising "6u 100u"
near still_rising failed 1 0
deck never_starts "6u 0"
near never_starts failed 1 0
deck missing_current ""
near missing_current failed 1 0

echo "test_pump_pdstart_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

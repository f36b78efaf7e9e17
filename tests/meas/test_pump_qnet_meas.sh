#!/usr/bin/env bash
# known-answer tests of benches/pump_qnet.ctl on synthetic output currents
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_pump_qnet_meas "${1:-benches/pump_qnet.ctl}"

# The bench counts state s over the 10 ns from 6 + 20 s ns. Each state gets a triangle of
# current 0.4 ns wide at 8 + 20 s ns with the charge given in fC, and the first period after
# each move (16 + 20 s to 26 + 20 s ns) gets 50 fC more, which must not be counted. Volts
# stand for amperes.
current_pwl() {
  awk -v charges="$1" 'BEGIN {
    n = split(charges, q, " ")
    out = "0 0"
    for (s = 0; s < n; s++) {
      counted = 8 + 20 * s
      peak = 2 * q[s + 1] * 1e-15 / 0.4e-9
      out = out sprintf(" %.4fn 0 %.4fn %.6e %.4fn 0", counted, counted + 0.2, peak, counted + 0.4)
      extra = 18 + 20 * s
      out = out sprintf(" %.4fn 0 %.4fn %.6e %.4fn 0", extra, extra + 0.2, 2 * 50e-15 / 0.4e-9, extra + 0.4)
    }
    print out
  }'
}

# deck NAME CHARGES [STOP] [SKIP]: STOP ends the run early, SKIP leaves the current out
deck() {
  local name=$1 charges=$2 stop=${3:-136} skip=${4:-}
  {
    echo "pump net charge measurement test $name"
    echo "Vout out_node 0 pwl($(current_pwl "$charges"))"
    echo ".control"
    echo "tran 10p ${stop}n 0 50p"
    [ -z "$skip" ] && echo "let into_out = v(out_node)"
    echo "set failed = 0"
    echo ".endc"
    echo ".include $piece"
    echo ".control"
    echo 'echo "failed = $failed"'
    for state in 0 1 2 3 4 5 6; do echo "echo \"qnet${state}_fc = \$qnet$state\""; done
    echo 'echo "qnet_max_fc = $qnet_max"'
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# the largest magnitude negative and early, then positive and late
deck early_negative "-1.5 -4 -31.5 12 -9 20 -25"
check "early_negative runs" $?
near early_negative failed 0 0
near early_negative qnet0_fc -1.5 0.05
near early_negative qnet2_fc -31.5 0.05
near early_negative qnet3_fc 12 0.05
near early_negative qnet6_fc -25 0.05
near early_negative qnet_max_fc 31.5 0.05

deck late_positive "-1.5 -4 -25 12 -9 20 31.5"
near late_positive failed 0 0
near late_positive qnet6_fc 31.5 0.05
near late_positive qnet_max_fc 31.5 0.05

# inputs that must fail
deck missing_current "1 2 3 4 5 6 7" 136 skip
near missing_current failed 1 0
deck short_run "1 2 3 4 5 6 7" 120
near short_run failed 1 0

echo "test_pump_qnet_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

#!/usr/bin/env bash
# known-answer tests of benches/pump_gain.ctl on synthetic filter currents
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_pump_gain_meas "${1:-benches/pump_gain.ctl}"

# The bench's schedule: compare edges every 10 ns from 2 ns, five at the first offset and five
# at the second, the first three of each left out. Period k gets a triangle of current 0.4 ns wide
# from 0.3 ns after its compare edge with the charge given in fC (ten values a level), and
# 1.5 ns before the next edge 1 fC more, which still belongs to it. Volts stand for amperes.
current_pwl() {
  awk -v charges="$1" 'BEGIN {
    n = split(charges, q, " ")
    out = "0 0"
    for (k = 0; k < n; k++) {
      edge = 2 + 10 * k
      if (k > 0) out = out sprintf(" %.4fn 0 %.4fn %.6e %.4fn 0", edge - 1.5, edge - 1.4, 2 * 1e-15 / 0.2e-9, edge - 1.3)
      peak = 2 * q[k + 1] * 1e-15 / 0.4e-9
      out = out sprintf(" %.4fn 0 %.4fn %.6e %.4fn 0", edge + 0.3, edge + 0.5, peak, edge + 0.7)
    }
    print out
  }'
}

# settings: the bench's, with OFFSETS (two values in s) and any extra lines
settings() {
  local offsets=${1:-"0 20e-12"}
  printf 'let gain_first = 2n\nlet gain_period = 10n\nlet gain_periods_a = 5\nlet gain_periods_b = 5\n'
  printf 'let gain_settle = 3\nlet gain_offset_a = %s\nlet gain_offset_b = %s\nlet gain_nominal = 6.4m\n' $offsets
}

# deck NAME LEVEL1 LEVEL2 LEVEL3 [SETTINGS] [STOP]: an empty level is left out
deck() {
  local name=$1 stop=${6:-102} level
  {
    echo "pump gain measurement test $name"
    for level in 1 2 3; do
      local charges=${*:level+1:1}
      [ -n "$charges" ] && echo "V$level level${level}_node 0 pwl($(current_pwl "$charges"))"
    done
    echo ".control"
    echo "tran 10p ${stop}n 0 50p"
    for level in 1 2 3; do
      local charges=${*:level+1:1}
      [ -n "$charges" ] && echo "let gain_current$level = v(level${level}_node)"
    done
    echo "${5:-$(settings)}"
    echo "set failed = 0"
    echo ".endc"
    echo ".include $piece"
    echo ".control"
    echo 'echo "failed = $failed"'
    for level in 1 2 3; do
      echo "echo \"gain_fc_per_ps_level$level = \$gain_level$level\""
      echo "echo \"qfree_fc_level$level = \$qzero_level$level\""
    done
    echo 'echo "gain_pct = $gain_pct"'
    echo 'echo "gain_unsettled_fc = $gain_unsettled"'
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# The counted periods are 3 and 4 at the first offset and 8 and 9 at the second. Every period
# but the last takes the 1 fC before the next edge, so a level with charges A3 A4 and B8 B9
# reads (A3 + A4) / 2 + 1 and (B8 + B9 + 1) / 2.
low="50 55 60 60 61 160 170 175 176.2 177.2"
middle="-10 -10 -10 -11 -11 40 45 52 53 53"
high="5 5 5 5 5 120 125 132 133 133"
# low: 61.5 and 177.2, gain (177.2 - 61.5) / 20 = 5.785 fC/ps, 90.39 %
# middle: -10 and 53.5, gain 3.175 fC/ps, 49.61 %
# high: 6 and 133.5, gain 6.375 fC/ps, 99.61 %
deck middle_worst "$low" "$middle" "$high"
check "middle_worst runs" $?
near middle_worst failed 0 0
near middle_worst gain_fc_per_ps_level1 5.785 0.005
near middle_worst gain_fc_per_ps_level2 3.175 0.005
near middle_worst gain_fc_per_ps_level3 6.375 0.005
near middle_worst qfree_fc_level1 61.5 0.05
near middle_worst qfree_fc_level2 -10 0.05
near middle_worst qfree_fc_level3 6 0.05
near middle_worst gain_pct 49.61 0.05
near middle_worst gain_unsettled_fc 1 0.02

# the worst first, then last
deck first_worst "$middle" "$high" "$low"
near first_worst gain_pct 49.61 0.05
near first_worst gain_fc_per_ps_level1 3.175 0.005
deck last_worst "$high" "$low" "$middle"
near last_worst gain_pct 49.61 0.05
near last_worst gain_fc_per_ps_level3 3.175 0.005

# a pump that loses charge as up leads reads a negative gain, and the worst is that one
falling="80 80 80 80 80 30 30 30 30 30"
deck falling "$low" "$falling" "$high"
near falling gain_fc_per_ps_level2 -2.525 0.005
near falling gain_pct -39.45 0.05

# offsets of -20 and +20 ps: the charge at zero offset lies between the two
deck symmetric "$low" "$middle" "$high" "$(settings "-20e-12 20e-12")"
near symmetric gain_fc_per_ps_level1 2.8925 0.005
near symmetric qfree_fc_level1 119.35 0.05

# inputs that must fail
deck missing_level "$low" "" "$high"
near missing_level failed 1 0
deck short_run "$low" "$middle" "$high" "$(settings)" 95
near short_run failed 1 0
deck same_offsets "$low" "$middle" "$high" "$(settings "20e-12 20e-12")"
near same_offsets failed 1 0
deck no_nominal "$low" "$middle" "$high" "$(settings | grep -v nominal)"
near no_nominal failed 1 0
deck all_settling "$low" "$middle" "$high" "$(settings | sed 's/gain_settle = 3/gain_settle = 5/')"
near all_settling failed 1 0

echo "test_pump_gain_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

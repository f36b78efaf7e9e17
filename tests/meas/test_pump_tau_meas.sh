#!/usr/bin/env bash
# known-answer tests of benches/pump_tau.ctl on synthetic dummy-node steps
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_pump_tau_meas "${1:-benches/pump_tau.ctl}"

# The output sits at 0.6 V and steps up 5 mV at 5 ns in 50 ps, and the dummy node sits 3 mV
# above it. After the step the dummy node's lag is LAG(t) times the step, t in ns from the step,
# written on a 10 ps grid to 85 ns (or STOP).
traces() {
  awk -v lag="$1" -v stop="${2:-85}" -v size="${3:-0.005}" 'BEGIN {
    out = "0 0.6"; dummy = "0 0.603"
    for (step = 1; step * 0.01 <= stop + 1e-9; step++) {
      t = step * 0.01
      d = t - 5
      ramp = d <= 0 ? 0 : (d >= 0.05 ? 1 : d / 0.05)
      v = 0.6 + size * ramp
      g = 0
      if (d > 0) {
        x = d
        if (lag == "exp2") g = -exp(-x / 2)
        if (lag == "exp20") g = -exp(-x / 20)
        if (lag == "exp100") g = -exp(-x / 100)
        if (lag == "ring") g = -exp(-x / 6) * cos(6.283185307 * x / 10)
        if (lag == "wrong") g = -2 * (1 - exp(-x / 2))
      }
      out = out sprintf(" %.2fn %.9f", t, v)
      dummy = dummy sprintf(" %.2fn %.9f", t, v + 0.003 + g * size)
    }
    print out > "/dev/stderr"
    print dummy
  }'
}

# deck NAME LAG [STOP] [SKIP] [SIZE] [END]: the measure is told that the run ends at END
deck() {
  local name=$1 lag=$2 stop=${3:-85} skip=${4:-} size=${5:-0.005} end=${6:-85}
  traces "$lag" "$stop" "$size" > "$work/$name.dummy" 2> "$work/$name.out"
  {
    echo "pump dummy time constant measurement test $name"
    echo "Vout out_node 0 pwl($(cat "$work/$name.out"))"
    echo "Vdummy dummy_node 0 pwl($(cat "$work/$name.dummy"))"
    echo ".control"
    echo "tran 10p ${stop}n 0 20p"
    [ "$skip" = dummy ] || echo "let tau_dummy = v(dummy_node)"
    echo "let tau_out = v(out_node)"
    echo "let tau_step = 5n"
    echo "let tau_end = ${end}n"
    echo "set failed = 0"
    echo ".endc"
    echo ".include $piece"
    echo ".control"
    echo 'echo "failed = $failed"'
    echo 'echo "dummy_tau_ns = $dummy_tau_ns"'
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# first-order lags of 2 and 20 ns, within 1/e at exactly their time constant
deck fast exp2
check "fast runs" $?
near fast failed 0 0
near fast dummy_tau_ns 2.0 0.02
deck slow exp20
near slow failed 0 0
near slow dummy_tau_ns 20.0 0.05

# a run as long as the bench's
deck long exp20 305 "" 0.005 305
near long failed 0 0
near long dummy_tau_ns 20.0 0.05

# A lag that rings is judged at its last excursion beyond 1/e: exp(-t/6) |cos(2 pi t/10)|
# last equals 1/e near 5.59 ns, on the swing after the first zero.
ring=$(awk 'BEGIN { a = 5; b = 7.5; for (i = 0; i < 60; i++) { m = (a + b) / 2; if (exp(-m / 6) * -cos(6.283185307 * m / 10) > exp(-1)) a = m; else b = m } printf "%.4f", a }')
deck ring ring
near ring failed 0 0
near ring dummy_tau_ns "$ring" 0.02

# inputs that must fail
deck wrong_way wrong
near wrong_way failed 1 0
deck too_slow exp100
near too_slow failed 1 0
deck missing_dummy exp2 85 dummy
near missing_dummy failed 1 0
deck short_run exp2 60
near short_run failed 1 0
deck no_step exp2 85 "" 0
near no_step failed 1 0

echo "test_pump_tau_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

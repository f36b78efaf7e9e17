#!/usr/bin/env bash
# known-answer tests of benches/agree_trace.ctl on synthetic residual phases
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_agree_trace_meas "${1:-benches/agree_trace.ctl}"
cases=$(realpath "$(dirname "$0")/../cases/agree")

# deck NAME CASE TSTOP [FAIL_FROM [NODE]]: the residual phase of tests/cases/agree/CASE.txt as a
# PWL on NODE; a FAIL_FROM of "none" leaves fail_from_value out
# Each case line is a run of periods and their offset from 3.10 GHz in Hz. The phase is 0 up to
# the first compare edge at 3.5249 ns and grows by offset times 10 ns over each period. Past 1 us
# that edge puts the pauses 4.9 ps after a six-digit stop time.
deck() {
  local name=$1 case=$2 tstop=$3 fail_from=${4:-1} node=${5:-residual}
  local pwl
  pwl=$(awk '!/^#/ && NF == 2 { for (k = 0; k < $1; k++) { t += 10e-9; phase += $2 * 10e-9
      printf " %.8e %.9g", 3.5249e-9 + t, phase } }' "$cases/$case.txt")
  # time points 2 ps before every period's end, where a pause that comes early can stop
  local early
  early=$(awk 'BEGIN { for (k = 1; k <= 300; k++) printf " %.8e %d", 3.5249e-9 + k * 10e-9 - 2e-12, k % 2 }')
  {
    echo "agree trace measurement test $name"
    echo "Vphase $node 0 pwl(0 0 3.5249e-9 0$pwl)"
    echo "Vearly early 0 pwl(0 0$early)"
    if [ "$fail_from" = none ]; then
      echo ".csparam tref0_value=3.4999e-9 tstop_value=$tstop"
    else
      echo ".csparam tref0_value=3.4999e-9 tstop_value=$tstop fail_from_value=$fail_from"
    fi
    echo ".tran 1n $tstop 0 1n"
    echo ".include $piece"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
  echo $? > "$work/$name.status"
  [ -f "$work/agree_residual.txt" ] && mv "$work/agree_residual.txt" "$work/$name.txt"
}

# periods NAME: data lines of the run's trace; offset NAME K: period K's offset in Hz
periods() { grep -vc '^#' "$work/$1.txt" 2>/dev/null; }
offset() { awk -v k="$2" '!/^#/ { n++; if (n == k) print $2 }' "$work/$1.txt" 2>/dev/null; }
ended() { sed -n 's/^agree: .*run ended at \([0-9.e+-]*\) us$/\1/p' "$work/$1.log"; }
simulated() { sed -n 's/^agree: simulated to \([0-9.e+-]*\) us.*$/\1/p' "$work/$1.log"; }
is() {
  local got=$2
  awk -v a="$got" -v w="$3" -v tol="$4" 'BEGIN { exit !(a != "" && a - w <= tol && w - a <= tol) }'
  check "$1 = $got, expected $3" $?
}

# 10 periods 1000 ppm high, 10 periods 500 ppm low, then within 100 ppm: the last period out is
# the 20th, so the run ends at the first pause with 15 periods inside, after period 35 (0.35 us).
deck settles settles 1.0036e-6
is "settles: status" "$(cat "$work/settles.status")" 0 0
is "settles: periods" "$(periods settles)" 35 0
is "settles: end" "$(ended settles)" 0.35 1e-9
is "settles: period 5" "$(offset settles 5)" 3.1e6 1
is "settles: period 15" "$(offset settles 15)" -1.55e6 1
is "settles: period 30" "$(offset settles 30)" 2e5 1

# the same, but period 31 is 129 ppm high: the run goes on to period 46, 15 after it
deck leaves_again leaves_again 1.0036e-6
is "leaves_again: periods" "$(periods leaves_again)" 46 0
is "leaves_again: end" "$(ended leaves_again)" 0.46 1e-9
is "leaves_again: simulated" "$(simulated leaves_again)" 0.4645 0.0015
is "leaves_again: period 31" "$(offset leaves_again 31)" 4e5 1

# 129 ppm either side throughout: the run goes to its end, 30 periods
deck never_settles never_settles 0.3036e-6
is "never_settles: status" "$(cat "$work/never_settles.status")" 0 0
is "never_settles: periods" "$(periods never_settles)" 30 0
is "never_settles: period 2" "$(offset never_settles 2)" -4e5 1

# Past 1 us a pause comes a few ps early, which is no failure: 125 periods
deck long_run never_settles_long 1.2536e-6
is "long_run: status" "$(cat "$work/long_run.status")" 0 0
is "long_run: periods" "$(periods long_run)" 125 0

# With periods out of tolerance after 0.125 us deciding the row, the run ends at period 13, the
# first out after 0.125 us, and simulates no further than the next time step past it.
deck late never_settles 0.3036e-6 0.125e-6
is "late: status" "$(cat "$work/late.status")" 0 0
is "late: periods" "$(periods late)" 13 0
is "late: simulated" "$(simulated late)" 0.1345 0.0015
# The same with the row decided from 0.145 us: period 15 is high, 14 low.
deck late_high never_settles 0.3036e-6 0.145e-6
is "late_high: periods" "$(periods late_high)" 15 0
is "late_high: period 15" "$(offset late_high 15)" 4e5 20
# Periods 35 on of leaves_again are 200 kHz off, so from 0.34 us nothing decides before it
# settles; it pauses every period from 0.35 us and ends at period 46 as before.
deck in_time leaves_again 1.0036e-6 0.34e-6
is "in_time: periods" "$(periods in_time)" 46 0

# an input that must fail: no residual node
deck missing_phase settles 1.0036e-6 1 elsewhere
check "missing_phase: status $(cat "$work/missing_phase.status")" "$( [ "$(cat "$work/missing_phase.status")" != 0 ] && echo 0 || echo 1)"
grep -q 'phase not found' "$work/missing_phase.log"
check "missing_phase: no 'phase not found' in the log" $?

# inputs that must fail: no fail_from_value, and a negative one
deck no_fail_from settles 1.0036e-6 none
check "no_fail_from: status $(cat "$work/no_fail_from.status")" "$( [ "$(cat "$work/no_fail_from.status")" != 0 ] && echo 0 || echo 1)"
grep -q 'is missing' "$work/no_fail_from.log"
check "no_fail_from: no 'is missing' in the log" $?
deck negative_fail_from settles 1.0036e-6 -1e-7
check "negative_fail_from: status $(cat "$work/negative_fail_from.status")" "$( [ "$(cat "$work/negative_fail_from.status")" != 0 ] && echo 0 || echo 1)"

echo "test_agree_trace_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

#!/usr/bin/env bash
# known-answer tests of benches/divider_meas.ctl on synthetic waveforms
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_divider_meas "${1:-benches/divider_meas.ctl}"

# Times are in ns. Every edge is a 40 ps ramp centred on its time, so the half-supply crossing
# falls exactly on it. fb stays high for 5.3 ns (53 %) and falls at the reset if it is high then.
high=5.3

# PWL of a line from "time level" pairs, each step a 40 ps ramp
steps_pwl() {
  awk -v list="$1" 'BEGIN {
    n = split(list, s, " "); level = 0; out = "0 0"
    for (k = 1; k < n; k += 2) {
      out = out sprintf(" %.4fn %g %.4fn %g", s[k] - 0.02, level, s[k] + 0.02, s[k + 1] * 1.2)
      level = s[k + 1] * 1.2
    }
    print out
  }'
}

# fb steps from its rising edges
fb_steps() {
  awk -v list="$1" -v high="$high" -v assert="$t_assert" 'BEGIN {
    n = split(list, e, " ")
    for (k = 1; k <= n; k++) {
      fall = e[k] + high
      if (e[k] < assert && fall > assert) fall = assert + 0.05
      printf "%.4f 1 %.4f 0 ", e[k], fall
    }
  }'
}

# h0 and the five edges after it from the period errors in ps
from_hop() {
  awk -v h0="$1" -v errors="$2" 'BEGIN {
    split(errors, d, " "); t = h0; printf "%.4f", t
    for (k = 1; k <= 5; k++) { t += 10 + d[k] / 1000; printf " %.4f", t }
  }'
}

# deck from fb edges and the n31, band3 and n31_latched steps
deck() {
  local name=$1 edges=$2 n31=$3 band3=$4 latched=$5
  cat > "$work/$name.sp" << EOF
divider measurement test $name
Vdd_swallow vdd_swallow 0 1.2
Rload vdd_swallow 0 3k
Vfb fb 0 pwl($(steps_pwl "$(fb_steps "$edges")"))
Vn31 n31 0 pwl($(steps_pwl "$n31"))
Vband3 band3 0 pwl($(steps_pwl "$band3"))
.subckt counter_stand_in
Vlatched n31_latched 0 pwl($(steps_pwl "$latched"))
.ends
Xswallow counter_stand_in
.control
tran 10p 110n 0 10p
let t_request_up = ${t_request_up}e-9
let t_request_down = ${t_request_down}e-9
let t_assert = ${t_assert}e-9
let t_release = ${t_release}e-9
let period = 10e-9
.endc
.include $piece
.end
EOF
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# The bench's sequence: a wrong-state start whose last bad period ends at 9.97 ns, then 10.000
# and 10.002 ns (ratio30 30.003), the hop up presented at h0 and the hop down at h3, the reset
# after h5 and fb back 2.02 ns after its release.
set_bench_timing() {
  wrong_start="2.63 9.97 19.97"
  h0=29.972
  t_request_up=25.05
  t_request_down=55.05
  t_assert=82.05
  t_release=83.05
}
sequence() {
  local errors=$1 h1 h3 h4
  hops=$(from_hop "$h0" "$errors")
  read -r _ h1 _ h3 h4 _ <<< "$hops"
  n31_steps=$(awk -v a="$h0" -v b="$h3" 'BEGIN { printf "%.4f 1 %.4f 0", a + 0.2, b + 0.2 }')
  band3_steps=$(awk -v a="$h1" -v b="$h4" 'BEGIN { printf "%.4f 1 %.4f 0", a - 0.25, b - 0.24 }')
  latched_steps=$(awk -v a="$h0" -v b="$h3" -v h="$high" 'BEGIN { printf "%.4f 1 %.4f 0", a + h + 0.1, b + h + 0.1 }')
  after_reset=$(awk -v r="$t_release" 'BEGIN { printf "%.4f", r + 2.02 }')
  fb_edges="$wrong_start $hops $after_reset"
}
normal() {
  sequence "$2"
  deck "$1" "$fb_edges" "$n31_steps" "$band3_steps" "$latched_steps"
}
set_bench_timing

# before_up, hop_up, ratio31 period, before_down, hop_down
normal hop_down_worst "3 8 -1 2 -14"
check "hop_down_worst runs" $?
near hop_down_worst ratio30 30.003 1e-4
near hop_down_worst ratio31 30.9969 1e-4
near hop_down_worst wrong_state_periods 0.997 1e-5
near hop_down_worst before_up_ps 3 0.02
near hop_down_worst hop_up_ps 8 0.02
near hop_down_worst before_down_ps 2 0.02
near hop_down_worst hop_down_ps -14 0.02
near hop_down_worst hop_step_ps 14 0.02
near hop_down_worst band_after_fb_ps -250 0.05
near hop_down_worst band_after_fb_down_ps -240 0.05
near hop_down_worst reset_to_fb_ns 2.02 1e-4
near hop_down_worst duty_pct 52.9894 1e-3
near hop_down_worst power_uw 480 0.01

# each of the four periods the worst in turn, with either sign
normal hop_up_worst "0 -15 0 1 4"
near hop_up_worst hop_step_ps 15 0.02
normal before_up_worst "-17 5 0 2 6"
near before_up_worst hop_step_ps 17 0.02
normal before_down_worst "1 -3 0 16 -6"
near before_down_worst hop_step_ps 16 0.02

# The earliest good edge is the one after the last bad period, here the third (2.9 periods).
wrong_start="9.97 19.97 29.0 39.0"
h0=49.0
t_request_up=45.05
t_request_down=75.05
t_assert=100.55
t_release=101.55
normal late_recovery "0 0 0 0 0"
near late_recovery wrong_state_periods 2.9 1e-5
near late_recovery ratio30 30 1e-4
near late_recovery hop_step_ps 0 0.02
set_bench_timing

# inputs that must fail
fails() { deck "$@"; [ $? != 0 ]; check "$1 fails" $?; }
sequence "0 0 0 0 0"
read -r e0 e1 e2 e3 e4 e5 <<< "$hops"
fails short_run "$wrong_start $e0 $e1 $e2 $e3 $e4" "$n31_steps" "$band3_steps" "$latched_steps"
fails no_reset_edge "$wrong_start $hops" "$n31_steps" "$band3_steps" "$latched_steps"
fails no_hop "$fb_edges" "" "$band3_steps" "$latched_steps"
fails band_early "$fb_edges" "$n31_steps" \
  "$(awk -v a="$e0" -v b="$e3" 'BEGIN { printf "%.4f 1 %.4f 0", a + 0.3, b + 0.3 }')" "$latched_steps"
fails never_counts "2.63 9.96 19.95 $hops $after_reset" "$n31_steps" "$band3_steps" "$latched_steps"
fails flat_fb "" "$n31_steps" "$band3_steps" "$latched_steps"
fails no_reload "$fb_edges" "$n31_steps" "$band3_steps" ""

echo "test_divider_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

#!/usr/bin/env bash
# known-answer tests of benches/glitch.awk on synthetic tune-node traces
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_glitch_meas "${1:-benches/glitch.awk}"

# The schedule has the bench's timing: compare edges every 10 ns from 2 ns, and bw moves 5 ns
# after compare 2, 4, 6 and so on.
schedule() {
  {
    echo "first_compare 2e-9"
    echo "period 10e-9"
    echo "move_phase 5e-9"
    echo "first_move 2"
    echo "periods_per_state 2"
    echo "states $1"
  } > "$work/$2"
}

# trace STATES GLITCHES DRIFT END FILE [BEND] [EXCESS]: a synthetic vtune on a 10 ps grid
# Each compare edge adds a ripple of the state that holds there, 40 mV per state step with a
# sign that alternates by state, rising in 0.2 ns and then decaying as exp(-t/3 ns) less a line
# that brings it to zero at the next edge, so that no straight line removes it. On top: a
# level of 0.6 V and a drift of DRIFT mV/ns plus BEND mV/ns2 times t squared, which only the
# fitted line removes. The first pulse after each move adds EXCESS mV more, decaying as
# exp(-t/3 ns) over the periods after it, which only the fitted decay removes. Move m (GLITCHES
# in mV, one per move) rises linearly to its glitch in 1 ns, falls to a quarter of it by 3 ns
# after the move and stays there.
trace() {
  awk -v states="$1" -v glitches="$2" -v drift="$3" -v end="$4" -v bend="${6:-0}" -v excess="${7:-0}" 'BEGIN {
    ns = split(states, state, " ")
    split(glitches, glitch, " ")
    tail = exp(-10 / 3)
    for (step = 0; step * 0.01 <= end + 1e-9; step++) {
      t = step * 0.01
      v = 600 + drift * t + bend * t * t
      if (t >= 2) {
        k = int((t - 2) / 10 + 1e-9)
        phase = t - 2 - 10 * k
        moved = int((k - 1) / 2)
        if (moved > ns - 1) moved = ns - 1
        s = state[moved + 1]
        size = 40 * (s + 1) * ((s % 2) ? -1 : 1)
        if (phase < 0.2) v += size * phase / 0.2
        else v += size * (exp(-(phase - 0.2) / 3) - tail * (phase - 0.2) / 9.8)
      }
      for (m = 1; m < ns; m++) {
        first_pulse = 2 + 10 * (3 + 2 * (m - 1))
        if (t > first_pulse) v += excess * exp(-(t - first_pulse) / 3)
        from = 2 + 10 * (2 + 2 * (m - 1)) + 5
        d = t - from
        if (d <= 0) continue
        if (d <= 1) v += glitch[m] * d
        else if (d <= 3) v += glitch[m] * (1 - 0.375 * (d - 1))
        else v += glitch[m] / 4
      }
      printf "%.6e %.9e\n", t * 1e-9, v * 1e-3
    }
  }' > "$work/$5"
}

run() {
  local name=$1
  shift
  (cd "$work" && awk -f "$piece" "$@" > "$name.log" 2>&1)
}

# three levels, worst at the middle level and negative, larger moves before and after it
states="6 5 0 6"
schedule "$states" schedule.txt
trace "$states" "1.5 -0.8 2.2" 0.3 72 low.txt
trace "$states" "0.4 -4.7 3.9" -0.5 72 middle.txt 0.01
trace "$states" "-2.0 1.0 0.6" 0 72 high.txt
run middle_worst schedule.txt low.txt middle.txt high.txt
check "middle_worst runs" $?
near middle_worst peak_mv 4.7 0.02
near middle_worst peak_signed_mv -4.7 0.02
near middle_worst peak_case 250 0
near middle_worst peak_mv_level1 2.2 0.02
near middle_worst peak_mv_level3 2.0 0.02

# the same traces in the other order of levels, so the worst comes last
run last_worst schedule.txt high.txt low.txt middle.txt
near last_worst peak_mv 4.7 0.02
near last_worst peak_case 350 0

# the worst move first in its level, then later in it
trace "$states" "3.1 -0.2 1.0" 0.2 72 early.txt
trace "$states" "0.3 0.5 -2.9" 0.2 72 late.txt
run early_worst schedule.txt early.txt late.txt low.txt
near early_worst peak_mv 3.1 0.02
near early_worst peak_signed_mv 3.1 0.02
near early_worst peak_case 165 0
run late_worst schedule.txt late.txt low.txt early.txt
near late_worst peak_mv 3.1 0.02
near late_worst peak_case 365 0
near late_worst peak_mv_level1 2.9 0.02

# first pulses that carry more charge than the second, with no glitch and then with one
excess_states="6 5 6 5 6"
schedule "$excess_states" schedule5.txt
trace "$excess_states" "0 0 0 0" 0.1 92 excess.txt 0 30
run excess schedule5.txt excess.txt excess.txt excess.txt
near excess peak_mv 0 0.05
trace "$excess_states" "0 0 -1.2 0" 0.1 92 excess_glitch.txt 0 -25
run excess_glitch schedule5.txt excess.txt excess_glitch.txt excess.txt
near excess_glitch peak_mv 1.2 0.05
near excess_glitch peak_case 265 0

# no glitch at all: the ripple and the drift must cancel
trace "$states" "0 0 0" 0.7 72 quiet.txt -0.02
run quiet schedule.txt quiet.txt quiet.txt quiet.txt
near quiet peak_mv 0 0.01

# inputs that must fail
run missing_trace schedule.txt low.txt middle.txt
check "missing trace fails" $((! $?))
run missing_file schedule.txt low.txt middle.txt absent.txt
check "absent file fails" $((! $?))
trace "$states" "1 1 1" 0 69 short.txt
run short_trace schedule.txt low.txt short.txt high.txt
check "short trace fails" $((! $?))
sed '200s/.*/2.0e-09 0.6 garbage/' "$work/low.txt" > "$work/garbled.txt"
run garbled schedule.txt garbled.txt middle.txt high.txt
check "garbled line fails" $((! $?))
sed '300d' "$work/low.txt" | awk 'NR == 400 { print prev } { prev = $0; print }' > "$work/backwards.txt"
run backwards schedule.txt backwards.txt middle.txt high.txt
check "time going back fails" $((! $?))
grep -v period "$work/schedule.txt" > "$work/no_period.txt"
run no_period no_period.txt low.txt middle.txt high.txt
check "schedule without period fails" $((! $?))
for name in garbled backwards no_period missing_trace short_trace; do
  grep -q "peak_mv =" "$work/$name.log" && check "$name printed a figure" 1
done

echo "test_glitch_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

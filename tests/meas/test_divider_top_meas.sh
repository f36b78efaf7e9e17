#!/usr/bin/env bash
# known-answer tests of benches/divider_top_meas.ctl on synthetic waveforms
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_divider_top_meas "${1:-benches/divider_top_meas.ctl}"

# The tank phase runs at 3.10 cycles/ns up to t_step (34 ns) and 3.25 after, as in the bench, and
# each fb edge is given by the phase, in cycles, at which it crosses half supply. Every edge is a
# 40 ps ramp centred on its time; fb stays high for 3 ns unless a high time is given.
t_step=34

# edge time in ns of a phase in cycles
edge_time() {
  awk -v c="$1" -v s="$t_step" 'BEGIN {
    at_step = 3.10 * s
    printf "%.5f", (c <= at_step) ? c / 3.10 : s + (c - at_step) / 3.25
  }'
}

# fb PWL from "phase high" pairs
fb_pwl() {
  local out="0 0" phase high t
  while read -r phase high; do
    [ -n "$phase" ] || continue
    t=$(edge_time "$phase")
    out="$out $(awk -v t="$t" -v h="$high" 'BEGIN {
      printf "%.5fn 0 %.5fn 1.2 %.5fn 1.2 %.5fn 0", t - 0.02, t + 0.02, t + h - 0.02, t + h + 0.02
    }')"
  done <<< "$1"
  echo "$out"
}

# deck NAME EDGES [PHASE_SOURCE]: EDGES is "phase high" lines
deck() {
  local name=$1 edges=$2
  local phase_source=${3:-"Vphase phase 0 pwl(0 0 ${t_step}n $(awk -v s="$t_step" 'BEGIN { print 3.10 * s }') 80n $(awk -v s="$t_step" 'BEGIN { print 3.10 * s + 3.25 * (80 - s) }'))"}
  cat > "$work/$name.sp" << DECK
divider_top measurement test $name
Vdd vdd 0 1.2
Rload vdd 0 1k
Vfb fb 0 pwl($(fb_pwl "$edges"))
$phase_source
.csparam t_step=${t_step}e-9
.csparam t_release=0.5e-9
.control
tran 10p 76n 0 10p
.endc
.include $piece
.end
DECK
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# edges from the first phase and the period lengths in cycles, with one high time
from_periods() {
  awk -v first="$1" -v periods="$2" -v high="${3:-3}" 'BEGIN {
    n = split(periods, p, " "); c = first; printf "%s %s\n", c, high
    for (k = 1; k <= n; k++) { c += p[k]; printf "%s %s\n", c, high }
  }'
}

# The bench's sequence: n31 taken at the first reload (30.05), a settling period (30.95), one
# period at 3.10 GHz ending before t_step, a period that holds t_step (31.1) and one at 3.25 GHz.
deck normal "$(from_periods 8 "30.05 30.95 31 31.1 31")"
check "normal runs" $?
near normal ratio_channel 31 1e-3
near normal ratio_top 31 1e-3
near normal fb_edges 6 0

# a miscount each way, in each set
deck miscount "$(from_periods 8 "30.05 30.95 32 31.1 30")"
near miscount ratio_channel 32 1e-3
near miscount ratio_top 30 1e-3

# Half-rate fb, 62 cycles a period, with t_step beyond the run: only the channel figure prints.
t_step=80
deck half_rate "$(from_periods 8 "30.05 30.95 62")"
near half_rate ratio_channel 62 1e-3
t_step=34

# The worst of two periods, in both orders. A later t_step leaves two periods at 3.10 GHz.
t_step=45
deck worst_second "$(from_periods 8 "30.05 30.95 31 30.8 31.2 31 31.3")"
near worst_second ratio_channel 30.8 1e-3
near worst_second ratio_top 31.3 1e-3
deck worst_first "$(from_periods 8 "30.05 30.95 30.8 31 31.2 31.3 31")"
near worst_first ratio_channel 30.8 1e-3
near worst_first ratio_top 31.3 1e-3
t_step=34

# Rising edges 31 cycles apart with high times of 3, 5 and 3 ns at 3.25 GHz: the falling edges
# are 37.5 and 24.5 cycles apart, so a measure on the wrong edge reads one of those.
deck high_times "8 3
38.05 3
69 3
100 3
131.1 3
162.1 5
193.1 3"
near high_times ratio_top 31 1e-3

# A period that starts 0.3 ns after t_step (33 cycles) must not count at 3.25 GHz.
deck early_start "$(from_periods 8 "30.05 30.95 31 6.375 33 31" 1)"
near early_start ratio_top 31 1e-3

# inputs that must fail
fails() { deck "$@"; [ $? != 0 ]; check "$1 fails" $?; }
fails flat_fb ""
fails stops_at_step "$(from_periods 8 "30.05 30.95 31")"
fails stops_early "$(from_periods 8 "30.05 30.95")"
fails no_phase "$(from_periods 8 "30.05 30.95 31 31.1 31")" "Rphase phase_missing 0 1k"
near stops_at_step ratio_channel 31 1e-3

echo "test_divider_top_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

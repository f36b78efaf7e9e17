#!/usr/bin/env bash
# known-answer tests of benches/pump_enable.ctl on synthetic leg currents
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_pump_enable_meas "${1:-benches/pump_enable.ctl}"

# The bench's schedule: leg k (1 to 6) joins at 10 + 30 (k - 1) ns, leaves at 190 + 30 (6 - k) ns,
# and all join at 370 ns and leave at 400 ns. Leg 0 is always on. A unit is 100 uA and every
# switch is a 50 ps ramp. The vectors stand for currents, so volts here read as amperes.
#
# Each feature is "side leg kind time amplitude" with time in ns and amplitude a fraction of
# the leg's on current:
#   slow    after the switch at time, the leg is off by amplitude at time + 0.5 ns and comes back
#           linearly by time + 3 ns, so it is within 1 % at 0.5 + 2.5 (1 - 0.01 / amplitude) ns
#   bump    a triangle from time + 4 to time + 6 ns, peak amplitude at time + 5 ns
#   spike   a triangle from time + 0.2 to time + 0.6 ns, peak amplitude at time + 0.4 ns
leg_pwl() {
  awk -v side="$1" -v leg="$2" -v features="$3" -v drop="${4:-0}" 'BEGIN {
    split("1 1 2 4 8 16 32", units, " ")
    on_current = units[leg + 1] * 1e-4
    if (leg == 0) { n = 0 } else {
      n = 4
      t[1] = 10 + 30 * (leg - 1); t[2] = 190 + 30 * (6 - leg); t[3] = 370; t[4] = 400
    }
    nf = split(features, f, ";")
    points = "0 430"
    for (k = 1; k <= n; k++) points = points " " t[k] " " t[k] + 0.05
    for (j = 1; j <= nf; j++) {
      split(f[j], g, " ")
      if (g[1] != side || g[2] != leg) continue
      if (g[3] == "slow") points = points " " g[4] + 0.5 " " g[4] + 3
      if (g[3] == "bump") points = points " " g[4] + 4 " " g[4] + 5 " " g[4] + 6
      if (g[3] == "spike") points = points " " g[4] + 0.2 " " g[4] + 0.4 " " g[4] + 0.6
    }
    np = split(points, p, " ")
    for (a = 1; a <= np; a++) for (b = a + 1; b <= np; b++) if (p[b] + 0 < p[a] + 0) { x = p[a]; p[a] = p[b]; p[b] = x }
    out = ""; last = -1
    for (a = 1; a <= np; a++) {
      time = p[a] + 0
      if (time == last) continue
      last = time
      level = (leg == 0) ? 1 : 0
      for (k = 1; k <= n; k++) {
        step = (time >= t[k] + 0.05) ? 1 : (time > t[k] ? (time - t[k]) / 0.05 : 0)
        level += (k % 2 == 1) ? step : -step
      }
      value = level
      for (j = 1; j <= nf; j++) {
        split(f[j], g, " ")
        if (g[1] != side || g[2] != leg) continue
        d = time - g[4]
        if (g[3] == "slow" && d >= 0.5 && d <= 3) value += g[5] * (3 - d) / 2.5
        if (g[3] == "bump" && d >= 4 && d <= 6) value += g[5] * (1 - (d > 5 ? d - 5 : 5 - d))
        if (g[3] == "spike" && d >= 0.2 && d <= 0.6) value += g[5] * (1 - (d > 0.4 ? d - 0.4 : 0.4 - d) / 0.2)
      }
      if (drop && time > 60) value = 0
      out = out sprintf(" %.6fn %.9e", time, value * on_current)
    }
    print out
  }'
}

# deck from the features; skip leaves one vector out, stop ends the run early
deck() {
  local name=$1 features=$2 skip=${3:-} stop=${4:-430} dead=${5:-} side leg
  {
    echo "pump enable measurement test $name"
    for side in src snk; do
      for leg in 0 1 2 3 4 5 6; do
        echo "V$side$leg $side${leg}_node 0 pwl($(leg_pwl "$side" "$leg" "$features" "$([ "$side$leg" = "$dead" ] && echo 1)"))"
      done
    done
    echo ".control"
    echo "tran 50p ${stop}n 0 50p"
    for side in src snk; do
      for leg in 0 1 2 3 4 5 6; do
        [ "$side$leg" = "$skip" ] && continue
        echo "let $side$leg = v($side${leg}_node)"
      done
    done
    echo "set failed = 0"
    echo ".endc"
    echo ".include $piece"
    echo ".control"
    echo 'let enable_ns = $worst_enable * 1e9'
    echo 'let disturb_pct = $worst_disturb * 100'
    echo 'let glitch_pct = $worst_glitch * 100'
    echo 'echo "failed = $failed"'
    echo 'echo "enable_ns = $&enable_ns"'
    echo 'echo "enable_disturb_pct = $&disturb_pct"'
    echo 'echo "enable_glitch_pct = $&glitch_pct"'
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# Ideal legs switch within their 50 ps ramps, so the worst enable time is 0.99 of a ramp.
deck ideal ""
check "ideal runs" $?
near ideal failed 0 0
near ideal enable_ns 0.0495 0.001
near ideal enable_disturb_pct 0 1e-6
near ideal enable_glitch_pct 0 1e-6

# A 3 % overshoot on leg 3's source as it joins at 70 ns is within 1 % at 2.1667 ns. A 4 %
# tail on leg 5's sink as it leaves at 220 ns is within 1 % at 2.375 ns. Leg 1's source moves
# 0.4 % at 135 ns, leg 0's sink 0.7 % at 375 ns, and leg 2's source spikes 2.5 % inside the
# first ns after 100 ns, which counts as glitch only.
common="src 1 bump 130 0.004;src 2 spike 100 0.025"
deck later_worst "src 3 slow 70 0.03;snk 5 slow 220 0.04;snk 0 bump 370 0.007;$common"
near later_worst failed 0 0
near later_worst enable_ns 2.375 0.005
near later_worst enable_disturb_pct 0.7 0.002
near later_worst enable_glitch_pct 2.5 0.01

# the same with the larger figures on the earlier edges
deck earlier_worst "src 3 slow 70 0.04;snk 5 slow 220 0.03;src 1 bump 130 0.007;snk 0 bump 370 0.004;src 2 spike 100 0.025"
near earlier_worst enable_ns 2.375 0.005
near earlier_worst enable_disturb_pct 0.7 0.002

# all at once: leg 6's source joins slowly at 370 ns among six switching legs
deck all_at_once "src 6 slow 370 0.05"
near all_at_once enable_ns 2.5 0.005

# inputs that must fail
deck missing_leg "" snk6
near missing_leg failed 1 0
deck short_run "" "" 380
near short_run failed 1 0
deck dead_leg "" "" 430 src4
near dead_leg failed 1 0

echo "test_pump_enable_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

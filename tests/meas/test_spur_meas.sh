#!/usr/bin/env bash
# known-answer tests of benches/spur_meas.ctl on synthetic tune-node traces
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_spur_meas "${1:-benches/spur_meas.ctl}"

# settings FROM PERIODS FREF [KVCO]: the measure's inputs, five harmonics, no gain line without KVCO
settings() {
  printf 'let spur_from = %s\nlet spur_periods = %s\nlet spur_harmonics = 5\nlet spur_fref = %s' "$1" "$2" "$3"
  [ -z "${4:-}" ] || printf '\nlet spur_kvco = %s' "$4"
}

# deck NAME SOURCE [SETTINGS]: the tune node from SOURCE, 4 periods from 3.7 ns at 70 MHz/V
deck() {
  local name=$1 source=$2
  local settings=${3:-"$(settings 3.7e-9 4 100e6 70e6)"}
  cat > "$work/$name.sp" << EOF
spur measurement test $name
$source
.control
tran 5p 50n 0 50p
$settings
.endc
.include $piece
.end
EOF
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# sine ripple of amplitudes A1 and A2 (V) at 100 and 200 MHz, with a drift of D volts a period
ripple() {
  echo "Bt vtune 0 v=0.6 + $1*sin(2*pi*1e8*time + 0.3) + $2*sin(2*pi*2e8*time + 1.1) + $3*1e8*time"
}

# Each sideband is beta/2 with beta = Kvco A / (k fref): 2 mV at 100 MHz and 70 MHz/V give
# beta 1.4e-3 and -63.098 dBc. A factor of 2 in either is 6 dB.
deck first "$(ripple 2e-3 0 0)"
check "first runs" $?
near first ripple_uv_h1 2000 5
near first ripple_uv_h2 0 1
near first ref_dbc -63.098 0.02
near first ref_harmonic 1 0
near first ref_beta 1.4e-3 4e-6
near first drift_uv 0 0.05

# The worst picked in both orders: 5 mV at 200 MHz reads 1.75e-3 (-61.160 dBc) against 1 mV at
# 100 MHz, 7e-4 (-69.119 dBc); swapped, 5 mV at 100 MHz gives -55.139 dBc and 1 mV at 200 MHz
# -75.139 dBc.
deck second_worst "$(ripple 1e-3 5e-3 0)"
near second_worst spur_dbc_h1 -69.119 0.02
near second_worst spur_dbc_h2 -61.160 0.02
near second_worst ref_dbc -61.160 0.02
near second_worst ref_harmonic 2 0
deck first_worst "$(ripple 5e-3 1e-3 0)"
near first_worst spur_dbc_h1 -55.139 0.02
near first_worst spur_dbc_h2 -75.139 0.02
near first_worst ref_dbc -55.139 0.02
near first_worst ref_harmonic 1 0

# A 1 ns pulse of 5 mV every 10 ns, on the simulator's uneven steps: harmonic k has
# 2 H / (pi k) |sin(pi k w / T)|, 983.6 uV at 100 MHz and 935.3 uV at 200 MHz.
deck pulse "Vt vtune 0 pulse(0.6 0.605 1n 50p 50p 0.95n 10n)"
near pulse ripple_uv_h1 983.6 3
near pulse ripple_uv_h2 935.3 3
near pulse ref_harmonic 1 0

# A drift of -10 uV a period, signed, and its share: 10 uV / pi against 2 mV is 0.159 %.
deck drift "$(ripple 2e-3 0 -10e-6)"
near drift drift_uv -10 0.05
near drift drift_share_pct 0.159 0.003
near drift ripple_uv_h1 2000 10

# inputs that must fail
fails() { deck "$@"; [ $? != 0 ]; check "$1 fails" $?; }
fails no_tune_node "Bt tune 0 v=0.6 + 2e-3*sin(2*pi*1e8*time)"
fails flat "Vt vtune 0 0.6"
fails no_gain "$(ripple 2e-3 0 0)" "$(settings 3.7e-9 4 100e6)"
fails past_end "$(ripple 2e-3 0 0)" "$(settings 15e-9 4 100e6 70e6)"
fails part_period "$(ripple 2e-3 0 0)" "$(settings 3.7e-9 2.5 100e6 70e6)"
fails negative_gain "$(ripple 2e-3 0 0)" "$(settings 3.7e-9 4 100e6 -70e6)"
fails garbled_rate "$(ripple 2e-3 0 0)" "$(settings 3.7e-9 4 1OOe6 70e6)"

echo "test_spur_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

#!/usr/bin/env bash
# known-answer tests of benches/spur_meas.ctl on synthetic tune-node traces
set -uo pipefail
source "$(dirname "$0")/deck_test_common.sh" test_spur_meas "${1:-benches/spur_meas.ctl}"
cases=$(realpath "$(dirname "$0")/../cases")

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

# The deck's own offset search, from its "Second piece" label to its .endc, on a stand-in
# circuit whose net charge a period is a known function of the shift.
search=$(sed -n '/^\* Second piece:/,/^\.endc/p' "$(dirname "$piece")/spur.sp" | sed '$d')
echo "$search" | grep -q '^while ' && echo "$search" | grep -q 'search_mark'
check "search found in the deck" $?
sed 's/\bcz\b/cz_elsewhere/g; /^\.ic/d' "$cases/spur_search_circuit.sp" > "$work/no_cz.sp"
echo ".ic v(vtune)=0.6" >> "$work/no_cz.sp"

# search_deck NAME START JUMP [SLOPE] [EDIT]: start shift (ns), jump (C) and slope (C/ns) of the
# stand-in, zero at -42 ps, and a sed edit of the deck
search_deck() {
  local name=$1
  cat > "$work/$name.sp" << EOF
spur search test $name
.include $cases/spur_search_circuit.sp
.param charge_jump = $3
.param charge_slope = ${4:-1.6e-13}
.control
let period = 10e-9
let settle_periods = 1
let spur_periods = 2
let spur_harmonics = 5
let tmax = 250e-12
let search_aim = 0.05e-15
let search_mark = 0.1e-15
let search_runs = 8
let tref0_value = 2e-9
let fref_value = 100e6
let kvco_value = 60e6
let cz_value = 25e-12
let cp_value = 1e-12
let iup_value = 100e-6
let shift = $2
$search
.endc
.include $piece
.end
EOF
  [ -z "${5:-}" ] || sed -i "$5" "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# least NAME: the charge of the run that left the least, and whether that run was the last
least() {
  sed -n 's/^search_run_\([0-9]*\): shift_ps = \S* qnet_left_fc = \(\S*\)$/\1 \2/p' "$work/$1.log" |
    awk '{ q = $2 < 0 ? -$2 : $2; if (NR == 1 || q < best) { best = q; run = $1; value = $2 } last = $1 }
         END { if (NR) print value, (run == last ? "last" : "earlier") }'
}

# Linear: one Newton step on the up current from -44 ps (-0.32 fC) to -40.8 ps (0.19 fC), then
# false position lands on -42 ps. A factor of 2 in the slope or a swapped sign misses it.
search_deck linear -0.044 0
check "linear runs" $?
near linear shift_final_ps -42.0 0.1
near linear qnet_left_fc 0 0.05
near linear second_piece_runs 3 0
near linear ref_harmonic 1 0

# A step of 0.07 fC at the zero leaves every run between the aim and the mark, so all eight run
# and the one with the least charge is measured, from either side.
for start in -0.044 -0.040; do
  name=jump_${start#-0.}
  search_deck "$name" "$start" 0.07e-15
  check "$name runs" $?
  near "$name" second_piece_runs 8 0
  read -r best order <<< "$(least "$name")"
  near "$name" qnet_left_fc "${best:-99}" 0.0001
  awk -v q="${best:-1}" 'BEGIN { exit !(q > -0.1 && q < 0.1) }'
  check "$name: least charge ${best:-none} fC ($order run) within the mark" $?
done
[ "$(least jump_044 | cut -d' ' -f2)" = earlier ] || [ "$(least jump_040 | cut -d' ' -f2)" = earlier ]
check "a best run other than the last is measured" $?

# samples that must fail, with no figure
search_fails() { search_deck "$@"; [ $? != 0 ] && ! grep -q '^ref_dbc' "$work/$1.log"; check "$1 fails" $?; }
search_fails over_mark -0.044 0.11e-15
search_fails far_over_mark -0.044 0.2e-15
search_fails falling -0.044 0 -1.6e-13
search_fails no_up_current -0.044 0 1.6e-13 '/let iup_value/d'
search_fails garbled_mark -0.044 0 1.6e-13 's/let search_mark = 0.1e-15/let search_mark = O.1e-15/'
search_fails no_filter_node -0.044 0 1.6e-13 "s|^\.include .*spur_search_circuit.sp|.include $work/no_cz.sp|"

echo "test_spur_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

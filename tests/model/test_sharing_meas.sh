#!/usr/bin/env bash
# known-answer tests of benches/char/pump_sharing.ctl on a held node with known charges
set -uo pipefail
source "$(dirname "$0")/../meas/deck_test_common.sh" test_sharing_meas "${1:-benches/char/pump_sharing.ctl}"

# The held node steps as in the sharing runs: 0.6 V, 0.3 V from 10.2 ns, 0.9 V from 30.2 ns.
# A current source puts Q_k (fC) on it in a 0.5 ns triangle after compare k at 5 + 10 k ns, and a
# steady current of drift uA flows throughout, 7.5 fC a window for each uA. A stiff capacitor
# (6.25 pF behind 55 mOhm, as one Cz unit) takes the steps.
# The triangles come from a PWL voltage through a controlled source, because ngspice did not stop
# at every corner of a PWL current source here, and the sampled triangles then read 5 % high.
charge_pwl() {
  awk -v list="$1" -v stop="$2" 'BEGIN {
    n = split(list, q, " "); out = "0 0"
    for (k = 0; k < n; k++) {
      c = 5 + 10 * k; peak = 2 * q[k + 1] * 1e-15 / 0.5e-9
      out = out sprintf(" %.4fn 0 %.4fn %.9e %.4fn 0", c, c + 0.25, peak * 1e4, c + 0.5)
    }
    print out sprintf(" %.4fn 0", stop)
  }'
}

# deck NAME "Q0 Q1 Q2 Q3 Q4" DRIFT STOP_NS [CAP]: CAP "no" leaves out the stiff capacitor
deck() {
  local name=$1 charges=$2 drift=$3 stop=$4 cap=${5:-yes}
  {
    echo "sharing charge measurement test $name"
    echo "Vset set 0 pwl(0 0.6 10n 0.6 10.2n 0.3 30n 0.3 30.2n 0.9)"
    echo "Vprobe set tune 0"
    echo "Vq q 0 pwl($(charge_pwl "$charges" "$stop"))"
    echo "Rq q 0 1k"
    echo "Bq 0 tune i=v(q)*1e-4"
    echo "Idrift 0 tune ${drift}u"
    [ "$cap" = no ] || { echo "Rcz tune plate 55m"; echo "Ccz plate 0 6.25p"; }
    echo ".control"
    echo "tran 10p ${stop}n 0 0.1n"
    [ "$name" = garbled ] || echo "let into = -i(vprobe)"
    echo ".endc"
    echo ".include $piece"
    echo ".end"
  } > "$work/$name.sp"
  rm -f "$work/pump_sharing.txt"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# charges[k] of the last run, in fC
charge() { tr -d '"' < "$work/pump_sharing.txt" | awk -v k="$1" '{ printf "%.4f", $(k + 2) * 1e15 }'; }
charge_is() {
  local got
  got=$(charge "$2")
  awk -v a="$got" -v w="$3" 'BEGIN { exit !(a != "" && a - w <= 0.3 && w - a <= 0.3) }'
  check "$1: charge $2 = $got fC, expected $3" $?
}

# Each window holds its compare's charge and 7.5 ns of drift, never a tune step.
deck plain "-12 95 60 -150 -110" 0 51 no
check "plain runs" $?
for k in 0 1 2 3 4; do charge_is plain $k "$(echo "-12 95 60 -150 -110" | cut -d' ' -f$((k + 1)))"; done

# The stiff capacitor on the held node must add nothing after the steps.
deck stiff "-12 95 60 -150 -110" 0 51
check "stiff runs" $?
for k in 0 1 2 3 4; do charge_is stiff $k "$(echo "-12 95 60 -150 -110" | cut -d' ' -f$((k + 1)))"; done

# 2 uA of drift, 15 fC a window, and charges of the other sign in the other order
deck drift "30 -40 -25 70 110" 2 51
check "drift runs" $?
charge_is drift 0 45
charge_is drift 1 -25
charge_is drift 3 85
charge_is drift 4 125

# A run that ends inside the last window, or without the current, must fail.
deck short "-12 95 60 -150 -110" 0 48
check "short run fails" "$([ $? -ne 0 ] && [ ! -f "$work/pump_sharing.txt" ] && echo 0 || echo 1)"
deck garbled "-12 95 60 -150 -110" 0 51
check "a run without the current fails" "$([ $? -ne 0 ] && [ ! -f "$work/pump_sharing.txt" ] && echo 0 || echo 1)"

echo "test_sharing_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

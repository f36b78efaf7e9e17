#!/usr/bin/env bash
# known-answer tests of benches/char/pump_free.ctl on a synthetic filter charge
set -uo pipefail
source "$(dirname "$0")/../meas/deck_test_common.sh" test_free_meas "${1:-benches/char/pump_free.ctl}"

# The charge steps by Q_k (fC) within 0.5 ns of compare k at 10 + 10 k ns, and by a further
# 50 fC on every bw move, 5 ns after compares 2, 5, 8 and so on, which the windows must leave
# out. It leaks by drift fC a ns throughout.
charge_pwl() {
  awk -v drift="$1" -v stop="$2" 'BEGIN {
    q = 15e-12; t = 0; out = sprintf("0 %.12e", q)
    for (k = 0; k < 21; k++) {
      c = 10 + 10 * k
      step = (k % 2 ? -1 : 1) * (5 + 3 * k) * 1e-15
      out = out sprintf(" %.4fn %.12e %.4fn %.12e", c, q + drift * 1e-15 * (c - t), c + 0.5, q + drift * 1e-15 * (c + 0.5 - t) + step)
      q += drift * 1e-15 * (c + 0.5 - t) + step; t = c + 0.5
      if (k % 3 == 2) {
        m = c + 5
        out = out sprintf(" %.4fn %.12e %.4fn %.12e", m, q + drift * 1e-15 * (m - t), m + 0.1, q + drift * 1e-15 * (m + 0.1 - t) + 50e-15)
        q += drift * 1e-15 * (m + 0.1 - t) + 50e-15; t = m + 0.1
      }
    }
    out = out sprintf(" %.4fn %.12e", stop, q + drift * 1e-15 * (stop - t))
    print out
  }'
}

# deck NAME DRIFT STOP_NS [PERIODS]
deck() {
  local name=$1 drift=$2 stop=$3 periods=${4:-21}
  {
    echo "free-node charge measurement test $name"
    echo "Vq q 0 pwl($(charge_pwl "$drift" "$stop"))"
    echo "Rq q 0 1k"
    echo ".csparam periods_value=$periods"
    echo ".control"
    echo "tran 50p ${stop}n 0 50p"
    echo "let charge = v(q)"
    echo ".endc"
    echo ".include $piece"
    echo ".end"
  } > "$work/$name.sp"
  rm -f "$work/pump_free.txt"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# charges[k] of the last run, in fC
charge() { tr -d '"' < "$work/pump_free.txt" | awk -v k="$1" '{ printf "%.4f", $(k + 2) * 1e15 }'; }
charge_is() {
  local got
  got=$(charge "$2")
  awk -v a="$got" -v w="$3" 'BEGIN { exit !(a != "" && a - w <= 0.01 && w - a <= 0.01) }'
  check "$1: charge $2 = $got fC, expected $3" $?
}

# Each window holds its compare's step and 7.5 ns of drift, never a bw move.
deck steady 0 220
check "steady runs" $?
charge_is steady 0 5
charge_is steady 1 -8
charge_is steady 2 11
charge_is steady 20 65
deck leaking 2 220
charge_is leaking 0 20
charge_is leaking 5 -5
charge_is leaking 13 -29

# A run that ends inside the last window, or too few compares in it, must fail.
deck short 0 212
check "short run fails" "$([ $? -ne 0 ] && [ ! -f "$work/pump_free.txt" ] && echo 0 || echo 1)"
deck too_many 0 220 22
check "a compare past the run fails" "$([ $? -ne 0 ] && [ ! -f "$work/pump_free.txt" ] && echo 0 || echo 1)"

echo "test_free_meas: $passed passed, $failed failed"
[ "$failed" = 0 ]

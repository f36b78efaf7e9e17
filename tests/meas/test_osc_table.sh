#!/usr/bin/env bash
# known-answer tests of benches/char/osc_table.awk
set -uo pipefail
table=${1:-benches/char/osc_table.awk}
[ -f "$table" ] || { echo "test_osc_table: $table is missing" >&2; exit 1; }
passed=0
failed=0
check() { if [ "$2" = 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $1"; fi; }

# An ideal tank: L = 1 nH, C = C0 + (15 - b) Cu + Coff + Cv(v) (1 + b/15). The small-signal run lacks
# Coff and the band's share of Cv. Both are linear in b, so linear in 1/f_ac^2, and every row
# must come out exact from four measured bands. Cv differs at each level, so a swapped level
# or a factor of 2 in the tune term shows.
ideal() {
  awk -v b="$1" -v c="$2" 'BEGIN { printf "%.12e\n", 1 / (2 * 3.14159265358979 * sqrt(1e-9 * (1.3e-12 + (15 - b) * 20e-15 + c))) }'
}
cv=(260e-15 240e-15 180e-15 140e-15 100e-15 70e-15 50e-15 35e-15 25e-15)   # ascending vtune
offset=40e-15
count=${#cv[@]}
tank() { awk -v b="$1" -v c="${cv[$2]}" -v o="$offset" 'BEGIN { print o + c * (1 + b / 15) }'; }
small=$(for b in $(seq 0 15); do ideal "$b" 0; done)
curve() { local k; for ((k = 0; k < count; k++)); do printf "%s " "$(ideal "$1" "$(tank "$1" "$k")")"; done; }
bands="0 6 11 15"
curves=""
for b in $bands; do curves+="$(curve "$b")"; done
run() { echo "$small" | awk -v bands="$1" -v curves="$2" -v count="$3" -f "$table"; }

out=$(run "$bands" "$curves" "$count")
check "ideal tank runs" $?
worst=$(echo "$out" | while read -r b rest; do
  k=0
  for f in $rest; do
    want=$(ideal "$b" "$(tank "$b" "$k")")
    awk -v a="$f" -v w="$want" 'BEGIN { e = (a - w) / w; printf "%.3e\n", e < 0 ? -e : e }'
    k=$((k + 1))
  done
done | sort -g | tail -1)
[ "$(echo "$out" | wc -l)" = 16 ]; check "sixteen rows" $?
[ "$(echo "$out" | awk '{ print NF }' | sort -u)" = $((count + 1)) ]; check "nine levels a row" $?
awk -v e="$worst" 'BEGIN { exit !(e < 1e-6) }'; check "ideal tank reproduced (worst relative error $worst)" $?

# rows rise with vtune and with the band, so neither order is swapped
echo "$out" | awk '{ for (k = 3; k <= NF; k++) if ($k <= $(k - 1)) exit 1 }'; check "rows ascend" $?
echo "$out" | awk 'NR > 1 { for (k = 2; k <= NF; k++) if ($k <= last[k]) exit 1 } { for (k = 2; k <= NF; k++) last[k] = $k }'
check "bands ascend" $?

# the same bands given in another order give the same table
reordered=""
for b in 15 0 11 6; do reordered+="$(curve "$b")"; done
[ "$(run "15 0 11 6" "$reordered" "$count")" = "$out" ]; check "band order does not matter" $?

# a measured row is kept as measured even where the tank is not linear in b
bent=""
for b in $bands; do
  if [ "$b" = 6 ]; then
    for ((k = 0; k < count; k++)); do bent+="$(ideal 6 "$(tank 6 "$k" | awk '{ print $1 + 30e-15 }')") "; done
  else
    bent+="$(curve "$b")"
  fi
done
row6=$(run "$bands" "$bent" "$count" | awk '$1 == 6 { print $2, $NF }')
want6="$(ideal 6 "$(tank 6 0 | awk '{ print $1 + 30e-15 }')") $(ideal 6 "$(tank 6 8 | awk '{ print $1 + 30e-15 }')")"
awk -v a="$row6" -v w="$want6" 'BEGIN { split(a, x, " "); split(w, y, " ")
  for (i = 1; i <= 2; i++) { e = (x[i] - y[i]) / y[i]; if (e > 1e-8 || e < -1e-8) exit 1 } }'
check "band 6 keeps its own curve" $?

# one measured band gives every band its curve shape
single=$(run "11" "$(curve 11)" "$count")
check "one measured band runs" $?
row11=$(echo "$single" | awk '$1 == 11 { print $6 }')
awk -v a="$row11" -v w="$(ideal 11 "$(tank 11 4)")" 'BEGIN { e = (a - w) / w; exit !(e < 1e-8 && e > -1e-8) }'
check "the one measured band is exact" $?

# missing or garbled inputs fail
echo "$small" | head -15 | awk -v bands="$bands" -v curves="$curves" -v count="$count" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "15 small-signal lines fail" $?
echo "$small" | sed '3s/.*/3.1GHz/' | awk -v bands="$bands" -v curves="$curves" -v count="$count" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "garbled small-signal line fails" $?
run "$bands" "${curves% * }" "$count" > /dev/null 2>&1
[ $? -ne 0 ]; check "a missing curve value fails" $?
run "$bands" "${curves/ / x}" "$count" > /dev/null 2>&1
[ $? -ne 0 ]; check "a garbled curve value fails" $?
run "0 6 11 16" "$curves" "$count" > /dev/null 2>&1
[ $? -ne 0 ]; check "band 16 fails" $?
run "0 6 6 15" "$curves" "$count" > /dev/null 2>&1
[ $? -ne 0 ]; check "a band measured twice fails" $?
run "" "" "$count" > /dev/null 2>&1
[ $? -ne 0 ]; check "no measured band fails" $?

echo "test_osc_table: $passed passed, $failed failed"
[ "$failed" -eq 0 ]

#!/usr/bin/env bash
# known-answer tests of benches/char/osc_table.awk
set -uo pipefail
table=${1:-benches/char/osc_table.awk}
[ -f "$table" ] || { echo "test_osc_table: $table is missing" >&2; exit 1; }
passed=0
failed=0
check() { if [ "$2" = 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $1"; fi; }

# An ideal tank: L = 1 nH, C = C0 + b Cu + Coff + Cv(v). The small-signal run lacks the
# offset Coff, which is the same for every band here, so every row must come out exact.
# Cv differs at each level, so a swapped level or a factor of 2 in the tune term shows.
ideal() {
  awk -v b="$1" -v c="$2" 'BEGIN { printf "%.12e\n", 1 / (2 * 3.14159265358979 * sqrt(1e-9 * (1.3e-12 + b * 20e-15 + c))) }'
}
cv=(180e-15 170e-15 140e-15 100e-15 75e-15 50e-15 30e-15)   # at 0.15 ... vdd-0.15, ascending vtune
offset=40e-15
small=$(for b in $(seq 0 15); do ideal "$b" 0; done)
f0=$(ideal 0 "$(awk "BEGIN { print $offset + ${cv[3]} }")")
f15=$(ideal 15 "$(awk "BEGIN { print $offset + ${cv[3]} }")")
measured=9
levels=""
for k in 5 6 4 3 2 1 0; do levels+="$(ideal $measured "$(awk "BEGIN { print $offset + ${cv[$k]} }")") "; done
out=$(echo "$small" | awk -v f0="$f0" -v f15="$f15" -v measured=$measured -v levels="$levels" -f "$table")
check "ideal tank runs" $?
worst=$(echo "$out" | while read -r b rest; do
  k=0
  for f in $rest; do
    want=$(ideal "$b" "$(awk "BEGIN { print $offset + ${cv[$k]} }")")
    awk -v a="$f" -v w="$want" 'BEGIN { e = (a - w) / w; printf "%.3e\n", e < 0 ? -e : e }'
    k=$((k + 1))
  done
done | sort -g | tail -1)
[ "$(echo "$out" | wc -l)" = 16 ]; check "sixteen rows" $?
awk -v e="$worst" 'BEGIN { exit !(e < 1e-6) }'; check "ideal tank reproduced (worst relative error $worst)" $?

# the tune curve rises with vtune in every row, so the level order is kept
echo "$out" | awk '{ for (k = 3; k <= 8; k++) if ($k <= $(k - 1)) exit 1 }'; check "rows ascend" $?

# an offset that differs by band is followed between the three measured bands
f15_shifted=$(ideal 15 "$(awk "BEGIN { print 20e-15 + ${cv[3]} }")")
out=$(echo "$small" | awk -v f0="$f0" -v f15="$f15_shifted" -v measured=$measured -v levels="$levels" -f "$table")
row15=$(echo "$out" | awk '$1 == 15 { print $5 }')
awk -v a="$row15" -v w="$f15_shifted" 'BEGIN { e = (a - w) / w; exit !(e < 1e-8 && e > -1e-8) }'
check "band 15 meets its own transient point" $?

# missing or garbled inputs fail
echo "$small" | head -15 | awk -v f0="$f0" -v f15="$f15" -v measured=$measured -v levels="$levels" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "15 small-signal lines fail" $?
echo "$small" | sed '3s/.*/3.1GHz/' | awk -v f0="$f0" -v f15="$f15" -v measured=$measured -v levels="$levels" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "garbled small-signal line fails" $?
echo "$small" | awk -v f0="$f0" -v f15="$f15" -v measured=$measured -v levels="${levels% * }" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "six tune levels fail" $?
echo "$small" | awk -v f0="" -v f15="$f15" -v measured=$measured -v levels="$levels" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "missing band 0 point fails" $?
echo "$small" | awk -v f0="$f0" -v f15="$f15" -v measured=16 -v levels="$levels" -f "$table" > /dev/null 2>&1
[ $? -ne 0 ]; check "band 16 fails" $?

echo "test_osc_table: $passed passed, $failed failed"
[ "$failed" -eq 0 ]

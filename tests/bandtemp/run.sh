#!/usr/bin/env bash
# Known-answer and refusal cases of the bandtemp bench's band choice and lock points
set -u
cd "$(dirname "$0")/../.."
codes=benches/bandtemp/codes.awk
cases=tests/cases/bandtemp
failed=0

# known answers: the worst lock point at each window edge, a borrowed tune curve
for name in high_edge low_edge scaled; do
  if awk -f "$codes" "$cases/$name.txt" | diff -u "$cases/$name.expected" -; then
    echo "pass $name"
  else
    echo "FAIL $name"; failed=1
  fi
done
if awk -v stage=choose -f "$codes" "$cases/high_edge.txt" | diff -u "$cases/choose.expected" -; then
  echo "pass choose"
else
  echo "FAIL choose"; failed=1
fi

# mid-window estimates from the fitted offset
for check in "offset_slope cold 6 3.0300000e+09" "offset_slope cold 10 3.1100000e+09" "high_edge hot 6 3.0200000e+09"; do
  read -r name cond band want <<< "$check"
  got=$(awk -v stage=predict -v cond="$cond" -v band="$band" -f "$codes" "$cases/$name.txt")
  if [ "$got" = "$want" ]; then
    echo "pass $name band $band"
  else
    echo "FAIL $name band $band: $got, expected $want"; failed=1
  fi
done

# inputs that must be refused
for name in garbled_point missing_supply short_ac falling_tune no_cold_points; do
  if awk -f "$codes" "$cases/$name.txt" > /dev/null 2>&1; then
    echo "FAIL $name: accepted"; failed=1
  else
    echo "pass $name: refused"
  fi
done

exit $failed

#!/usr/bin/env bash
# logic bench: the Verilated logic closed around the loop model, then the Icarus reset test
set -euo pipefail

fail() { echo "logic: $*" >&2; exit 1; }

bench=build/bin/dipra_logic_bench
[ -x "$bench" ] || fail "$bench is missing (run make first)"

# self-checking cases
status=0
output=$("$bench" tests/cases/logic) || status=$?
echo "$output"
[ "$status" -eq 0 ] || fail "the bench program stopped with status $status"
for name in failures cases_run; do
  grep -qE "^$name = [0-9]+\$" <<< "$output" || fail "no '$name' line from the bench program"
done

# reset test in Icarus
[ -f benches/logic_reset.sh ] || fail "benches/logic_reset.sh is missing"
status=0
reset=$(bash benches/logic_reset.sh) || status=$?
[ "$status" -eq 0 ] || fail "the reset test stopped with status $status"
line=$(grep -E '^reset_unknown = [0-9]+$' <<< "$reset") || fail "no 'reset_unknown' line from the reset test"
echo "$line"

# shared set-up of the deck-measure tests: the piece under test, a scratch folder, check()
# sourced with the test's name and the piece's path

test_name=$1
piece=$(realpath "$2") || { echo "$test_name: piece missing" >&2; exit 1; }
[ -f "$piece" ] || { echo "$test_name: $piece is missing" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "$test_name: ngspice not found" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
echo "set num_threads=1" > "$work/.spiceinit"
passed=0
failed=0
check() { if [ "$2" = 0 ]; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $1"; fi; }

# value NAME FIGURE: the last printed FIGURE of run NAME; near NAME FIGURE WANT TOL: a check
value() { sed -n "s/^$2 = //p" "$work/$1.log" | tail -1; }
near() {
  local got
  got=$(value "$1" "$2")
  awk -v a="$got" -v w="$3" -v tol="$4" 'BEGIN { exit !(a != "" && a - w <= tol && w - a <= tol) }'
  check "$1: $2 = $got, expected $3" $?
}

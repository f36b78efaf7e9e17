#!/bin/bash
# Testbenches of the logic, summed into one line. Icarus by default,
# Verilator with --verilator.
set -u
cd "$(dirname "$0")/../.."

simulator=icarus
if [ "${1:-}" = "--verilator" ]; then
    simulator=verilator
elif [ $# -gt 0 ]; then
    echo "usage: $0 [--verilator]" >&2
    exit 2
fi

out=build/rtl/tests/$simulator
mkdir -p "$out"

# name and parameter of each run
runs=(
    "cold"
    "preset PRESET=1"
    "above TABLE=1"
    "below TABLE=2"
)

build() {
    local name=$1 parameter=$2
    if [ "$simulator" = icarus ]; then
        local option=()
        [ -n "$parameter" ] && option=("-Ptb_dipra_ctrl.$parameter")
        iverilog -g2012 -s tb_dipra_ctrl "${option[@]}" -o "$out/$name.vvp" \
            tests/rtl/tb_dipra_ctrl.sv rtl/*.sv
    else
        local option=()
        [ -n "$parameter" ] && option=("-G$parameter")
        verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style "${option[@]}" \
            --top-module tb_dipra_ctrl --Mdir "$out/$name" \
            tests/rtl/tb_dipra_ctrl.sv rtl/*.sv > "$out/$name.build.log" 2>&1
    fi
}

simulate() {
    local name=$1
    if [ "$simulator" = icarus ]; then
        vvp -n "$out/$name.vvp"
    else
        "$out/$name/Vtb_dipra_ctrl"
    fi
}

total_passed=0
total_failed=0
status=0

for run in "${runs[@]}"; do
    read -r name parameter <<< "$run"
    if ! build "$name" "${parameter:-}"; then
        echo "$name: $simulator build failed"
        status=1
        continue
    fi
    simulate "$name" > "$out/$name.log" 2>&1
    grep -E '^(PASS|FAIL)' "$out/$name.log" | sed "s/^/$name: /"
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/$name.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "$name: no result line in $out/$name.log"
        status=1
        continue
    fi
    read -r passed _ failed _ <<< "${line//,/}"
    total_passed=$((total_passed + passed))
    total_failed=$((total_failed + failed))
done

echo "$total_passed passed, $total_failed failed"
if [ "$total_failed" -ne 0 ] || [ "$status" -ne 0 ]; then
    exit 1
fi

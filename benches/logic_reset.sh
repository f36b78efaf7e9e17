#!/bin/bash
# Icarus reset test of the logic with its product defaults
set -u
cd "$(dirname "$0")/.."

out=build/rtl/reset
mkdir -p "$out"

if ! iverilog -g2012 -s tb_reset -o "$out/tb_reset.vvp" tests/rtl/tb_reset.sv rtl/*.sv; then
    echo "logic_reset: iverilog failed" >&2
    exit 1
fi
if ! vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log"; then
    echo "logic_reset: vvp failed" >&2
    exit 1
fi

line=$(grep -E '^reset_unknown = [0-9]+$' "$out/tb_reset.log")
if [ -z "$line" ]; then
    echo "logic_reset: no reset_unknown line in $out/tb_reset.log" >&2
    exit 1
fi
echo "$line"

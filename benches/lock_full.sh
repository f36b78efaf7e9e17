#!/usr/bin/env bash
# Whole-transistor lock run, the long form of the lock bench (make lock-full).
# It reuses a lock bench folder of the same corner for the netlist, the preset
# band and the first pass's fb edges. Usage: lock_full.sh LOCK_FOLDER [STOP_SECONDS]
set -euo pipefail

main() {
  local lock=$1 stop=${2:-3.2e-6} root=$PWD
  local meas=$root/build/bin/lockmeas work=$root/build/lockfull
  for file in header.spice cells.spice band.txt edges.txt .spiceinit; do
    [ -s "$lock/$file" ] || { echo "lock-full: $lock/$file is missing (run the lock bench first)" >&2; exit 1; }
  done
  [ -x "$meas" ] || { echo "lock-full: $meas is missing (run make first)" >&2; exit 1; }
  mkdir -p "$work"
  cd "$work"
  cp "$lock/.spiceinit" .

  local vdd band fb_edge
  vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub("vdd=", "", $2); print $2 }' "$lock/header.spice")
  band=$(cat "$lock/band.txt")
  fb_edge=$(awk '$1 == "edge_2_s" { print $3 }' "$lock/edges.txt")
  calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

  # preset band and a reference 0.8 ns ahead of fb
  for bit in 0 1 2 3; do
    if (( (band >> bit) & 1 )); then echo "Vband$bit band_in$bit 0 {vdd}"; else echo "Vband$bit band_in$bit 0 0"; fi
  done > band.spice
  local first edge k
  first=$(calc "$fb_edge - 0.8e-9")
  {
    printf "Vref ref_src 0 pwl(0 0 %s 0 %s {vdd} %s {vdd} %s 0" "$(calc "$first - 5e-9")" "$(calc "$first - 5e-9 + 50e-12")" \
      "$(calc "$first - 3e-9")" "$(calc "$first - 3e-9 + 50e-12")"
    echo ")"
    echo "Vref_run ref_run 0 pulse(0 {vdd} $first 50p 50p 4.95n 10n)"
  } > ref.spice
  sed -i 's/^Vref ref_src 0 pwl(\(.*\))$/Vref ref_one 0 pwl(\1)/' ref.spice
  cat >> ref.spice <<'REF'
Xref_or ref_src ref_one ref_run vdd 0 sg13g2_or2_1
REF

  # wide state, held 0.4 us, six steps of 0.2 us at fb's falling edges
  for j in 1 2 3 4 5 6; do
    edge=$(calc "$first + 5e-9 + 0.4e-6 + (6 - $j) * 0.2e-6")
    echo "Vbw$j bw${j}_src 0 pwl(0 {vdd} $edge {vdd} $(calc "$edge + 50e-12") 0)"
    echo "Rbw$j bw${j}_src bw$j 1k"
  done > steps.spice

  {
    echo "Dipra whole-transistor lock run"
    echo ".include $lock/header.spice"
    echo ".include $lock/cells.spice"
    echo ".include $root/blocks/pll.spice"
    echo ".param vdd=$vdd trst=2e-9 ten=$(calc "$first - 2e-9") tstop=$stop"
    echo ".include $root/benches/lock_full.cir"
    echo ".end"
  } > full.sp
  /usr/bin/time -v ngspice -b full.sp > full.log 2> time.log || { tail -20 full.log >&2; exit 1; }
  "$meas" settle full.dat --ref 'v(ref)' --fb 'v(fb)' --n 30 --fref 100e6 --vdd "$vdd" --from "$(calc "$first - 1e-9")" --last 32 | tee full.txt
  grep -E "Elapsed|Maximum resident" time.log
}

main "$@"

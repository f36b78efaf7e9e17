#!/usr/bin/env bash
# Whole-transistor lock run, the long form of the lock bench (make lock-full).
# It reuses a lock bench folder of the same corner for the netlist, the preset
# band and pass one's fb edges. Usage: lock_full.sh LOCK_FOLDER [STOP_SECONDS]
set -euo pipefail

main() {
  local lock=$1 stop=${2:-3.2e-6} root=$PWD
  local meas=$root/build/bin/lockmeas work=$root/build/lockfull
  for file in header.spice cells.spice band.txt edges.txt open_index.txt; do
    [ -s "$lock/$file" ] || { echo "lock-full: $lock/$file is missing (run the lock bench first)" >&2; exit 1; }
  done
  [ -x "$meas" ] || { echo "lock-full: $meas is missing (run make first)" >&2; exit 1; }
  lock=$(cd "$lock" && pwd)
  source "$root/benches/lock_stimulus.sh"
  rm -rf "$work"
  mkdir -p "$work"
  cd "$work"
  lock_spiceinit > .spiceinit

  local vdd band open_index first anchor
  vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub("vdd=", "", $2); print $2 }' "$lock/header.spice")
  band=$(cat "$lock/band.txt")
  lock_logic_build "$work/logic" "$band"

  # The logic opens the hold before fb edge open_index after the reset, as the
  # lock bench's probe found. Pass one gave R0 to R3, and the reference is
  # placed so that fb comes 0.7 ns late at edge open_index.
  open_index=$(cat "$lock/open_index.txt")
  read -r first anchor < <(awk -v k="$open_index" '
    $1 ~ /^edge_[0-9]+_s$/ { n = $1; sub("edge_", "", n); sub("_s", "", n); edge[n - 1] = $3; last = n - 1 }
    END {
      period = edge[last] - edge[last - 1]
      anchor = ((k <= last) ? edge[k] : edge[last] + (k - last) * period) - 0.7e-9
      t = anchor
      while (t - 10e-9 > 1e-9) t -= 10e-9
      printf "%.10g %.10g\n", t, anchor
    }' "$lock/edges.txt")
  lock_reference_running "$first" > ref.spice

  {
    echo "Dipra whole-transistor lock run"
    echo ".include $lock/header.spice"
    echo ".include $lock/cells.spice"
    echo ".include $root/blocks/pll.spice"
    echo ".param vdd=$vdd fref=100e6 trst=2e-9 tstop=$stop"
    echo ".include logic/logic.spice"
    echo ".include $root/benches/lock_logic.cir"
    echo ".include $root/benches/lock_full.cir"
    echo ".end"
  } > full.sp
  /usr/bin/time -v ngspice -b full.sp > full.log 2> time.log || { tail -20 full.log >&2; exit 1; }
  "$meas" settle full.dat --ref 'v(ref)' --fb 'v(fb)' --n 30 --fref 100e6 --vdd "$vdd" \
    --from "$(lock_calc "$anchor - 1e-9")" --last 32 | tee full.txt
  grep -E "Elapsed|Maximum resident" time.log
}

main "$@"

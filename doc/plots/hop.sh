#!/usr/bin/env bash
# Makes doc/plots/hop_typ.png: one hop of the loop model, stepped and one-step
# schedules side by side. Usage: doc/plots/hop.sh [PARAMS] (run by make hop-plot)
set -euo pipefail

params=${1:-tests/cases/logic/typ.params}
model=build/bin/dipra_model
plot=build/bin/hop_plot
for file in "$params" "$model" "$plot"; do
  [ -e "$file" ] || { echo "hop plot: $file is missing" >&2; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

hop() {
  local schedule=$1 value
  "$model" hop "$params" --schedule "$schedule" --to 31 --trace "$work/$schedule.txt" > "$work/$schedule.log"
  value=$(sed -n 's/^hop_us = \([0-9.]*\)$/\1/p' "$work/$schedule.log")
  [ -n "$value" ] || { echo "hop plot: no hop_us from the $schedule run" >&2; exit 1; }
  echo "$value"
}

stepped=$(hop stepped)
onestep=$(hop onestep)
corner=$(awk '$1 == "corner" { print $2 }' "$params")
"$plot" "$work/stepped.txt" "$stepped" "$work/onestep.txt" "$onestep" \
  "model: hop 3.00 to 3.10 GHz, nominal step times, parameter file of corner $corner" doc/plots/hop_typ.png
echo "hop plot: doc/plots/hop_typ.png from $params (stepped $stepped us, one-step $onestep us)"

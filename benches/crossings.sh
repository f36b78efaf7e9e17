#!/usr/bin/env bash
# each block's shortest bench at the crossed corners; results go to doc/notes/crossings.md by hand
set -uo pipefail
cd "$(dirname "$0")/.."

corners="ss_cold_low,ss_cold_wcs_passives,ff_hot_low,ss_bcs_passives,ff_wcs_passives"
benches=${CROSSING_BENCHES:-"startup pump rz pfdmiss divider divider_top"}
out=build/crossings
mkdir -p "$out"

status=0
for bench in $benches; do
  echo "=== $bench"
  signoff sim benches/crossings.toml "$bench" --corner "$corners" --out "$out/$bench" \
    > "$out/$bench.log" 2>&1 || status=1
  cat "$out/$bench.log"
done

# The divider_top rows set -40 C, so the hot crossings get a run at their own temperature too.
case " $benches " in
  *" divider_top "*)
    echo "=== divider_top at 100 C"
    signoff sim benches/crossings.toml divider_top --corner ff_hot_low,ss_bcs_passives --at temp=100 \
      --out "$out/divider_top_hot" > "$out/divider_top_hot.log" 2>&1 || status=1
    cat "$out/divider_top_hot.log"
    ;;
esac
exit $status

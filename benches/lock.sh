#!/usr/bin/env bash
# lock bench: settling run with behavioural oscillator and divider, then ten periods on transistors
set -euo pipefail

# The whole script is one function, so bash has read all of it before it runs.
main() {

root=$PWD
meas=$root/build/bin/lockmeas
[ -x "$meas" ] || { echo "lock: $meas is missing (run make first)" >&2; exit 1; }
source "$root/benches/lock_stimulus.sh"
cd "$SIGNOFF_DIR"

vdd=$SIGNOFF_VDD
fref=100e6
ndiv=30
ftarget=3.0e9
phase_start=0.7e-9
offset_cycles=200e-12

calc() { lock_calc "$@"; }
fail() { echo "lock: $*" >&2; exit 1; }

lock_spiceinit > .spiceinit

# Each run has its own folder, so that runs can go side by side. Files that a
# run needs are written into runs/NAME before it starts.
new_run() {
  rm -rf "runs/$1"
  mkdir -p "runs/$1"
  cp .spiceinit "runs/$1/"
}

run_deck() {
  local name=$1 body
  shift
  {
    echo "Dipra lock bench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param vdd=$vdd fref=$fref ndiv=$ndiv"
    for body in "$@"; do echo ".include $body"; done
    echo ".end"
  } > "runs/$name/run.sp"
  ( cd "runs/$name" && /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1 ) ||
    { tail -20 "runs/$name/run.log" >&2; fail "ngspice failed in $name"; }
  # a deck may pause once on purpose (stop, then resume), which ngspice also reports as an interrupt
  if grep -qE 'Timestep too small|doAnalyses: TRAN|Error' "runs/$name/run.log" ||
    (( $(grep -c 'simulation interrupted' "runs/$name/run.log") > $(grep -c 'condition met: stop' "runs/$name/run.log") )); then
    tail -20 "runs/$name/run.log" >&2; fail "$name did not finish"
  fi
}

# Runs side by side: start them with launch, then collect them all. At most
# two run at once, so that three corners side by side stay within the cores.
jobs_at_once=2
pids=()
launch() {
  while (( $(jobs -rp | wc -l) >= jobs_at_once )); do wait -n || true; done
  run_deck "$@" & pids+=($!)
}
collect() {
  local pid failed=0
  for pid in "${pids[@]}"; do wait "$pid" || failed=1; done
  pids=()
  (( failed == 0 )) || fail "a run failed"
}

cpu_seconds() {
  local name total=0
  for name in "$@"; do
    [ -s "runs/$name/cpu.txt" ] || fail "no CPU time for $name"
    total=$(awk -v t="$total" 'NF == 2 { print t + $1 + $2; ok = 1 } END { if (!ok) exit 1 }' "runs/$name/cpu.txt") ||
      fail "unreadable CPU time for $name"
  done
  echo "$total"
}

# time points of the settling run before and after its switch to the tight reltol
settle_split() {
  awk '/^Accepted timepoints/ { t[++n] = $NF } END { if (n != 2) exit 1; printf "%d time points before the switch, %d after", t[1], t[2] - t[1] }' \
    runs/settle/run.log || fail "no time point count in the settling run"
}

band_code() { lock_band_sources "$1" band; }

# oscillator frequency (Hz) of one finished fit point
fit_frequency() {
  local name=$1
  [ -s "runs/$name/fit.txt" ] || fail "no oscillator measurement in $name"
  awk '$1 == "fit" && NF == 4 && $2 > 0 && $3 > 0 && $4 > $3 { printf "%.9e\n", $2 / ($4 - $3); ok = 1 } END { if (!ok) exit 1 }' \
    "runs/$name/fit.txt" || fail "oscillator did not run in $name"
}

fit_point() {
  local band=$1 vtune=$2 name=oscfit_b${1}_v${2}
  new_run "$name"
  {
    band_code "$band"
    echo "Vtune tune_src 0 $vtune"
  } > "runs/$name/stimulus.spice"
  echo "$name"
}

vmid=$(calc "$vdd / 2")

# preset band: the nearest to the target at mid window, found as the band search would
declare -A fmid
fit_runs=()
band=7
while :; do
  name=$(fit_point "$band" "$vmid")
  run_deck "$name" "$root/benches/lock_osc.cir" "$root/benches/lock_oscfit.cir"
  fit_runs+=("$name")
  fmid[$band]=$(fit_frequency "$name")
  next=$(awk -v f="${fmid[$band]}" -v t=$ftarget -v b=$band 'BEGIN { print (f > t) ? b - 1 : b + 1 }')
  if (( next < 0 || next > 15 )) || [ -n "${fmid[$next]:-}" ]; then break; fi
  band=$next
done
band=$(for b in "${!fmid[@]}"; do echo "$b ${fmid[$b]}"; done |
  awk -v t=$ftarget '{ d = $2 - t; d = d < 0 ? -d : d; if (best == "" || d < best) { best = d; b = $1 } } END { print b }')
fstart=${fmid[$band]}
echo "$band" > band.txt

# side by side: the rest of the band's curve, its tune-port capacitance, pass one
# of the ten-period run and the logic's build
levels=(0.15 0.3 0.45 "$(calc "$vdd - 0.45")" "$(calc "$vdd - 0.3")" "$(calc "$vdd - 0.15")")
for v in "${levels[@]}"; do
  name=$(fit_point "$band" "$v")
  launch "$name" "$root/benches/lock_osc.cir" "$root/benches/lock_oscfit.cir"
  fit_runs+=("$name")
done

# Tune-port capacitance as the osc bench takes it: vtune ramps over the window
# while the tank runs, and the charge is counted until the varactor gates have relaxed.
new_run ctune
{
  band_code "$band"
  echo "Vtune tune_src 0 pwl(0 0.3 6n 0.3 12n $(calc "$vdd - 0.3"))"
  echo "Ikick 0 tp pwl(0 0 50p 0 100p 1m 150p 0)"
} > runs/ctune/stimulus.spice
launch ctune "$root/benches/lock_osc.cir" "$root/benches/lock_ctune.cir"

trst=2e-9
new_run cycles_a
lock_band_sources "$band" band_in > runs/cycles_a/band.spice
echo ".param trst=$trst tstop=28e-9" > runs/cycles_a/cycles_a.param
launch cycles_a cycles_a.param "$root/benches/lock_cycles_a.cir"

while (( $(jobs -rp | wc -l) >= jobs_at_once )); do wait -n || true; done
( /usr/bin/time -f '%U %S' -o logic.cpu bash -c "root='$root'; source '$root/benches/lock_stimulus.sh'; lock_logic_build '$PWD/logic' $band" ) &
pids+=($!)
collect

table=""
for v in 0.15 0.3 0.45 "$vmid" "${levels[@]:3}"; do
  table+="${table:+, }$v, $(fit_frequency "oscfit_b${band}_v$v")"
done
echo "Bphase 0 phase i=pwl(v(vtune), $table)" > oscfit.spice

# lock point: where the fitted curve meets the target, the crossing nearest vmid
vlock=$(echo "$table" | tr -d ',' | awk -v t=$ftarget -v m="$vmid" '
  { for (i = 1; i < NF; i += 2) { n++; v[n] = $i; f[n] = $(i + 1) } }
  END {
    for (k = 1; k < n; k++) {
      if ((f[k] - t) * (f[k + 1] - t) > 0 || f[k] == f[k + 1]) continue
      x = v[k] + (v[k + 1] - v[k]) * (t - f[k]) / (f[k + 1] - f[k])
      d = x > m ? x - m : m - x
      if (best == "" || d < best) { best = d; point = x }
    }
    if (best == "") exit 1
    printf "%.4f\n", point
  }') || fail "the curve of band $band never reaches $ftarget Hz"
ctune=$(awk -v w="$(calc "$vdd - 0.6")" '$1 == "ctune" && $2 > 5e-9 && $3 > $2 + 12e-9 && $4 < 0 { printf "%.6e\n", -$4 / w; ok = 1 }
  END { if (!ok) exit 1 }' runs/ctune/fit.txt) || fail "no tune-port capacitance"
echo "lock: preset band $band, f(vmid) $fstart Hz, lock point $vlock V, tune port $ctune F" >&2

# pass one's fb edges: R0..R2 rise after the reset, and F0 is the fall after R0
"$meas" edges runs/cycles_a/cycles_a.dat --col 'v(fb)' --vdd "$vdd" --from "$trst" --count 3 > edges.txt
"$meas" edges runs/cycles_a/cycles_a.dat --col 'v(fb)' --vdd "$vdd" --from "$(awk '$1 == "edge_1_s" { print $3 }' edges.txt)" \
  --count 1 --edge falling > falling.txt
rise() { awk -v k="$1" '$1 == "edge_" k "_s" { print $3 }' edges.txt; }
fb_fall=$(awk '$1 == "edge_1_s" { print $3 }' falling.txt)
period=$(calc "$(rise 3) - $(rise 2)")
awk -v p="$period" 'BEGIN { exit !(p > 9.5e-9 && p < 10.5e-9) }' || fail "fb period $period s in the first pass"

# Logic probe: in which fb cycle the hold opens, and when the steps come. It
# stops one fb period after the last step, or after 1000 fb periods.
tref0=3.5e-9
tfb=$(calc "$ndiv / $ftarget")
new_run probe
cp logic/logic.spice runs/probe/
lock_reference_running "$tref0" > runs/probe/ref.spice
echo ".param trst=$(calc "1.75 * $tfb") fstart=$ftarget phase0=0 tstop=$(calc "1000 * $tfb")" > runs/probe/probe.param
run_deck probe probe.param logic.spice "$root/benches/lock_logic.cir" "$root/benches/lock_probe.cir"
probe=runs/probe/probe.dat
edge_of() { "$meas" edges "$probe" --col "v($1)" --vdd "$vdd" --count 1 --edge "$2" | awk '$1 == "edge_1_s" { print $3 }'; }
hold_open=$(edge_of hold falling)
pump_on=$(edge_of en_cp rising)
last_step=$(edge_of bw1 falling)
[ -n "$hold_open" ] && [ -n "$pump_on" ] && [ -n "$last_step" ] ||
  fail "in the probe the hold never opened, the pump never came on or the steps did not end within 1000 fb periods"

# The step times are the logic's own. It prints its step registers when the
# pump comes on, and the probe's steps must come that many fb cycles apart
# (the first after t0 + t1).
# ngspice's progress lines share the log line with it, so the line is matched anywhere.
printed=$(grep -o 'lock_ctrl step times [0-9 ]*' runs/probe/run.log |
  awk '{ print $4, $5, $6, $7, $8, $9, $10; n++ } END { if (n != 1) exit 1 }') ||
  fail "the logic did not print its step times once in the probe"
read -r -a step_times <<< "$printed"
(( ${#step_times[@]} == 7 )) || fail "the logic printed ${#step_times[@]} step times, not 7"
"$meas" steps "$probe" --clock 'v(fb)' --start 'v(en_cp)' --steps 'v(bw6),v(bw5),v(bw4),v(bw3),v(bw2),v(bw1)' \
  --vdd "$vdd" > probe_steps.txt || fail "no step times in the probe"
# The logic takes a step time of 0 as 1.
cycles=()
for k in 0 1 2 3 4 5 6; do cycles+=("$(( step_times[k] > 0 ? step_times[k] : 1 ))"); done
expected=("$(( cycles[0] + cycles[1] ))" "${cycles[@]:2}")
for k in 1 2 3 4 5 6; do
  measured=$(awk -v k="$k" '$1 == "step_" k "_cycles" { print $3 }' probe_steps.txt)
  [ "$measured" = "${expected[$((k - 1))]}" ] ||
    fail "step $k of the probe came after ${measured:-no} fb cycles, the logic's registers give ${expected[$((k - 1))]}"
done
"$meas" edges "$probe" --col 'v(fb)' --vdd "$vdd" --from "$(calc "1.75 * $tfb")" --count 20 > probe_edges.txt
probe_first=$(awk '$1 == "edge_1_s" { print $3 }' probe_edges.txt)
open_index=$(awk -v t="$(calc "$hold_open > $pump_on ? $hold_open : $pump_on")" \
  '$3 > t { sub("edge_", "", $1); sub("_s", "", $1); print $1 - 1; exit }' probe_edges.txt)
[ -n "$open_index" ] || fail "no fb edge within 20 periods after the hold opens in the probe"
echo "$open_index" > open_index.txt

# Settling run. The first compare with the pump on, fb edge number open_index
# after the reset, comes phase_start after a reference edge. The reset is
# released a quarter fb period before edge 0, as in the probe, where fb is low. The run ends
# settle_after past the last step, plus the 32 periods that are judged. vtune and Cz start
# at the lock point, so the loop starts with a phase error and no frequency error.
settle_after=0.5e-6
tight_reltol=1e-4
anchor=$(awk -v r="$tref0" -v p="$phase_start" -v k="$open_index" -v t="$tfb" \
  'BEGIN { q = 0; while (r + q * 10e-9 + p - (k + 0.25) * t < 1.5 * t) q++; printf "%.10g", r + q * 10e-9 + p }')
trst_settle=$(calc "$anchor - ($open_index + 0.25) * $tfb")
settle_end=$(calc "$anchor - $open_index * $tfb + $last_step - $probe_first + $settle_after + 0.33e-6")
new_run settle
cp oscfit.spice logic/logic.spice runs/probe/ref.spice runs/settle/
tight_from=$(calc "$settle_end - 1e-6")
echo ".param trst=$trst_settle ctune=$ctune vstart=$vlock tstop=$settle_end tmax=100p tight_from=$tight_from tight_reltol=$tight_reltol" \
  "phase0=$(calc "-$ftarget * $anchor")" > runs/settle/settle.param
launch settle settle.param logic.spice "$root/benches/lock_logic.cir" "$root/benches/lock_settle.cir"

# Pass two: one reference edge clears the dn that R0 raised, the pump comes on
# and the hold opens on fb's falling edge after R0, with the PFD idle, and the
# reference runs from R1 with a small offset from fb. The offset takes the sign
# of fb's drift against the reference, so the error grows and never passes
# through zero. The ten checked periods start at R2, 10 ns after the hold opened.
# The pump charge is read from the filter voltages with Cz at 25 pF and Cp as the
# measured tune port plus the 0.56 pF that the pump and array put on vtune (rz bench, typ).
cp_total=$(calc "$ctune + 0.56e-12 + 30e-15")
first=$(awk -v e="$(rise 3)" -v p="$period" -v o="$offset_cycles" 'BEGIN { printf "%.10g", (p < 10e-9) ? e + o : e - o }')
ten=$(calc "$fb_fall + 0.2e-9")
new_run cycles_b
lock_band_sources "$band" band_in > runs/cycles_b/band.spice
lock_reference "$(calc "$first - 10e-9")" 12 "$(calc "$(rise 1) + 2.5e-9")" > runs/cycles_b/ref.spice
echo ".param trst=$trst ten=$ten tstop=$(calc "$first + 102e-9")" > runs/cycles_b/cycles_b.param
launch cycles_b cycles_b.param "$root/blocks/pll.spice" "$root/benches/lock_cycles.cir"
collect

# settling run: the logic's outputs, then the figures
settle_data=runs/settle/settle.dat
"$meas" settle "$settle_data" --ref 'v(ref_src)' --fb-phase 'v(phase)' --phase 'v(phase)' --n $ndiv --fref $fref \
  --vdd "$vdd" --from "$(calc "$anchor - 1e-9")" --last 32 --trace settle_trace.txt > settle.txt
"$meas" edges "$settle_data" --col 'v(hold)' --vdd "$vdd" --count 1 --edge falling > settle_hold.txt
settle_open=$(awk '$1 == "edge_1_s" { print $3 }' settle_hold.txt)
awk -v h="$settle_open" -v a="$anchor" -v t="$tfb" 'BEGIN { exit !(h < a && h > a - t) }' ||
  fail "in the settling run the hold opened at $settle_open s, not in the fb period before $anchor s"
for j in 1 2 3 4 5 6; do
  "$meas" edges "$settle_data" --col "v(bw$j)" --vdd "$vdd" --from "$settle_open" --count 1 --edge falling > /dev/null ||
    fail "bw$j never fell in the settling run"
  if "$meas" edges "$settle_data" --col "v(bw$j)" --vdd "$vdd" --from "$settle_open" --count 1 --edge rising \
    > /dev/null 2>&1; then
    fail "bw$j rose again in the settling run"
  fi
done

# n31 and band must hold the preset from the reset's release on
awk -v b="$band" -v h="$(calc "$vdd / 2")" -v from="$trst_settle" '
  NR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; next }
  $1 >= from {
    code = 0
    for (k = 0; k < 4; k++) if ($col["v(band" k "_l)"] > h) code += 2 ^ k
    if (code != b || $col["v(n31_l)"] > h) { bad = 1; exit }
  }
  END { exit bad }' "$settle_data" || fail "the logic's band or n31 left the preset in the settling run"

"$meas" cycles runs/cycles_b/cycles.dat --ref 'v(ref)' --fb 'v(fb)' --osc-p 'v(xpll.tp)' --osc-n 'v(xpll.tn)' \
  --cz 'v(xpll.xcpf.cz)' --tune 'v(xpll.vtune)' --cz-farad 25e-12 --cp-farad "$cp_total" --idd idd \
  --n $ndiv --fref $fref --vdd "$vdd" --from "$(calc "$first - 5e-9")" --periods 10 > cycles.txt

for figure in perr_start_ps perr_pp_ps ferr_ppm; do grep -q "^$figure = " settle.txt || fail "settling run gave no $figure"; done
for figure in count_err sign_err power_mw; do grep -q "^$figure = " cycles.txt || fail "transistor run gave no $figure"; done

# CPU time of each part
logic_cpu=$(awk 'NF == 2 { print $1 + $2; ok = 1 } END { if (!ok) exit 1 }' logic.cpu) || fail "no CPU time for the logic build"
{
  echo "lock: CPU seconds, oscillator fit (${#fit_runs[@]} runs) $(cpu_seconds "${fit_runs[@]}"), tune port $(cpu_seconds ctune)"
  echo "lock: CPU seconds, logic build $logic_cpu, probe $(cpu_seconds probe)"
  echo "lock: CPU seconds, settling run $(cpu_seconds settle), $(settle_split)"
  echo "lock: CPU seconds, ten periods pass one $(cpu_seconds cycles_a), pass two $(cpu_seconds cycles_b)"
} | tee cpu.txt >&2

# figures, each named by its run
echo "step times t0 to t6 (fb cycles), the logic's reset values, read from its registers and timed in the probe:"
for k in 0 1 2 3 4 5 6; do echo "t${k}_cycles = ${step_times[$k]}"; done
echo "oscillator fit of band $band on transistors, taken as the osc bench takes it:"
awk -v c="$ctune" 'BEGIN { printf "ctune_ff = %.4g\n", c * 1e15 }'
echo "settling run (PFD, pump, filter and bias on transistors, logic through d_cosim; oscillator and divider behavioural, fitted at this corner, band $band):"
sed -n 's/^\(perr_start_ps\|perr_pp_ps\|ferr_ppm\) = /\1 = /p' settle.txt
echo "ten periods with every block on transistors, started near lock, nominal state:"
sed -n 's/^\(count_err\|sign_err\|power_mw\) = /\1 = /p' cycles.txt
}

# exit on the same line, so that bash never reads past it when the file is
# replaced while it runs
main "$@"; exit

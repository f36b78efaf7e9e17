#!/usr/bin/env bash
# lock bench: settling run with behavioural oscillator and divider, then ten periods on transistors
set -euo pipefail

# The whole script is one function, so bash has read all of it before it runs.
main() {

root=$PWD
meas=$root/build/bin/lockmeas
[ -x "$meas" ] || { echo "lock: $meas is missing (run make first)" >&2; exit 1; }
cd "$SIGNOFF_DIR"

vdd=$SIGNOFF_VDD
fref=100e6
ndiv=30
ftarget=3.0e9
phase_start=0.7e-9
offset_cycles=200e-12

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
fail() { echo "lock: $*" >&2; exit 1; }

# ngspice start-up: one thread, the kit's compiled models
{
  echo "set num_threads=1"
  echo "set numdgt=15"
  for model in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
  done
} > .spiceinit

run_deck() {
  local name=$1 body=$2
  {
    echo "Dipra lock bench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/blocks/pll.spice"
    echo ".param vdd=$vdd fref=$fref ndiv=$ndiv"
    echo ".include $name.param"
    echo ".include $root/benches/$body"
    echo ".end"
  } > "$name.sp"
  ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; fail "ngspice failed in $name"; }
  if grep -qE 'simulation interrupted|Timestep too small|doAnalyses: TRAN' "$name.log"; then
    tail -20 "$name.log" >&2; fail "$name did not finish"
  fi
}

band_sources() {
  local band=$1 bit
  for bit in 0 1 2 3; do
    if (( (band >> bit) & 1 )); then echo "Vband$bit band$bit 0 {vdd}"; else echo "Vband$bit band$bit 0 0"; fi
  done
}

# oscillator frequency (Hz) at one band and tune voltage; a ramp gives the tune capacitance
osc_point() {
  local band=$1 vtune=$2 ramp=${3:-0} name
  name=oscfit_b${band}_v${vtune}_r${ramp}
  : > "$name.param"
  {
    band_sources "$band"
    echo "Vtune tune_src 0 pwl(0 $vtune 10n $vtune 30n $(calc "$vtune + $ramp"))"
  } > stimulus.spice
  rm -f fit.txt
  run_deck "$name" lock_oscfit.cir
  [ -s fit.txt ] || fail "no oscillator measurement in $name"
  awk -v ramp="$ramp" '
    $1 == "fit" && $2 > 0 && $3 > $2 {
      if (ramp == 0) printf "%.9e\n", 60 / ($3 - $2)
      else printf "%.6e\n", -$4 / ((ramp) * 16e-9 / 20e-9)
      ok = 1
    }
    END { if (!ok) exit 1 }' fit.txt || fail "oscillator did not run in $name"
}

vmid=$(calc "$vdd / 2")

# preset band: the nearest to the target at mid window, found as the band search would
declare -A fmid
band=7
while :; do
  fmid[$band]=$(osc_point "$band" "$vmid")
  next=$(awk -v f="${fmid[$band]}" -v t=$ftarget -v b=$band 'BEGIN { print (f > t) ? b - 1 : b + 1 }')
  if (( next < 0 || next > 15 )) || [ -n "${fmid[$next]:-}" ]; then break; fi
  band=$next
done
band=$(for b in "${!fmid[@]}"; do echo "$b ${fmid[$b]}"; done |
  awk -v t=$ftarget '{ d = $2 - t; d = d < 0 ? -d : d; if (best == "" || d < best) { best = d; b = $1 } } END { print b }')

# behavioural oscillator of that band
table=""
for v in 0.15 0.3 0.45 "$vmid" "$(calc "$vdd - 0.45")" "$(calc "$vdd - 0.3")" "$(calc "$vdd - 0.15")"; do
  f=$(osc_point "$band" "$v")
  table+="${table:+, }$v, $f"
done
ctune=$(osc_point "$band" "$(calc "$vmid - 0.05")" 0.1)
fstart=${fmid[$band]}
echo "Bphase 0 phase i=pwl(v(vtune), $table)" > oscfit.spice
echo "lock: preset band $band, f(vmid) $fstart Hz, tune port $ctune F" >&2
echo "$band" > band.txt

# settling run: 8x wide, hold t0, six steps at fb falling edges, then nominal
tref0=3.5e-9
t0=0.4e-6
tstep=0.2e-6
tstop=3.0e-6
{
  echo ".param tref0=$tref0 perr0=$phase_start ctune=$ctune vstart=$vmid fstart=$fstart tstop=$tstop"
} > settle.param
{
  edge() { calc "$tref0 + 5e-9 + $1"; }
  for j in 1 2 3 4 5 6; do
    t=$(calc "$t0 + (6 - $j) * $tstep")
    echo "Vbw$j bw${j}_src 0 pwl(0 {vdd} $(edge "$t") {vdd} $(edge "$t + 50e-12") 0)"
    echo "Rbw$j bw${j}_src bw$j 1k"
  done
} > steps.spice
run_deck settle lock_settle.cir
"$meas" settle settle.dat --ref 'v(ref_src)' --fb-phase 'v(phase)' --phase 'v(phase)' --n $ndiv --fref $fref --vdd "$vdd" --last 32 --trace settle_trace.txt > settle.txt

# ten periods on transistors: pass one finds fb's phase with vtune held at vmid.
# The pump charge is read from the filter voltages with Cz at 25 pF and Cp as the
# measured tune port plus the 0.56 pF that the pump and array put on vtune (rz bench, typ).
cp_total=$(calc "$ctune + 0.56e-12 + 30e-15")
band_sources "$band" | sed 's/Vband\([0-3]\) band\([0-3]\)/Vband\1 band_in\2/' > band.spice
echo "Vref ref_src 0 0" > ref.spice
echo ".param trst=2e-9 ton=16e-9 ten=1 tstop=38e-9" > cycles_a.param
run_deck cycles_a lock_cycles.cir
mv cycles.dat cycles_a.dat
"$meas" edges cycles_a.dat --col 'v(fb)' --vdd "$vdd" --from 15e-9 --count 2 > edges.txt
fb_before=$(awk '$1 == "edge_1_s" { print $3 }' edges.txt)
fb_edge=$(awk '$1 == "edge_2_s" { print $3 }' edges.txt)
period=$(calc "$fb_edge - $fb_before")
awk -v p="$period" 'BEGIN { exit !(p > 9.5e-9 && p < 10.5e-9) }' || fail "fb period $period s in the first pass"

# pass two: one reference edge in mid-period clears the PFD's stale dn, then the
# reference runs a small offset from fb and the hold switch opens. The offset takes
# the sign of fb's drift against the reference, so the error grows and never
# passes through zero in the ten periods.
first=$(awk -v e="$fb_edge" -v p="$period" -v o="$offset_cycles" 'BEGIN { printf "%.6g", (p < 10e-9) ? e + o : e - o }')
{
  printf "Vref ref_src 0 pwl(0 0"
  printf " %s 0 %s {vdd} %s {vdd} %s 0" "$(calc "$first - 5e-9")" "$(calc "$first - 5e-9 + 50e-12")" \
    "$(calc "$first - 3e-9")" "$(calc "$first - 3e-9 + 50e-12")"
  for k in $(seq 0 11); do
    edge=$(calc "$first + $k * 10e-9")
    printf " %s 0 %s {vdd} %s {vdd} %s 0" "$edge" "$(calc "$edge + 50e-12")" \
      "$(calc "$edge + 5e-9")" "$(calc "$edge + 5e-9 + 50e-12")"
  done
  echo ")"
} > ref.spice
ten=$(calc "$first - 2e-9")
echo ".param trst=2e-9 ton=16e-9 ten=$ten tstop=$(calc "$first + 106e-9")" > cycles_b.param
run_deck cycles_b lock_cycles.cir
"$meas" cycles cycles.dat --ref 'v(ref)' --fb 'v(fb)' --osc-p 'v(xpll.tp)' --osc-n 'v(xpll.tn)' \
  --cz 'v(xpll.xcpf.cz)' --tune 'v(xpll.vtune)' --cz-farad 25e-12 --cp-farad "$cp_total" --idd idd \
  --n $ndiv --fref $fref --vdd "$vdd" --from "$ten" --periods 10 > cycles.txt

for figure in perr_start_ps perr_pp_ps ferr_ppm; do grep -q "^$figure = " settle.txt || fail "settling run gave no $figure"; done
for figure in count_err sign_err power_mw; do grep -q "^$figure = " cycles.txt || fail "transistor run gave no $figure"; done

# figures, each named by its run
echo "settling run (PFD, pump, filter and bias on transistors; oscillator and divider behavioural, fitted at this corner, band $band):"
sed -n 's/^\(perr_start_ps\|perr_pp_ps\|ferr_ppm\) = /\1 = /p' settle.txt
echo "ten periods with every block on transistors, started near lock, nominal state:"
sed -n 's/^\(count_err\|sign_err\|power_mw\) = /\1 = /p' cycles.txt
}

main "$@"

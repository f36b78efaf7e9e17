#!/usr/bin/env bash
# model and agree benches: block characterisation at one corner, then the loop model or the wide-state step
set -euo pipefail

# The whole script is one function, so bash has read all of it before it runs.
main() {

mode=${1:-}
[ "$mode" = model ] || [ "$mode" = agree ] || { echo "usage: model.sh model|agree" >&2; exit 2; }
root=$PWD
model=$root/build/bin/dipra_model
[ -x "$model" ] || { echo "$mode: $model is missing (run make first)" >&2; exit 1; }
cd "$SIGNOFF_DIR"

vdd=$SIGNOFF_VDD
fref=100e6

calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
fail() { echo "$mode: $*" >&2; exit 1; }

# ngspice start-up: one thread, the kit's compiled models
{
  echo "set num_threads=1"
  echo "set numdgt=15"
  for device in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$device.osdi"
  done
} > .spiceinit

# run_deck NAME BODY [EXTRA]: title, corner, blocks, optional extra include, body
run_deck() {
  local name=$1 body=$2 extra=${3:-}
  {
    echo "Dipra $mode bench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param vdd=$vdd fref=$fref"
    [ -z "$extra" ] || echo ".include $extra"
    echo ".include $body"
    echo ".end"
  } > "$name.sp"
  local start=$SECONDS
  ngspice -b "$name.sp" > "$name.log" 2>&1 || { tail -20 "$name.log" >&2; fail "ngspice failed in $name"; }
  if grep -qE 'simulation interrupted|Timestep too small|doAnalyses: TRAN' "$name.log"; then
    tail -20 "$name.log" >&2; fail "$name did not finish"
  fi
  echo "# $name: $((SECONDS - start)) s" >&2
}

# field NAME FILE: the values after a keyword, quotes stripped
field() {
  local values
  values=$(sed -n "s/^\"\{0,1\}$1 \(.*\)\"\{0,1\}$/\1/p" "$2" | tr -d '"')
  [ -n "$values" ] || fail "no '$1' line in $2"
  echo "$values"
}

# count_is N WORDS...: exactly N numbers
count_is() {
  local want=$1; shift
  [ $# -eq "$want" ] || fail "expected $want values, got $#: $*"
  for value in "$@"; do
    awk -v x="$value" 'BEGIN { exit !(x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }' || fail "not a number: $value"
  done
}

# band sources for the oscillator decks: a high code bit means a low inverter input
band_sources() {
  local band=$1 bit
  for bit in 0 1 2 3; do
    if (( (band >> bit) & 1 )); then echo "Vb$bit b${bit}_src 0 0"; else echo "Vb$bit b${bit}_src 0 {vdd}"; fi
  done
}

cp "$root"/benches/char/*.cir .

# Oscillator
# The small-signal resonance at mid window gives the band-to-band steps in one cheap run.
# Transient points then set its large-signal offset, which differs between bands by up to
# twice, and the tune curve of one band.
run_deck osc_ac osc_ac.cir
read -r -a ac_freq <<< "$(field bands_ac osc_ac.txt)"
count_is 16 "${ac_freq[@]}"

{
  echo ".csparam tband_value=15e-9 tstop_value=45e-9"
  for bit in 0 1 2 3; do echo "Vb$bit b${bit}_src 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)"; done
} > bands.spice
run_deck osc_bands osc_bands.cir
read -r f_band0 f_band15 band_settle <<< "$(field bands bands.txt)"
read -r -a presc <<< "$(field presc bands.txt)"
count_is 3 "$f_band0" "$f_band15" "$band_settle"
count_is 4 "${presc[@]}"
presc_delay=${presc[3]}

# 3.10 GHz band: nearest at mid window, offsets taken linear in 1/f^2 between bands 0 and 15
band31=$(printf '%s\n' "${ac_freq[@]}" | awk -v f0="$f_band0" -v f15="$f_band15" '
  { x[NR - 1] = 1 / ($1 * $1) }
  END {
    d0 = 1 / (f0 * f0) - x[0]; d15 = 1 / (f15 * f15) - x[15]
    for (b = 0; b < 16; b++) {
      f = 1 / sqrt(x[b] + d0 + (d15 - d0) * (x[b] - x[0]) / (x[15] - x[0]))
      e = f - 3.1e9; e = e < 0 ? -e : e
      if (best == "" || e < best) { best = e; band = b }
    }
    print band
  }')

# tune-port capacitance by the osc bench's ramp, then seven tune levels, in the 3.10 GHz band
levels=("$(calc "$vdd - 0.3")" "$(calc "$vdd - 0.15")" "$(calc "$vdd - 0.45")" "$(calc "$vdd / 2")" 0.45 0.3 0.15)
{
  band_sources "$band31"
  printf "Vtune tune_src 0 pwl(0 0.3 6n 0.3 12n %s 24.5n %s" "${levels[0]}" "${levels[0]}"
  t=24.5
  for l in 1 2 3 4 5 6; do
    printf " %sn %s %sn %s" "$(calc "$t + 0.05")" "${levels[$l]}" "$(calc "$t + 5.8")" "${levels[$l]}"
    t=$(calc "$t + 5.8")
  done
  echo ")"
} > tune.spice
run_deck osc_tune osc_tune.cir
ctune=$(field ctune tune.txt)
read -r -a level_freq <<< "$(field levels tune.txt)"
count_is 1 "$ctune"
count_is 7 "${level_freq[@]}"

# table: 1/f^2 = small-signal term + offset (through bands 0, 15 and the measured band) + tune term
osc_v="0.15 0.3 0.45 $(calc "$vdd / 2") $(calc "$vdd - 0.45") $(calc "$vdd - 0.3") $(calc "$vdd - 0.15")"
osc_rows=$(printf '%s\n' "${ac_freq[@]}" | awk -v f0="$f_band0" -v f15="$f_band15" -v measured="$band31" \
  -v levels="${level_freq[*]}" -f "$root/benches/char/osc_table.awk") || fail "oscillator table failed"
[ "$(echo "$osc_rows" | wc -l)" -eq 16 ] || fail "oscillator table incomplete"

# Divider: prescaler delay from the band run, counter delay from its own short run
run_deck div_swallow div_swallow.cir
read -r -a swallow <<< "$(field swallow swallow.txt)"
count_is 3 "${swallow[@]}"
div_delay=$(calc "$presc_delay + ${swallow[2]}")

# Filter and pump
run_deck rz_ac rz_ac.cir
read -r -a rz <<< "$(field rz rz_ac.txt)"
cz=$(field cz rz_ac.txt)
count_is 7 "${rz[@]}"
count_is 1 "$cz"

run_deck pump_dc pump_dc.cir
cpf_imag=$(field cpf_imag_100mhz pump_dc.txt)
count_is 1 "$cpf_imag"
for direction in up dn; do
  [ "$(grep -c . "pump_$direction.dat")" -eq 91 ] || fail "pump_$direction.dat does not hold 13 x 7 points"
done
# The Rz-Cz branch is taken out of the 100 MHz admittance; the top level adds 30 fF of wire.
cpf_cap=$(calc "($cpf_imag - (1 / (6.283185307e8 * $cz)) / (${rz[0]}^2 + (1 / (6.283185307e8 * $cz))^2)) / 6.283185307e8")
cp_total=$(calc "$cpf_cap + $ctune + 30e-15")
pump_v=$(awk -v v="$vdd" 'BEGIN { for (k = 0; k <= 12; k++) printf "%s%.6g", k ? " " : "", k * v / 12 }')
# A leg pressed against a rail can read a few nA of the wrong sign; that is written as 0.
pump_rows() {
  awk -v name="$1" '
    NF != 2 || $2 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1 }
    $2 < -1e-6 { bad = 1 }
    { s = int((NR - 1) / 13); row[s] = row[s] sprintf(" %.6e", $2 < 0 ? 0 : $2) }
    END { if (bad) exit 1; for (s = 0; s < 7; s++) print name, s row[s] }' "$2" || fail "garbled $2"
}

# The wide-state step reads only state 6's net charge, so agree measures that state alone.
[ "$mode" = model ] || sed -i 's/^foreach s 0 1 2 3 4 5 6$/foreach s 6/' pump_pfd.cir
run_deck pump_pfd pump_pfd.cir
read -r -a qnet <<< "$(field qnet pump_pfd.txt)"
pfd_reset=$(field pfd_reset pump_pfd.txt)
pfd_delay=$(field pfd_delay pump_pfd.txt)
count_is 7 "${qnet[@]}"
count_is 2 "$pfd_reset" "$pfd_delay"

# bw moves: the wide step in agree never moves bw, so it skips these two runs
if [ "$mode" = model ]; then
  {
    for j in 1 2 3 4 5 6; do
      printf "Vbw%d bw%d_src 0 pwl(0 0" "$j" "$j"
      for pass in 0 6500; do
        on=$((pass + 20)); off=$((pass + 2420 + (6 - j) * 500))
        printf " %sn 0 %sn {vdd} %sn {vdd} %sn 0" "$on" "$(calc "$on + 0.05")" "$off" "$(calc "$off + 0.05")"
      done
      echo ")"
    done
  } > enable.spice
  run_deck pump_enable pump_enable.cir
  read -r -a enable <<< "$(field enable pump_enable.txt)"
  count_is 7 "${enable[@]}"

  sequence=(6 5 4 3 2 1 0 6 0)
  {
    echo ".param ctune=$ctune"
    echo ".csparam cz_value=$cz cp_value=$cp_total"
    for j in 1 2 3 4 5 6; do
      printf "Vbw%d bw%d_src 0 pwl(0 0" "$j" "$j"
      state=0
      for k in "${!sequence[@]}"; do
        t=$((20 + 30 * k)); next=${sequence[$k]}
        printf " %sn %s %sn %s" "$t" "$( ((state >= j)) && echo "{vdd}" || echo 0)" "$(calc "$t + 0.05")" \
          "$( ((next >= j)) && echo "{vdd}" || echo 0)"
        state=$next
      done
      echo ")"
    done
  } > stepq.spice
  run_deck pump_stepq pump_stepq.cir
  read -r -a stepq <<< "$(field stepq pump_stepq.txt)"
  count_is 9 "${stepq[@]}"
fi

# Parameter file
{
  echo "# Loop parameters measured by the $mode bench at corner $SIGNOFF_CORNER (schematic netlists)"
  echo "dipra-params 1"
  echo "corner $SIGNOFF_CORNER"
  echo "vdd $vdd"
  echo "fref $fref"
  echo "cz $cz"
  echo "cp $cp_total"
  echo "ctune $ctune"
  for s in 0 1 2 3 4 5 6; do echo "rz $s ${rz[$s]}"; done
  echo "pump_v $pump_v"
  pump_rows pump_up pump_up.dat
  pump_rows pump_dn pump_dn.dat
  if [ "$mode" = model ]; then
    for s in 0 1 2 3 4 5 6; do echo "pump_qnet $s ${qnet[$s]}"; done
    for s in 0 1 2 3 4 5 6; do echo "pump_enable $s ${enable[$s]}"; done
    moves=("0 6" "6 5" "5 4" "4 3" "3 2" "2 1" "1 0")
    for k in 0 1 2 3 4 5 6; do echo "step_q ${moves[$k]} ${stepq[$k]}"; done
    echo "step_q 6 0 ${stepq[8]}"
  else
    echo "# The wide-state step stays in state 6, so the other states' net charge and the bw-move"
    echo "# times and charges are not measured here and are written as 0."
    for s in 0 1 2 3 4 5; do echo "pump_qnet $s 0"; done
    echo "pump_qnet 6 ${qnet[6]}"
    for s in 0 1 2 3 4 5 6; do echo "pump_enable $s 0"; done
    for move in "0 6" "6 5" "5 4" "4 3" "3 2" "2 1" "1 0" "6 0"; do echo "step_q $move 0"; done
  fi
  echo "osc_v $osc_v"
  echo "$osc_rows" | sed 's/^/osc_f /'
  echo "band_settle $band_settle"
  echo "pfd_delay $pfd_delay"
  echo "pfd_reset $pfd_reset"
  echo "div_delay $div_delay"
} > params.txt

# figures the reader needs beside the model's
kvco=$(grep '^osc_f ' params.txt | awk -v v="$vdd" '{ k = ($8 - $4) / ((v - 0.6) * 1e6); if (min == "" || k < min) min = k; if (k > max) max = k }
  END { printf "%.1f %.1f", min, max }')
echo "ctune_ff = $(calc "$ctune * 1e15")"
echo "cp_pf = $(calc "$cp_total * 1e12")"
echo "kvco_min_mhz_per_v = ${kvco% *}"
echo "kvco_max_mhz_per_v = ${kvco#* }"
echo "band31 = $band31"

if [ "$mode" = model ]; then
  "$model" figures params.txt > figures.txt || { cat figures.txt >&2; fail "the model failed"; }
  for figure in hop_us hop_onestep_us pm_min_deg; do
    grep -q "^$figure = " figures.txt || fail "the model printed no $figure"
  done
  cat figures.txt
  exit 0
fi

# Agree: the model's step, then the same step on transistors
vmid=$(calc "$vdd / 2")
lock31=$(grep "^osc_f $band31 " params.txt | awk -v grid="$osc_v" '
  { split(grid, v, " "); for (k = 1; k < 7; k++) { a = $(k + 2); b = $(k + 3)
      if ((a - 3.1e9) * (b - 3.1e9) <= 0 && a != b) { print v[k] + (3.1e9 - a) * (v[k + 1] - v[k]) / (b - a); exit } }
    print "none" }')
[ "$lock31" != none ] || fail "band $band31 does not reach 3.10 GHz"
vstart=$(awk -v l="$lock31" -v m="$vmid" -v v="$vdd" 'BEGIN { print (l > m) ? 0.3 : v - 0.3 }')
echo "# 3.10 GHz lock point in band $band31 at $lock31 V; the step starts at $vstart V" >&2

"$model" step params.txt --band "$band31" --n-from 30 --n-to 31 --vtune "$vstart" --trace model_trace.txt \
  > model_step.txt || { cat model_step.txt >&2; fail "the model failed on the step"; }
model_settle=$(sed -n 's/^settle_us = //p' model_step.txt)
[ -n "$model_settle" ] || fail "the model printed no settle_us"

# The transistor run covers the model's settling and 0.5 us more, at most the model's 3 us.
span=$(awk -v s="$model_settle" 'BEGIN { t = s + 0.5; print (t > 3) ? 3 : t }')
tref0=3.5e-9
tstop=$(calc "$tref0 + 25e-12 + ($span * 1e-6) + 1e-10")
fstart=$(grep "^osc_f $band31 " params.txt | awk -v grid="$osc_v" -v x="$vstart" '
  { split(grid, v, " "); for (k = 1; k < 7; k++) if (x >= v[k] && x <= v[k + 1]) {
      print $(k + 2) + ($(k + 3) - $(k + 2)) * (x - v[k]) / (v[k + 1] - v[k]); exit } }')
{
  echo ".param vstart=$vstart fstart=$fstart ctune=$ctune div_delay=$div_delay tref0=$tref0 tstop=$tstop"
  echo ".csparam tstop_value=$tstop tref0_value=$tref0"
} > step.param
grep "^osc_f $band31 " params.txt | awk -v grid="$osc_v" '
  { split(grid, v, " "); table = ""
    for (k = 1; k <= 7; k++) table = table sprintf("%s%s, %.9g", k > 1 ? ", " : "", v[k], $(k + 2) / 1e9)
    print "Bfreq freq 0 v=pwl(v(vtune), " table ")"; print "Bphase 0 phase i=1e9*v(freq)" }' > oscfit.spice
echo "# agree run: band $band31, tune port $ctune F, div_delay $div_delay s, $span us" >&2
run_deck agree_step "$root/benches/agree_step.cir" step.param
awk 'NF == 2 && $1 !~ /^#/ { printf "%s %.6f\n", $1, 3.1e9 + $2; n++ } END { if (n < 2) exit 1 }' agree_residual.txt \
  > agree_trace.txt || fail "no per-period trace from the transistor run"

"$model" stepfig agree_trace.txt --target 3.1e9 > tran_step.txt || { cat tran_step.txt >&2; fail "stepfig failed on the transistor trace"; }
"$model" stepfig model_trace.txt --target 3.1e9 > model_fig.txt || { cat model_fig.txt >&2; fail "stepfig failed on the model trace"; }
read -r settle_tr peak_tr <<< "$(awk '/^settle_us = /{ s = $3 } /^peak_ppm = /{ p = $3 } END { print s, p }' tran_step.txt)"
read -r settle_md peak_md <<< "$(awk '/^settle_us = /{ s = $3 } /^peak_ppm = /{ p = $3 } END { print s, p }' model_fig.txt)"
count_is 4 "$settle_tr" "$peak_tr" "$settle_md" "$peak_md"
awk -v a="$settle_tr" -v b="$peak_tr" 'BEGIN { exit !(a > 0 && b > 0) }' || fail "transistor settling or peak is zero"

echo "tune_port_ff = $(calc "$ctune * 1e15")"
echo "vstart_v = $vstart"
echo "settle_tr_us = $settle_tr"
echo "settle_model_us = $settle_md"
echo "peak_tr_ppm = $peak_tr"
echo "peak_model_ppm = $peak_md"
echo "settle_err_pct = $(calc "100 * ($settle_md - $settle_tr) / $settle_tr" | tr -d -)"
echo "peak_err_pct = $(calc "100 * ($peak_md - $peak_tr) / $peak_tr" | tr -d -)"
}

main "$@"; exit $?

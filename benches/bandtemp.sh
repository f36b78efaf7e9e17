#!/usr/bin/env bash
# bandtemp bench: band codes chosen at one temperature and supply extreme, lock points at the other
set -euo pipefail

# The whole script is one function, so bash has read all of it before it runs.
main() {

root=$PWD
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
cd "$SIGNOFF_DIR"

fail() { echo "bandtemp: $*" >&2; exit 1; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
[ -f "$SIGNOFF_HEADER" ] || fail "no corner header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"

# the two extremes of temperature and supply, at this corner's process and passives
declare -A temp=([cold]=-40 [hot]=100)
declare -A supply=([cold]=1.26 [hot]=1.14)

# the time step of tran.cir
step=6e-12

{
  echo "set num_threads=1"
  echo "set numdgt=15"
  for device in psp103 psp103_nqs r3_cmc mosvar; do
    echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$device.osdi"
  done
} > .spiceinit

# run_deck NAME COND BODY: one run in its own folder; states.spice must already be there
run_deck() {
  local name=$1 cond=$2 body=$3
  mkdir -p "runs/$name"
  cp .spiceinit "$root"/benches/bandtemp/*.cir "runs/$name/"
  {
    echo "Dipra bandtemp bench, $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".temp ${temp[$cond]}"
    echo ".param supply=${supply[$cond]}"
    echo ".csparam supply=${supply[$cond]}"
    echo ".include $body"
    echo ".end"
  } > "runs/$name/$name.sp"
  local start=$SECONDS
  (cd "runs/$name" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { tail -20 "runs/$name/$name.log" >&2; fail "ngspice failed in $name"; }
  if grep -qE 'simulation interrupted|Timestep too small|doAnalyses: TRAN|TEMP = 27\.0' "runs/$name/$name.log"; then
    tail -20 "runs/$name/$name.log" >&2; fail "$name did not run as set up"
  fi
  echo "# $name: $((SECONDS - start)) s" >&2
}

# values NAME FILE COUNT: the numbers after a keyword, exactly COUNT of them
values() {
  local line
  line=$(tr -d '"' < "$2" | sed -n "s/^$1 //p")
  [ -n "$line" ] || fail "no '$1' line in $2"
  awk -v n="$3" '{ if (NF != n) exit 1; for (k = 1; k <= NF; k++) if ($k !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ || $k <= 0) exit 1 }' <<< "$line" \
    || fail "expected $3 positive numbers in $2, got: $line"
  echo "$line"
}

# band sources: a high code bit holds its inverter's input low
bit_level() { if (( ($1 >> $2) & 1 )); then echo 0; else echo "$3"; fi; }

# write_states COND TWAIT FILE BAND:LEVEL...: the sources and timing for tran.cir
write_states() {
  local cond=$1 twait=$2 file=$3
  shift 3
  local n=$# tfirst=8e-9 bit k time state
  local -a bands levels
  for state in "$@"; do bands+=("${state%%:*}"); levels+=("${state##*:}"); done
  {
    echo ".csparam nstates=$n tfirst=$tfirst twait=$twait tstop=$(calc "$tfirst + 2.4e-9 + ($n - 1)*($twait + 2.4e-9)")"
    for bit in 0 1 2 3; do
      printf "Vb%s b%s_src 0 pwl(0 %s" "$bit" "$bit" "$(bit_level "${bands[0]}" "$bit" "${supply[$cond]}")"
      for ((k = 1; k < n; k++)); do
        time=$(calc "$tfirst + 2.4e-9 + ($k - 1)*($twait + 2.4e-9)")
        printf " %s %s %s %s" "$time" "$(bit_level "${bands[k-1]}" "$bit" "${supply[$cond]}")" \
          "$(calc "$time + 50e-12")" "$(bit_level "${bands[k]}" "$bit" "${supply[$cond]}")"
      done
      echo ")"
    done
    printf "Vtune tune_src 0 pwl(0 %s" "${levels[0]}"
    for ((k = 1; k < n; k++)); do
      time=$(calc "$tfirst + 2.4e-9 + ($k - 1)*($twait + 2.4e-9)")
      printf " %s %s %s %s" "$time" "${levels[k-1]}" "$(calc "$time + 50e-12")" "${levels[k]}"
    done
    echo ")"
  } > "$file"
}

# run_states NAME COND TWAIT BAND:LEVEL...: one transient, a point line for each state
# Trapezoidal steps of 6 ps read an LC tank slow by (2 pi f h)^2/12, about 3 MHz at 3 GHz, so
# each frequency is mapped back through tan(pi f h)/(pi h). A run at 1.5 ps agreed within 1.5 MHz.
run_states() {
  local name=$1 cond=$2 twait=$3 state
  shift 3
  mkdir -p "runs/$name"
  write_states "$cond" "$twait" "runs/$name/states.spice" "$@"
  run_deck "$name" "$cond" tran.cir
  local -a freq
  read -r -a freq <<< "$(values tran "runs/$name/tran.txt" $#)"
  local k=0
  for state in "$@"; do
    awk -v c="$cond" -v b="${state%%:*}" -v v="${state##*:}" -v f="${freq[k]}" -v h="$step" \
      'BEGIN { x = 3.14159265358979 * f * h; printf "point %s %d %s %.7e\n", c, b, v, sin(x) / cos(x) / (3.14159265358979 * h) }'
    k=$((k + 1))
  done
}

# Small signal
# The resonance at mid window only places the bands. Under the full swing every band runs
# off its small-signal value by a different amount (up to 130 MHz at fast), so the
# frequencies themselves come from transients.
: > points.txt
for cond in cold hot; do
  run_deck "ac_$cond" "$cond" ac.cir
  echo "supply $cond ${supply[$cond]}" >> points.txt
  echo "ac $cond $(values ac "runs/ac_$cond/ac.txt" 16)" >> points.txt
done

# Transient points
# Each band gets its own run, because a band switch inside a run did not settle within a
# window. Two cold runs at mid window place the bands. Then the bands chosen cold are run
# hot and the bands chosen hot cold, towards the edge on their channel's side, or over the
# whole window when the estimate is within 20 MHz of the channel or missing, since an offset
# taken from one band can be that far off.
place() {
  awk -v stage=choose -f "$root/benches/bandtemp/codes.awk" points.txt | awk -v c="$1" -v n="$2" '$1 == c && $2 == n { print $3 }'
}
covered() {
  awk -v c="$1" -v b="$2" '$1 == "point" && $2 == c && $3 == b { n++ } END { exit !(n >= 2) }' points.txt
}

# mid_run COND BAND
mid_run() {
  [[ "$2" =~ ^[0-9]+$ ]] || fail "no band placed in the $1 condition"
  run_states "mid$2_$1" "$1" 3e-9 "$2:$(calc "${supply[$1]} / 2")" >> points.txt
}

# curve_run COND CHANNEL BAND
curve_run() {
  local cond=$1 channel=$2 band=$3 mid high fmid measured edge
  [[ "$band" =~ ^[0-9]+$ ]] || fail "no band placed for channel $channel in the $cond condition"
  mid=$(calc "${supply[$cond]} / 2")
  high=$(calc "${supply[$cond]} - 0.3")
  fmid=$(calc "$channel * 1e8")
  if grep -q "^point $cond " points.txt; then
    fmid=$(awk -v stage=predict -v cond="$cond" -v band="$band" -f "$root/benches/bandtemp/codes.awk" points.txt) \
      || fail "no mid-window estimate of band $band in the $cond condition"
  fi
  # a band already run at mid window needs only its edge
  measured=$(awk -v c="$cond" -v b="$band" -v m="$mid" '$1 == "point" && $2 == c && $3 == b && $4 == m' points.txt)
  if [ -n "$measured" ]; then
    if awk -v f="$fmid" -v t="$channel" 'BEGIN { exit !(f > t * 1e8) }'; then edge=0.3; else edge=$high; fi
    run_states "band${band}_$cond" "$cond" 3e-9 "$band:$edge" >> points.txt
  elif awk -v f="$fmid" -v t="$channel" 'BEGIN { exit !(f - t * 1e8 > 20e6) }'; then
    run_states "band${band}_$cond" "$cond" 3e-9 "$band:$mid" "$band:0.3" >> points.txt
  elif awk -v f="$fmid" -v t="$channel" 'BEGIN { exit !(t * 1e8 - f > 20e6) }'; then
    run_states "band${band}_$cond" "$cond" 3e-9 "$band:$mid" "$band:$high" >> points.txt
  else
    run_states "band${band}_$cond" "$cond" 3e-9 "$band:0.3" "$band:$mid" "$band:$high" >> points.txt
  fi
}

mid_run cold "$(awk '$1 == "ac" && $2 == "cold" {
  for (k = 3; k <= 18; k++) { e = $k - 3.0e9; e = e < 0 ? -e : e; if (k == 3 || e < best) { best = e; b = k - 3 } }
  print b }' points.txt)"
mid_run cold "$(place cold 31)"
for channel in 30 31; do
  band=$(place cold "$channel")
  covered hot "$band" || curve_run hot "$channel" "$band"
done
for channel in 30 31; do
  band=$(place hot "$channel")
  covered cold "$band" || curve_run cold "$channel" "$band"
done

# Figures
awk -f "$root/benches/bandtemp/codes.awk" points.txt || fail "no lock points from points.txt"
}

main "$@"

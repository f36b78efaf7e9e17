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
here=$PWD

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

# prepare FOLDER: a run's own folder with the start-up file and the decks
# Each run has a folder of its own, so runs side by side never share an output file.
prepare() {
  mkdir -p "$1"
  cp .spiceinit "$root"/benches/char/*.cir "$root"/benches/char/*.ctl "$1/"
}

# run_deck FOLDER NAME BODY [EXTRA]: title, corner, blocks, optional extra include, body
# Every run solves with KLU, which took 7 to 12 % off the pump and band runs and moved no figure
# beyond the solver's own tolerance.
run_deck() {
  local folder=$1 name=$2 body=$3 extra=${4:-}
  [ -f "$folder/.spiceinit" ] || prepare "$folder"
  (
    cd "$folder"
    {
      echo "Dipra $mode bench, $name"
      echo ".include $SIGNOFF_HEADER"
      echo ".include $SIGNOFF_NETLIST"
      echo ".param vdd=$vdd fref=$fref"
      echo ".option klu"
      [ -z "$extra" ] || echo ".include $extra"
      echo ".include $body"
      echo ".end"
    } > "$name.sp"
    local start=$SECONDS cpu TIMEFORMAT='%U %S'
    cpu=$( { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2>&1 ) \
      || { tail -20 "$name.log" >&2; fail "ngspice failed in $name"; }
    if grep -qE 'simulation interrupted|Timestep too small|doAnalyses: TRAN' "$name.log"; then
      tail -20 "$name.log" >&2; fail "$name did not finish"
    fi
    echo "# $name: $((SECONDS - start)) s, $(echo "$cpu" | awk '{ printf "%.0f", $1 + $2 }') CPU-s" >&2
  )
}

# side NAME...: wait for the background runs, failing when any failed
side() {
  local pid status=0
  for pid in "$@"; do wait "$pid" || status=1; done
  [ "$status" -eq 0 ] || fail "a run failed"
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

# Tune grid of every measured curve, ascending, rails included
grid=(0 0.15 0.3 "$(calc "$vdd / 2 - 0.15")" "$(calc "$vdd / 2")" "$(calc "$vdd / 2 + 0.15")" "$(calc "$vdd - 0.3")"
  "$(calc "$vdd - 0.15")" "$vdd")
first=8
dwell=4
wait=30

# curve_spice BAND [SECOND_BAND]: sources and timing of osc_curve.cir
# One band steps through the grid, a level every dwell ns after the first, which has the start-up
# as well. With a second band the first band returns to vdd/2, the band changes there, and the
# second band steps through the grid after a wait for the creep. A band of "probe" takes vdd/2 alone.
curve_spice() {
  local band=$1 second=${2:-} levels bit edge=0 start2=0 count2=0 from=3 to=6
  levels=("${grid[@]}")
  if [ "$second" = probe ]; then
    levels=("$(calc "$vdd / 2")"); second=""; from=-1; to=-1
  fi
  [ -z "$second" ] || levels+=("$(calc "$vdd / 2")")
  local count=${#levels[@]}
  if [ -n "$second" ]; then
    edge=$(calc "$first + $count * $dwell"); start2=$(calc "$edge + $wait"); count2=${#grid[@]}
  fi
  # a high code bit means a low inverter input
  for bit in 0 1 2 3; do
    local old new
    old=$( (( (band >> bit) & 1 )) && echo 0 || echo "{vdd}")
    if [ -n "$second" ]; then
      new=$( (( (second >> bit) & 1 )) && echo 0 || echo "{vdd}")
      echo "Vb$bit b${bit}_src 0 pwl(0 $old ${edge}n $old $(calc "$edge + 0.05")n $new)"
    else
      echo "Vb$bit b${bit}_src 0 $old"
    fi
  done
  printf "Vtune tune_src 0 pwl(0 %s" "${levels[0]}"
  local k t previous=${levels[0]}
  for ((k = 1; k < count; k++)); do
    t=$(calc "$first + $k * $dwell")
    printf " %sn %s %sn %s" "$t" "$previous" "$(calc "$t + 0.05")" "${levels[$k]}"
    previous=${levels[$k]}
  done
  for ((k = 0; k < count2; k++)); do
    t=$(calc "$start2 + $k * $dwell")
    printf " %sn %s %sn %s" "$t" "$previous" "$(calc "$t + 0.05")" "${grid[$k]}"
    previous=${grid[$k]}
  done
  echo ")"
  local stop
  stop=$(calc "$first + $count * $dwell")
  [ -z "$second" ] || stop=$(calc "$start2 + $count2 * $dwell")
  echo ".csparam first_value=${first}e-9 dwell_value=${dwell}e-9 count_value=$count count2_value=$count2"
  echo ".csparam band_edge_value=${edge}e-9 second_value=${start2}e-9 tstop_value=$(calc "$stop + 0.2")e-9"
  echo ".csparam ctune_from_value=$from ctune_to_value=$to"
}

# seq_spice PERIODS LEAD_FROM LEAD_TO START_STATE [TIME STATE]...: sources of pump_seq.cir
# Compare k comes at 5 + 10 k ns. From compare LEAD_FROM to LEAD_TO - 1 the reference edge is
# 1 ns early, and the last of them gives pfd_delay. bw moves to STATE at TIME ns, which must be
# an fb falling edge (10 k ns). vtune and Cz stay at vdd/2. The run must start with two periods at
# zero error, since compare 1 gives pfd_reset.
seq_spice() {
  local periods=$1 lead_from=$2 lead_to=$3 state=$4 k j m edge
  shift 4
  local moves=("$@")
  printf "Vref ref_src 0 pwl(0 0"
  for ((k = 0; k < periods; k++)); do
    edge=$(calc "5 + 10 * $k - ($k >= $lead_from && $k < $lead_to ? 1 : 0)")
    printf " %sn 0 %sn {vdd} %sn {vdd} %sn 0" "$edge" "$(calc "$edge + 0.05")" "$(calc "$edge + 5")" \
      "$(calc "$edge + 5.05")"
  done
  echo ")"
  for j in 1 2 3 4 5 6; do
    local now=$state
    printf "Vbw%d bw%d_src 0 pwl(0 %s" "$j" "$j" "$( ((now >= j)) && echo "{vdd}" || echo 0)"
    for ((m = 0; m < ${#moves[@]}; m += 2)); do
      local t=${moves[$m]} next=${moves[$((m + 1))]}
      printf " %sn %s %sn %s" "$t" "$( ((now >= j)) && echo "{vdd}" || echo 0)" "$(calc "$t + 0.05")" \
        "$( ((next >= j)) && echo "{vdd}" || echo 0)"
      now=$next
    done
    echo ")"
  done
  for source in "Vset set" "Vcz xcpf.cz"; do echo "$source 0 $(calc "$vdd / 2")"; done
  echo ".csparam periods_value=$periods reset_compare_value=1 delay_compare_value=$((lead_to - 1))"
}

# pulse_spice RESET FIRST COUNT [OFFSET...]: the up, upb, dn and dnb sources, COUNT compares every
# 10 ns from FIRST ns, both pulses RESET long. Compare k's offset puts up early by it when positive
# and dn early when negative; compares without one have none.
pulse_spice() {
  local reset=$1 first=$2 count=$3; shift 3
  awk -v reset="$reset" -v vdd="$vdd" -v first="$first" -v count="$count" -v list="$*" 'BEGIN {
    split(list, offset, " ")
    e = 0.05e-9
    split("up upb dn dnb", name, " ")
    for (n = 1; n <= 4; n++) {
      low = (name[n] ~ /b$/) ? vdd : 0; high = vdd - low
      line = sprintf("V%s %s_in 0 pwl(0 %s", name[n], name[n], low)
      for (k = 0; k < count; k++) {
        d = offset[k + 1] + 0
        if (name[n] ~ /^dn/) d = -d
        compare = first * 1e-9 + 10e-9 * k
        rise = compare - (d > 0 ? d : 0); fall = compare + reset
        line = line sprintf(" %.6e %s %.6e %s %.6e %s %.6e %s", rise - e / 2, low, rise + e / 2, high, fall - e / 2, high, fall + e / 2, low)
      }
      print line ")"
    }
  }'
}

# free_spice RESET OFFSETS...: sources of pump_free.cir, states 6 down to 0, three compares each
# Compare k is at 10 + 10 k ns. Of each state's three, the first is at zero offset, in the second
# up is early by the state's offset and in the third dn is. bw moves 5 ns after the third.
free_spice() {
  local reset=$1 offset compares=(); shift
  for offset in "$@"; do compares+=(0 "$offset" "-$offset"); done
  echo ".csparam periods_value=21"
  pulse_spice "$reset" 10 21 "${compares[@]}"
  awk -v vdd="$vdd" 'BEGIN {
    e = 0.05e-9
    for (j = 1; j <= 6; j++) {
      line = sprintf("Vbw%d bw%d_src 0 pwl(0 %s", j, j, vdd)
      state = 6
      for (m = 0; m < 6; m++) {
        move = 10e-9 + 10e-9 * (3 * m + 2) + 5e-9
        old = (state >= j) ? vdd : 0; state--; new = (state >= j) ? vdd : 0
        line = line sprintf(" %.6e %s %.6e %s", move, old, move + e, new)
      }
      print line ")"
    }
  }'
}

# sharing_spice STATE RESET: sources of pump_sharing.cir, one state held at zero offset
sharing_spice() {
  local state=$1 reset=$2 j middle low high
  pulse_spice "$reset" 5 6
  for j in 1 2 3 4 5 6; do echo "Vbw$j bw$j 0 $( ((state >= j)) && echo "{vdd}" || echo 0)"; done
  middle=$(calc "$vdd / 2"); low=$(calc "$vdd / 2 - 0.3"); high=$(calc "$vdd / 2 + 0.3")
  for source in "Vset set" "Vcz xcpf.cz"; do
    echo "$source 0 pwl(0 $middle 10n $middle 10.2n $low 30n $low 30.2n $high)"
  done
}

# curve_levels FOLDER: the run's frequencies, checked
curve_levels() {
  local values
  read -r -a values <<< "$(field levels "$1/curve.txt")"
  echo "${values[*]}"
}

# osc_table FILE BANDS CURVES: the 16-row oscillator table on the grid
osc_table() {
  awk -v bands="$2" -v curves="$3" -v count="${#grid[@]}" -f "$root/benches/char/osc_table.awk" "$1" \
    || fail "oscillator table failed"
}

# nearest TABLE TARGET: the band nearest the target at vdd/2, as the search picks it
nearest() {
  echo "$1" | awk -v target="$2" -v column=$((2 + 4)) '
    { e = $column - target; e = e < 0 ? -e : e; if (best == "" || e < best) { best = e; band = $1 } }
    END { print band }'
}

# Oscillator, pump with the PFD, filter and divider
# The small-signal resonance at vdd/2 gives the steps between bands in one cheap run. Transient
# curves from 0 V to vdd give the large-signal frequency in the measured bands, and the table
# interpolates the others between them.
run_deck ac osc_ac osc_ac.cir &
ac_run=$!
# Net charge, pfd_reset and pfd_delay come from one run of the PFD and pump. Two periods at zero
# error in the wide state from the operating point give the wide state's net charge and
# pfd_reset, and the periods with the early reference edge come last, because they draw whole
# pulses from the dummy node, which then takes tens of ns to come back to vtune.
prepare seq
if [ "$mode" = model ]; then
  prepare edge
  curve_spice 0 15 > edge/curve.spice
  run_deck edge osc_edge osc_curve.cir &
  edge_run=$!
  # two periods in the wide state, then states 5 down to 0 as the sequencer steps, two periods
  # each, then 0 to 6 with the reference 1 ns early for three periods
  seq_spice 17 14 17 6 20 5 40 4 60 3 80 2 100 1 120 0 140 6 > seq/seq.spice
  run_deck seq pump_seq pump_seq.cir &
  seq_run=$!
  side "$ac_run" "$edge_run" "$seq_run"
else
  # two periods at zero error, then one with the early reference edge
  seq_spice 3 2 3 6 > seq/seq.spice
  run_deck seq pump_seq pump_seq.cir &
  seq_run=$!
  side "$ac_run" "$seq_run"
fi
read -r -a ac_freq <<< "$(field bands_ac ac/osc_ac.txt)"
count_is 16 "${ac_freq[@]}"
printf '%s\n' "${ac_freq[@]}" > small_signal.txt

read -r -a charges <<< "$(field charges seq/pump_seq.txt)"
pfd_delay=$(field pfd_delay seq/pump_seq.txt)
pfd_reset=$(field pfd_reset seq/pump_seq.txt)
count_is 2 "$pfd_reset" "$pfd_delay"

# Drain-node sharing, one run a state from its operating point (pump_sharing.cir and
# `dipra_model sharefit`, model/cli.md). The pulses come from the drivers' own sources, about
# 50 ps ahead of the out switches, rather than through the PFD. The period at rest holds the
# state's own net charge, which is taken out of the four after the tune steps. Under
# share_floor a charge is noise, so four such charges mean no sharing in that state.
share_floor=2e-15
declare -A share_below share_above share_tau
sharing_run() {
  prepare "share$1"
  sharing_spice "$1" "$pfd_reset" > "share$1/sharing.spice"
  run_deck "share$1" "pump_sharing$1" pump_sharing.cir
}
sharing_read() {
  local s=$1 values
  read -r -a values <<< "$(field charges "share$s/pump_sharing.txt")"
  count_is 5 "${values[@]}"
  "$model" sharefit "${values[@]: -4}" --delay 50e-12 --step 0.3 --period 10e-9 --rest "${values[0]}" \
    --floor "$share_floor" > "share$s.txt" \
    || fail "the charges after the tune steps in state $s do not give its sharing: ${values[*]}"
  share_below[$s]=$(field "share_below =" "share$s.txt")
  share_above[$s]=$(field "share_above =" "share$s.txt")
  share_tau[$s]=$(field "dummy_tau =" "share$s.txt")
  count_is 3 "${share_below[$s]}" "${share_above[$s]}" "${share_tau[$s]}"
  echo "# state $s: $(tr '\n' ' ' < "share$s.txt")" >&2
}

if [ "$mode" = model ]; then
  count_is 17 "${charges[@]}"
  read -r -a edge_levels <<< "$(curve_levels edge)"
  count_is 19 "${edge_levels[@]}"
  read -r -a presc <<< "$(field presc edge/curve.txt)"
  read -r f_old f_new band_settle <<< "$(field bands edge/curve.txt)"
  count_is 4 "${presc[@]}"
  count_is 3 "$f_old" "$f_new" "$band_settle"
  # band 0's levels, then its return to vdd/2, then band 15's levels
  curves_edge="${edge_levels[*]:0:9} ${edge_levels[*]:10:9}"
  rough=$(osc_table small_signal.txt "0 15" "$curves_edge")
  band30=$(nearest "$rough" 3.0e9)
  band31=$(nearest "$rough" 3.1e9)
  measured=(0 15)
  pids=()
  for band in "$band30" "$band31"; do
    [ "$band" != 0 ] && [ "$band" != 15 ] && [ "$band" != "${measured[2]:-}" ] || continue
    measured+=("$band")
    prepare "band$band"
    curve_spice "$band" > "band$band/curve.spice"
    run_deck "band$band" "osc_band$band" osc_curve.cir &
    pids+=($!)
  done
else
  # Probe the band nearest 3.10 GHz in the small-signal run at vdd/2 to learn the large-signal
  # offset there, then measure the band that the offset puts nearest.
  guess=$(printf '%s\n' "${ac_freq[@]}" | awk '{ e = $1 - 3.1e9; e = e < 0 ? -e : e; if (NR == 1 || e < best) { best = e; band = NR - 1 } } END { print band }')
  prepare probe
  curve_spice "$guess" probe > probe/curve.spice
  run_deck probe osc_probe osc_curve.cir
  f_probe=$(field levels probe/curve.txt)
  count_is 1 "$f_probe"
  band31=$(printf '%s\n' "${ac_freq[@]}" | awk -v g="$guess" -v f="$f_probe" '
    { x[NR - 1] = 1 / ($1 * $1) }
    END { d = 1 / (f * f) - x[g]; for (b = 0; b < 16; b++) { e = 1 / sqrt(x[b] + d) - 3.1e9; e = e < 0 ? -e : e
      if (b == 0 || e < best) { best = e; band = b } } print band }')
  measured=("$band31")
  prepare "band$band31"
  curve_spice "$band31" > "band$band31/curve.spice"
  run_deck "band$band31" "osc_band$band31" osc_curve.cir &
  pids=($!)
fi

# Divider: prescaler delay from a tune run, counter delay from its own short run
run_deck swallow div_swallow div_swallow.cir &
pids+=($!)

# Filter and pump tables
run_deck rz rz_ac rz_ac.cir &
pids+=($!)
# The wide-state step never leaves state 6, so agree sweeps that state alone.
prepare dc
[ "$mode" = model ] || sed -i 's/^dc vgrid 0 12 1 vstate 0 6 1$/dc vgrid 0 12 1 vstate 6 6 1/' dc/pump_dc.cir
run_deck dc pump_dc pump_dc.cir &
pids+=($!)
sharing_run 6 &
pids+=($!)
side "${pids[@]}"
sharing_read 6

read -r -a swallow <<< "$(field swallow swallow/swallow.txt)"
count_is 3 "${swallow[@]}"
read -r -a rz <<< "$(field rz rz/rz_ac.txt)"
cz=$(field cz rz/rz_ac.txt)
count_is 7 "${rz[@]}"
count_is 1 "$cz"
cpf_imag=$(field cpf_imag_100mhz dc/pump_dc.txt)
count_is 1 "$cpf_imag"
states=$( [ "$mode" = model ] && echo 7 || echo 1)
for direction in up dn; do
  [ "$(grep -c . "dc/pump_$direction.dat")" -eq $((13 * states)) ] || fail "pump_$direction.dat does not hold 13 x $states points"
done

# tune port from the 3.10 GHz band's run, prescaler delay from the same run
[ "$band31" != 0 ] && [ "$band31" != 15 ] || fail "band $band31 for 3.10 GHz sits at the end of the bank"
ctune=$(field ctune "band$band31/curve.txt")
read -r -a presc <<< "$(field presc "band$band31/curve.txt")"
count_is 1 "$ctune"
count_is 4 "${presc[@]}"
div_delay=$(calc "${presc[3]} + ${swallow[2]}")

# oscillator table from every measured band
table_rows() {
  local curves="" band levels
  for band in "${measured[@]}"; do
    if [ "$band" = 0 ] && [ "$mode" = model ]; then curves+="${edge_levels[*]:0:9} "
    elif [ "$band" = 15 ] && [ "$mode" = model ]; then curves+="${edge_levels[*]:10:9} "
    else
      read -r -a levels <<< "$(curve_levels "band$band")"
      count_is 9 "${levels[@]}"
      curves+="${levels[*]} "
    fi
  done
  osc_table small_signal.txt "${measured[*]}" "$curves"
}
osc_rows=$(table_rows)
[ "$(echo "$osc_rows" | wc -l)" -eq 16 ] || fail "oscillator table incomplete"

# The first pick used bands 0 and 15 alone. Where the finished table puts a channel in a band
# that was not measured, that band is measured too and the table made again.
if [ "$mode" = model ]; then
  for target in 3.0e9 3.1e9; do
    band=$(nearest "$osc_rows" "$target")
    [[ " ${measured[*]} " != *" $band "* ]] || continue
    echo "# the finished table puts $target Hz in band $band, which is measured as well" >&2
    measured+=("$band")
    prepare "band$band"
    curve_spice "$band" > "band$band/curve.spice"
    run_deck "band$band" "osc_band$band" osc_curve.cir
    osc_rows=$(table_rows)
  done
  band30=$(nearest "$osc_rows" 3.0e9)
  band31=$(nearest "$osc_rows" 3.1e9)
  [[ " ${measured[*]} " == *" $band30 "* && " ${measured[*]} " == *" $band31 "* ]] \
    || fail "the channels' bands $band30 and $band31 are not both measured"
fi

# The Rz-Cz branch is taken out of the 100 MHz admittance; the top level adds 30 fF of wire.
cpf_cap=$(calc "($cpf_imag - (1 / (6.283185307e8 * $cz)) / (${rz[0]}^2 + (1 / (6.283185307e8 * $cz))^2)) / 6.283185307e8")
cp_total=$(calc "$cpf_cap + $ctune + 30e-15")
pump_v=$(awk -v v="$vdd" 'BEGIN { for (k = 0; k <= 12; k++) printf "%s%.6g", k ? " " : "", k * v / 12 }')
# A leg pressed against a rail can read a few nA of the wrong sign; that is written as 0.
pump_rows() {
  awk -v name="$1" -v first="$3" '
    NF != 2 || $2 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { bad = 1 }
    $2 < -1e-6 { bad = 1 }
    { s = first + int((NR - 1) / 13); row[s] = row[s] sprintf(" %.6e", $2 < 0 ? 0 : $2) }
    END { if (bad) exit 1; for (s = first; s < 7; s++) print name, s row[s] }' "$2" || fail "garbled $2"
}

# Net charge and enable from the sequence run
# Each state's figure is its second period. Legs join only on the move from 0 to 6. The enable
# time is that of the first compare edge after the move whose charge comes within 1 % of the
# third period's (`dipra_model enablefit`).
if [ "$mode" = model ]; then
  qnet=()
  for s in 6 5 4 3 2 1 0; do qnet[$s]=${charges[$((2 * (6 - s) + 1))]}; done
  "$model" enablefit "${charges[@]:14:3}" --period 10e-9 > enable.txt \
    || fail "the wide state's charge after the move from 0 did not settle within 1 % (${charges[*]:14:3})"
  enable6=$(field "enable =" enable.txt)
  count_is 1 "$enable6"
else
  count_is 3 "${charges[@]}"
  qnet=(0 0 0 0 0 0 "${charges[1]}")
fi

# stepq needs the filter's whole capacitance, so it runs last, beside the free-node run
if [ "$mode" = model ]; then
  # 10 ps of offset in the wide state and the square root of 2 more a state below, so each
  # state's pulses move vtune by about the same, 50 to 70 mV in the wide state at the three corners
  free_offsets=()
  for s in 6 5 4 3 2 1 0; do free_offsets+=("$(calc "10e-12 * 2^((6 - $s) / 2)")"); done
  prepare free
  {
    echo ".param ctune=$ctune"
    echo ".csparam cz_value=$cz cp_value=$cp_total"
    free_spice "$pfd_reset" "${free_offsets[@]}"
  } > free/free.spice
  run_deck free pump_free pump_free.cir &
  free_run=$!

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
  prepare stepq
  mv stepq.spice stepq/
  run_deck stepq pump_stepq pump_stepq.cir &
  stepq_run=$!
  # states 5 to 0 one after the other
  ( for s in 5 4 3 2 1 0; do sharing_run "$s"; done ) &
  side "$free_run" "$stepq_run" $!
  read -r -a stepq <<< "$(field stepq stepq/pump_stepq.txt)"
  count_is 9 "${stepq[@]}"
  read -r -a free_charges <<< "$(field charges free/pump_free.txt)"
  count_is 21 "${free_charges[@]}"
  "$model" gainfit "${free_charges[@]}" --offsets "$(IFS=,; echo "${free_offsets[*]}")" > gain.txt \
    || fail "the free-node charges do not give a gain in every state: ${free_charges[*]}"
  declare -A pump_gain
  for s in 0 1 2 3 4 5 6; do
    pump_gain[$s]=$(field "gain $s" gain.txt)
    count_is 1 "${pump_gain[$s]}"
  done

  for s in 5 4 3 2 1 0; do sharing_read "$s"; done
else
  for s in 0 1 2 3 4 5; do share_below[$s]=0; share_above[$s]=0; share_tau[$s]=0; done
fi

# The dummy node's time constant from the widest state with any sharing; none at all leaves the
# pump_share and dummy_tau lines out.
dummy_tau=0
for s in 6 5 4 3 2 1 0; do
  if awk -v t="${share_tau[$s]}" 'BEGIN { exit !(t > 0) }'; then dummy_tau=${share_tau[$s]}; break; fi
done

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
  if [ "$mode" = model ]; then
    pump_rows pump_up dc/pump_up.dat 0
    pump_rows pump_dn dc/pump_dn.dat 0
    for s in 0 1 2 3 4 5 6; do echo "pump_qnet $s ${qnet[$s]}"; done
    echo "# The sequencer joins legs only on its move from 0 to 6; the other states are not measured."
    for s in 0 1 2 3 4 5; do echo "pump_enable $s 0"; done
    echo "pump_enable 6 $enable6"
    moves=("0 6" "6 5" "5 4" "4 3" "3 2" "2 1" "1 0")
    for k in 0 1 2 3 4 5 6; do echo "step_q ${moves[$k]} ${stepq[$k]}"; done
    echo "step_q 6 0 ${stepq[8]}"
    echo "# Charge per second of phase offset at a free tune node (pump_free), which the margin takes."
    for s in 0 1 2 3 4 5 6; do echo "pump_gain $s ${pump_gain[$s]}"; done
  else
    echo "# The wide-state step stays in state 6, so only that state's pump tables and net charge are"
    echo "# measured. The other states' tables, net charge, enable times and the bw-move charges are"
    echo "# written as 0, and only the 3.10 GHz band's osc_f row is measured."
    for direction in up dn; do
      for s in 0 1 2 3 4 5; do echo "pump_$direction $s$(printf ' 0%.0s' $(seq 13))"; done
      pump_rows "pump_$direction" "dc/pump_$direction.dat" 6
    done
    for s in 0 1 2 3 4 5 6; do echo "pump_qnet $s ${qnet[$s]}"; done
    for s in 0 1 2 3 4 5 6; do echo "pump_enable $s 0"; done
    for move in "0 6" "6 5" "5 4" "4 3" "3 2" "2 1" "1 0" "6 0"; do echo "step_q $move 0"; done
  fi
  if [ "$dummy_tau" != 0 ]; then
    if [ "$mode" = model ]; then
      echo "# Sharing with the legs' drain nodes in every state, 0 where none was measured."
    else
      echo "# Sharing with the legs' drain nodes is measured in the wide state alone; the other states"
      echo "# are written as 0."
    fi
    for s in 0 1 2 3 4 5 6; do echo "pump_share $s ${share_below[$s]} ${share_above[$s]}"; done
    echo "dummy_tau $dummy_tau"
  else
    echo "# No state shares its drain nodes' charge with vtune measurably, so no pump_share lines."
  fi
  echo "osc_v ${grid[*]}"
  echo "$osc_rows" | sed 's/^/osc_f /'
  echo "band_settle ${band_settle:-0}"
  echo "pfd_delay $pfd_delay"
  echo "pfd_reset $pfd_reset"
  echo "div_delay $div_delay"
} > params.txt

# figures the reader needs beside the model's
kvco=$(grep '^osc_f ' params.txt | awk -v v="$vdd" '{ k = ($9 - $5) / ((v - 0.6) * 1e6); if (min == "" || k < min) min = k; if (k > max) max = k }
  END { printf "%.1f %.1f", min, max }')
echo "ctune_ff = $(calc "$ctune * 1e15")"
echo "cp_pf = $(calc "$cp_total * 1e12")"
echo "band31 = $band31"
echo "qnet6_fc = $(calc "${qnet[6]} * 1e15")"

if [ "$mode" = model ]; then
  # the wide state's free-node gain against the mean of its up and dn currents at vdd/2
  dc6=$(awk '$1 == "pump_up" && $2 == 6 { up = $9 } $1 == "pump_dn" && $2 == 6 { dn = $9 } END { print (up + dn) / 2 }' params.txt)
  echo "free_gain6_pct = $(calc "100 * ${pump_gain[6]} / $dc6")"
  echo "share6_below_pf = $(calc "${share_below[6]} * 1e12")"
  echo "kvco_min_mhz_per_v = ${kvco% *}"
  echo "kvco_max_mhz_per_v = ${kvco#* }"
  echo "# measured bands ${measured[*]}; 3.00 GHz in band $band30 and 3.10 GHz in band $band31 at vdd/2" >&2
  "$model" figures params.txt > figures.txt || { cat figures.txt >&2; fail "the model failed"; }
  for figure in hop_us hop_onestep_us pm_min_deg; do
    grep -q "^$figure = " figures.txt || fail "the model printed no $figure"
  done
  cat figures.txt
  exit 0
fi

# Agree: the model's step, then the same step on transistors
vmid=$(calc "$vdd / 2")
lock31=$(grep "^osc_f $band31 " params.txt | awk -v grid="${grid[*]}" '
  { n = split(grid, v, " "); for (k = 1; k < n; k++) { a = $(k + 2); b = $(k + 3)
      if ((a - 3.1e9) * (b - 3.1e9) <= 0 && a != b) { print v[k] + (3.1e9 - a) * (v[k + 1] - v[k]) / (b - a); exit } }
    print "none" }')
[ "$lock31" != none ] || fail "band $band31 does not reach 3.10 GHz"
vstart=$(awk -v l="$lock31" -v m="$vmid" -v v="$vdd" 'BEGIN { print (l > m) ? 0.3 : v - 0.3 }')
echo "# 3.10 GHz lock point in band $band31 at $lock31 V; the step starts at $vstart V" >&2

"$model" step params.txt --band "$band31" --n-from 30 --n-to 31 --vtune "$vstart" --trace model_trace.txt \
  > model_step.txt || { cat model_step.txt >&2; fail "the model failed on the step"; }
model_settle=$(sed -n 's/^settle_us = //p' model_step.txt)
[ -n "$model_settle" ] || fail "the model printed no settle_us"

# A transistor loop that settles more than a quarter later than the model misses the 20 % row,
# so its run ends at the first period out of tolerance after that (agree_trace.ctl). Otherwise it
# ends once its trace has stayed within 100 ppm for 0.15 us, at the latest a quarter more than the
# model's settling and 0.15 us, at most 3 us.
span=$(awk -v s="$model_settle" 'BEGIN { t = 1.25 * s + 0.15; print (t > 3) ? 3 : t }')
tref0=3.5e-9
tstop=$(calc "$tref0 + 25e-12 + ($span * 1e-6) + 1e-10")
fstart=$(grep "^osc_f $band31 " params.txt | awk -v grid="${grid[*]}" -v x="$vstart" '
  { n = split(grid, v, " "); for (k = 1; k < n; k++) if (x >= v[k] && x <= v[k + 1]) {
      print $(k + 2) + ($(k + 3) - $(k + 2)) * (x - v[k]) / (v[k + 1] - v[k]); exit } }')
{
  echo ".param vstart=$vstart fstart=$fstart ctune=$ctune div_delay=$div_delay tref0=$tref0 tstop=$tstop"
  echo ".csparam tstop_value=$tstop tref0_value=$tref0 fail_from_value=$(calc "1.25 * $model_settle * 1e-6")"
} > step.param
grep "^osc_f $band31 " params.txt | awk -v grid="${grid[*]}" '
  { n = split(grid, v, " "); table = ""
    for (k = 1; k <= n; k++) table = table sprintf("%s%s, %.9g", k > 1 ? ", " : "", v[k], $(k + 2) / 1e9)
    print "Bfreq freq 0 v=pwl(v(vtune), " table ")"; print "Bphase 0 phase i=1e9*v(freq)" }' > oscfit.spice
prepare step
cp oscfit.spice step.param step/
echo "# agree run: band $band31, tune port $ctune F, div_delay $div_delay s, $span us" >&2
# The deck pauses on purpose to read its trace (stop, then resume), which ngspice also reports as
# an interrupt, so run_deck's check would refuse it.
(
  cd step
  {
    echo "Dipra agree bench, agree_step"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param vdd=$vdd fref=$fref"
    echo ".include $here/step/step.param"
    echo ".include $root/benches/agree_step.cir"
    echo ".end"
  } > agree_step.sp
  start=$SECONDS TIMEFORMAT='%U %S'
  cpu=$( { time ngspice -b agree_step.sp > agree_step.log 2>&1; } 2>&1 ) \
    || { tail -20 agree_step.log >&2; fail "ngspice failed in agree_step"; }
  if grep -qE 'Timestep too small|doAnalyses: TRAN' agree_step.log ||
    (( $(grep -c 'simulation interrupted' agree_step.log) > $(grep -c 'condition met: stop' agree_step.log) )); then
    tail -20 agree_step.log >&2; fail "agree_step did not finish"
  fi
  echo "# agree_step: $((SECONDS - start)) s, $(echo "$cpu" | awk '{ printf "%.0f", $1 + $2 }') CPU-s," \
    "$(sed -n 's/^agree: .*run ended at //p' agree_step.log)" >&2
)
awk 'NF == 2 && $1 !~ /^#/ { printf "%s %.6f\n", $1, 3.1e9 + $2; n++ } END { if (n < 2) exit 1 }' step/agree_residual.txt \
  > agree_trace.txt || fail "no per-period trace from the transistor run"

"$model" stepfig model_trace.txt --target 3.1e9 > model_fig.txt || { cat model_fig.txt >&2; fail "stepfig failed on the model trace"; }
read -r settle_md peak_md <<< "$(awk '/^settle_us = /{ s = $3 } /^peak_ppm = /{ p = $3 } END { print s, p }' model_fig.txt)"
count_is 2 "$settle_md" "$peak_md"
echo "tune_port_ff = $(calc "$ctune * 1e15")"
echo "vstart_v = $vstart"
echo "settle_model_us = $settle_md"
echo "peak_model_ppm = $peak_md"

# A transistor trace that has not settled by its end gives a lower bound on the settling error,
# which already misses the 20 % row, and no peak error, since the peak may still come.
if ! "$model" stepfig agree_trace.txt --target 3.1e9 > tran_step.txt 2> tran_step.err; then
  grep -q 'ends outside the tolerance' tran_step.err || { cat tran_step.err >&2; fail "stepfig failed on the transistor trace"; }
  end=$(awk 'END { printf "%.4f", $1 * 1e6 }' agree_trace.txt)
  echo "# the transistor trace is still more than 100 ppm off at its end, $end us; settle_err_pct is a lower bound" >&2
  echo "settle_err_pct = $(calc "100 * ($end - $settle_md) / $end")"
  exit 0
fi
read -r settle_tr peak_tr <<< "$(awk '/^settle_us = /{ s = $3 } /^peak_ppm = /{ p = $3 } END { print s, p }' tran_step.txt)"
count_is 2 "$settle_tr" "$peak_tr"
awk -v a="$settle_tr" -v b="$peak_tr" 'BEGIN { exit !(a > 0 && b > 0) }' || fail "transistor settling or peak is zero"
echo "settle_tr_us = $settle_tr"
echo "peak_tr_ppm = $peak_tr"
echo "settle_err_pct = $(calc "100 * ($settle_md - $settle_tr) / $settle_tr" | tr -d -)"
echo "peak_err_pct = $(calc "100 * ($peak_md - $peak_tr) / $peak_tr" | tr -d -)"
}

main "$@"; exit $?

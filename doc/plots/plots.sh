#!/usr/bin/env bash
# Makes the PNG plots in doc/plots from a sign-off run: the osc and lock
# benches at the typical corner. Usage: doc/plots/plots.sh [SPEC_FOLDER]
set -euo pipefail

spec=${1:-build/signoff/dipra/spec}
osc_log=$spec/osc/typ/run.log
lock_dir=$spec/lock/typ
settle=$lock_dir/runs/settle/settle.dat
out=doc/plots
for file in "$osc_log" "$settle" "$lock_dir/settle_trace.txt"; do
  [ -s "$file" ] || { echo "plots: $file is missing" >&2; exit 1; }
done
command -v gnuplot > /dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# tuning curves: f at both rails, the window ends and mid for every band
vdd=1.2
gawk -v vdd=$vdd '
  match($1, /^f_b([0-9]+)_v(0|lo|mid|hi|dd)_mhz$/, part) && $2 == "=" {
    level = part[2]
    volts = level == "0" ? 0 : level == "lo" ? 0.3 : level == "mid" ? vdd / 2 : level == "hi" ? vdd - 0.3 : vdd
    f[part[1], volts] = $3; seen++
  }
  END {
    if (seen != 80) exit 1
    split("0 0.3 " vdd / 2 " " vdd - 0.3 " " vdd, levels, " ")
    for (b = 0; b < 16; b++) {
      for (k = 1; k <= 5; k++) printf "%d %.3f %s\n", b, levels[k], f[b, levels[k] + 0]
      printf "\n\n"
    }
  }' "$osc_log" > "$work/tuning.dat" || { echo "plots: the osc log lacks the 80 tuning points" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 800,560 font ",11"
set output "$out/tuning_typ.png"
set title "Oscillator bands, typical corner (osc bench, schematic); dashed: channels over the tune window"
set xlabel "vtune (V)"
set ylabel "frequency (GHz)"
set grid
set key off
set arrow from 0.3, 3.0 to 0.9, 3.0 nohead dashtype 2 lc rgb "black"
set arrow from 0.3, 3.1 to 0.9, 3.1 nohead dashtype 2 lc rgb "black"
plot for [b=0:15] "$work/tuning.dat" index b using 2:(\$3/1000) with linespoints pt 7 ps 0.6
PLOT

# lock transient: vtune and phase error, with the six bandwidth steps that the
# logic made (the falling edge of each bw bit, columns 13 to 18 of settle.dat)
awk 'NR > 1 && NR % 20 == 0 { printf "%.6e %.6f\n", $1 * 1e6, $5 }' "$settle" > "$work/vtune.dat"
awk 'NR > 1 { printf "%.6e %.3f\n", $1 * 1e6, $2 }' "$lock_dir/settle_trace.txt" > "$work/perr.dat"
awk -v half=$(awk -v v=$vdd 'BEGIN { print v / 2 }') '
  NR == 1 { if ($13 != "v(bw1)" || $18 != "v(bw6)") exit 1; next }
  {
    for (c = 13; c <= 18; c++) {
      if (NR > 2 && last[c] > half && $c <= half) printf "%.6f\n", $1 * 1e6
      last[c] = $c
    }
  }' "$settle" | sort -n > "$work/steps.dat" || { echo "plots: settle.dat lacks the bw columns" >&2; exit 1; }
[ "$(wc -l < "$work/steps.dat")" -eq 6 ] || { echo "plots: six bw steps expected in settle.dat" >&2; exit 1; }
step_arrows=$(awk '{ printf "set arrow from %s, graph 0 to %s, graph 1 nohead dashtype 3 lc rgb \"gray40\"\n", $1, $1 }' "$work/steps.dat")

gnuplot <<PLOT
set terminal pngcairo size 800,640 font ",11"
set output "$out/lock_typ.png"
set multiplot layout 2,1 title "Lock from a 0.7 ns phase error, wide state stepped to nominal by the logic, typical corner\nsettling run (schematic): PFD, pump, filter and bias on transistors, oscillator and divider behavioural"
set grid
set key off
$step_arrows
set ylabel "vtune (V)"
plot "$work/vtune.dat" using 1:2 with lines lw 1.5
set xlabel "time (us)"
set ylabel "phase error (ps)"
set yrange [*:*]
plot "$work/perr.dat" using 1:2 with linespoints pt 7 ps 0.3
unset multiplot
PLOT
echo "plots: wrote $out/tuning_typ.png and $out/lock_typ.png"

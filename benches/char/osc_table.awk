# Oscillator table: 16 rows "band f(0.15) f(0.3) f(0.45) f(vdd/2) f(vdd-0.45) f(vdd-0.3) f(vdd-0.15)".
# stdin: small-signal resonance of bands 0..15 at vdd/2, one a line.
# -v f0, f15: bands 0 and 15 at vdd/2 in transient; measured: the band of the tune run;
# levels: its seven frequencies in run order (vdd-0.3, vdd-0.15, vdd-0.45, vdd/2, 0.45, 0.3, 0.15).

function number(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && x + 0 > 0 }

{
  if (NF != 1 || !number($1)) bad = "garbled small-signal line " NR
  x[NR - 1] = 1 / ($1 * $1)
}

END {
  if (NR != 16) bad = "expected 16 small-signal lines, got " NR
  if (split(levels, f, " ") != 7) bad = "expected 7 tune levels"
  for (k = 1; k <= 7; k++) if (!number(f[k])) bad = "garbled tune level " k
  if (!number(f0) || !number(f15)) bad = "garbled band 0 or band 15 frequency"
  if (measured !~ /^[0-9]+$/ || measured > 15) bad = "measured band out of range"
  if (bad != "") { print "osc_table: " bad > "/dev/stderr"; exit 1 }

  # run order to ascending tune voltage
  split("7 6 5 4 3 1 2", order, " ")
  ymid = 1 / (f[4] * f[4])

  # large-signal offset at bands 0, measured and 15, sorted by x
  px[1] = x[0]; py[1] = 1 / (f0 * f0) - x[0]
  px[2] = x[measured]; py[2] = ymid - x[measured]
  px[3] = x[15]; py[3] = 1 / (f15 * f15) - x[15]
  for (i = 1; i < 3; i++) for (j = i + 1; j <= 3; j++) if (px[j] < px[i]) {
    t = px[i]; px[i] = px[j]; px[j] = t; t = py[i]; py[i] = py[j]; py[j] = t
  }

  for (b = 0; b < 16; b++) {
    i = (x[b] <= px[2]) ? 1 : 2
    if (px[i] == px[i + 1]) offset = py[i]
    else offset = py[i] + (py[i + 1] - py[i]) * (x[b] - px[i]) / (px[i + 1] - px[i])
    row = b
    for (k = 1; k <= 7; k++) {
      g = 1 / (f[order[k]] * f[order[k]]) - ymid
      row = row sprintf(" %.9e", 1 / sqrt(x[b] + offset + g))
    }
    print row
  }
}

# Oscillator table: 16 rows "band f(v1) ... f(vk)" on the tune grid of the measured curves.
# stdin: small-signal resonance of bands 0..15 at vdd/2, one a line.
# -v bands: the bands measured in transient; -v curves: their k frequencies each, band by band,
# in ascending tune voltage; -v count: k.
# We write 1/f^2 = 1/f_ac(b)^2 + d(b, v). d is known at the measured bands and is taken linear
# in 1/f_ac^2 between the two measured bands on either side, so a measured row comes out as it
# was measured and the tune term follows the band. Outside the measured bands d is held.

function number(x) { return x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && x + 0 > 0 }

{
  if (NF != 1 || !number($1)) bad = "garbled small-signal line " NR
  x[NR - 1] = 1 / ($1 * $1)
}

END {
  if (NR != 16) bad = "expected 16 small-signal lines, got " NR
  if (count !~ /^[0-9]+$/ || count < 2) bad = "garbled level count"
  measured = split(bands, band, " ")
  if (measured < 1) bad = "no measured band"
  if (split(curves, f, " ") != measured * count) bad = "expected " measured * count " curve values"
  for (i = 1; i <= measured; i++) {
    if (band[i] !~ /^[0-9]+$/ || band[i] > 15) bad = "measured band out of range"
    if (band[i] in seen) bad = "band " band[i] " measured twice"
    seen[band[i]] = 1
  }
  for (i = 1; i <= measured * count; i++) if (!number(f[i])) bad = "garbled curve value " i
  if (bad != "") { print "osc_table: " bad > "/dev/stderr"; exit 1 }

  # measured bands sorted by their small-signal term
  for (i = 1; i <= measured; i++) {
    order[i] = i
    for (k = 1; k <= count; k++) d[i, k] = 1 / (f[(i - 1) * count + k] ^ 2) - x[band[i]]
  }
  for (i = 1; i < measured; i++) for (j = i + 1; j <= measured; j++) {
    if (x[band[order[j]]] < x[band[order[i]]]) { t = order[i]; order[i] = order[j]; order[j] = t }
  }

  for (b = 0; b < 16; b++) {
    low = order[1]; high = order[1]
    if (x[b] >= x[band[order[measured]]]) { low = high = order[measured] }
    else for (i = 1; i < measured; i++) {
      if (x[b] >= x[band[order[i]]] && x[b] <= x[band[order[i + 1]]]) { low = order[i]; high = order[i + 1]; break }
    }
    share = (high == low) ? 0 : (x[b] - x[band[low]]) / (x[band[high]] - x[band[low]])
    if (b in seen) for (i = 1; i <= measured; i++) if (band[i] == b) { low = high = i; share = 0 }
    row = b
    for (k = 1; k <= count; k++) row = row sprintf(" %.9e", 1 / sqrt(x[b] + d[low, k] + share * (d[high, k] - d[low, k])))
    print row
  }
}

# Band choice and lock points from the oscillator's measured frequencies
# Input lines, COND being cold or hot:
#   supply COND VOLTS
#   ac COND F0 ... F15          small-signal resonance of every band at vdd/2
#   point COND BAND VTUNE HZ    transient frequency
# Codes are chosen at vdd/2 in each condition and their lock points are found in the other.
# With -v stage=choose only the chosen codes are printed, as "COND CHANNEL BAND", for each
# condition that has a transient point. With -v stage=predict -v cond=COND -v band=BAND the
# mid-window frequency of that band is printed.
# Lines starting with # are comments. A line of any other form, a missing input or a band
# that can't be placed fails the run.

function fail(message) {
  print "bandtemp: " message > "/dev/stderr"
  failed = 1
  exit 1
}

function number(text) {
  return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function absolute(x) {
  return x < 0 ? -x : x
}

# Transient minus small-signal frequency at mid window, as a straight line over the bands
# measured in transient (a constant when only one was).
function fit_offset(cond,    b, n, sx, sy, sxx, sxy, y) {
  n = sx = sy = sxx = sxy = 0
  for (b = 0; b < 16; b++) {
    if (!((cond, b, mid[cond]) in freq)) continue
    y = freq[cond, b, mid[cond]] - ac[cond, b]
    n++; sx += b; sy += y; sxx += b * b; sxy += b * y
  }
  if (n == 0) fail("no mid-window transient point in the " cond " condition")
  slope[cond] = n > 1 && n * sxx != sx * sx ? (n * sxy - sx * sy) / (n * sxx - sx * sx) : 0
  intercept[cond] = (sy - slope[cond] * sx) / n
}

# mid-window frequency of a band: measured, or small-signal plus the fitted offset
function at_mid(cond, band) {
  if ((cond, band, mid[cond]) in freq) return freq[cond, band, mid[cond]]
  return ac[cond, band] + intercept[cond] + slope[cond] * band
}

function choose(cond, target,    b, best, chosen, error) {
  best = -1
  for (b = 0; b < 16; b++) {
    error = absolute(at_mid(cond, b) - target)
    if (best < 0 || error < best) { best = error; chosen = b }
  }
  return chosen
}

# Tune voltage at which BAND reaches TARGET. The tune curve is that of the nearest band with
# transient levels, moved to BAND's mid-window frequency and scaled by the cube of the
# frequency ratio, since an LC tank's tune gain goes with f^3. It is linear between the
# levels that bracket the target and along the last two beyond them.
function lock_point(cond, band, target,    b, k, j, n, ref, v, f, swap, lo, scale, centre, part) {
  ref = -1
  for (b = 0; b < 16; b++)
    if (levels[cond, b] >= 2 && (cond, b, mid[cond]) in freq && (ref < 0 || absolute(b - band) < absolute(ref - band)))
      ref = b
  if (ref < 0) fail("no band with a measured tune curve in the " cond " condition")

  n = 0
  for (k = 1; k <= count[cond]; k++) {
    split(key[cond, k], part, SUBSEP)
    if (part[1] + 0 != ref) continue
    n++; v[n] = part[2] + 0; f[n] = freq[cond, ref, part[2]]
  }
  for (k = 2; k <= n; k++)
    for (j = k; j > 1 && v[j] < v[j - 1]; j--) {
      swap = v[j]; v[j] = v[j - 1]; v[j - 1] = swap
      swap = f[j]; f[j] = f[j - 1]; f[j - 1] = swap
    }
  for (k = 2; k <= n; k++)
    if (f[k] <= f[k - 1]) fail("band " ref " does not rise with the tune voltage in the " cond " condition")

  centre = at_mid(cond, band)
  scale = (centre / freq[cond, ref, mid[cond]]) ^ 3
  for (k = 1; k <= n; k++) f[k] = centre + (f[k] - freq[cond, ref, mid[cond]]) * scale

  lo = 1
  while (lo < n - 1 && f[lo + 1] < target) lo++
  return v[lo] + (target - f[lo]) * (v[lo + 1] - v[lo]) / (f[lo + 1] - f[lo])
}

/^#/ { next }

$1 == "supply" && NF == 3 && ($2 == "cold" || $2 == "hot") && number($3) && $3 > 0 {
  supply[$2] = $3 + 0
  next
}

$1 == "ac" && NF == 18 && ($2 == "cold" || $2 == "hot") {
  for (k = 3; k <= 18; k++) {
    if (!number($k) || $k <= 0) fail("garbled small-signal line " NR)
    ac[$2, k - 3] = $k + 0
  }
  for (k = 1; k < 16; k++)
    if (ac[$2, k] <= ac[$2, k - 1]) fail("small-signal bands out of order in the " $2 " condition")
  have_ac[$2] = 1
  next
}

$1 == "point" && NF == 5 && ($2 == "cold" || $2 == "hot") && $3 ~ /^[0-9]+$/ && $3 + 0 < 16 && number($4) && number($5) && $5 > 0 {
  if (!(($2, $3 + 0, $4 + 0) in freq)) {
    count[$2]++
    levels[$2, $3 + 0]++
    key[$2, count[$2]] = ($3 + 0) SUBSEP ($4 + 0)
  }
  freq[$2, $3 + 0, $4 + 0] = $5 + 0
  next
}

{ fail("unreadable line " NR ": " $0) }

END {
  if (failed) exit 1
  split("cold hot", conds, " ")
  for (i = 1; i <= 2; i++) {
    c = conds[i]
    if (!(c in supply)) fail("no supply line for the " c " condition")
    if (!(c in have_ac)) fail("no small-signal line for the " c " condition")
    mid[c] = supply[c] / 2
    if (stage == "" || count[c] > 0) fit_offset(c)
  }

  target[30] = 3.00e9
  target[31] = 3.10e9
  other["cold"] = "hot"
  other["hot"] = "cold"

  if (stage == "predict") {
    if (count[cond] == 0 || band !~ /^[0-9]+$/ || band + 0 > 15) fail("nothing to predict band " band " from in the " cond " condition")
    printf "%.7e\n", at_mid(cond, band + 0)
    exit 0
  }

  if (stage == "choose") {
    for (i = 1; i <= 2; i++)
      for (n = 30; n <= 31; n++)
        if (count[conds[i]] > 0) print conds[i], n, choose(conds[i], target[n])
    exit 0
  }

  worst = ""
  for (n = 30; n <= 31; n++)
    for (i = 1; i <= 2; i++) {
      chosen = conds[i]
      checked = other[chosen]
      code = choose(chosen, target[n])
      vlock = lock_point(checked, code, target[n])
      margin = vlock - 0.3
      if (supply[checked] - 0.3 - vlock < margin) margin = supply[checked] - 0.3 - vlock
      if (worst == "" || margin < worst) worst = margin
      printf "code%d_%s = %d\n", n, chosen, code
      printf "vlock%d_%s_mv = %.1f\n", n, checked, vlock * 1e3
    }
  printf "margin_mv = %.1f\n", worst * 1e3

  # small-signal error at the measured bands
  for (i = 1; i <= 2; i++) {
    c = conds[i]
    largest = 0
    for (b = 0; b < 16; b++)
      if ((c, b, mid[c]) in freq && absolute(ac[c, b] - freq[c, b, mid[c]]) > absolute(largest))
        largest = ac[c, b] - freq[c, b, mid[c]]
    printf "ac_error_%s_mhz = %.1f\n", c, largest / 1e6
  }
}

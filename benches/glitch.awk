# glitch bench measure: awk -f glitch.awk SCHEDULE TRACE... (traces at 0.3 V, vmid, vdd - 0.3 V)
# Optional: -v levels=N (traces expected, default 3), -v verbose=1 (one line per move).

function fail(message) {
  print "glitch: " message > "/dev/stderr"
  failed = 1
  exit 1
}

function numeric(text) {
  return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# trace value at time x, linear between points
function value_at(level, x,    low, high, middle, base) {
  base = start[level]
  low = base
  high = base + count[level] - 1
  if (x < times[low] || x > times[high]) fail("trace " level " does not reach " x " s")
  while (high - low > 1) {
    middle = int((low + high) / 2)
    if (times[middle] <= x) low = middle; else high = middle
  }
  if (times[high] == times[low]) return values[low]
  return values[low] + (values[high] - values[low]) * (x - times[low]) / (times[high] - times[low])
}

# drift carried on to x seconds after the move
function drift_at(x) {
  if (decay) return settled + amplitude * ratio ^ ((x - sample_at[3]) / (sample_at[3] - sample_at[2]))
  return offset + slope * x
}

BEGIN {
  if (levels == "") levels = 3
  # The window closes this long before the next compare edge, ahead of the earliest steering edge.
  guard = 0.1e-9
  # drift fit before each move, and the three samples for a decay, each a 0.2 ns mean
  span = 2e-9
  sample_at[1] = -1.9e-9
  sample_at[2] = -1.0e-9
  sample_at[3] = -0.1e-9
  total = 0
}

# schedule
FNR == 1 { file++ }
file == 1 {
  if (NF < 2) fail("schedule line " FNR " is garbled: " $0)
  for (i = 2; i <= NF; i++) if (!numeric($i)) fail("schedule line " FNR " is garbled: " $0)
  if ($1 == "states") {
    state_count = NF - 1
    for (i = 2; i <= NF; i++) {
      if ($i !~ /^[0-6]$/) fail("state " $i " is not 0 to 6")
      states[i - 2] = $i
    }
  } else if ($1 ~ /^(first_compare|period|move_phase|first_move|periods_per_state)$/ && NF == 2) {
    schedule[$1] = $2 + 0
  } else {
    fail("schedule line " FNR " is garbled: " $0)
  }
  next
}

# traces
{
  level = file - 1
  if (NF != 2 || !numeric($1) || !numeric($2)) fail("trace " level " line " FNR " is garbled: " $0)
  if (FNR == 1) { start[level] = total; count[level] = 0 }
  else if ($1 + 0 <= times[total - 1]) fail("trace " level " time does not increase at line " FNR)
  if ($2 + 0 > 10 || $2 + 0 < -10) fail("trace " level " line " FNR " is out of range: " $0)
  times[total] = $1 + 0
  values[total] = $2 + 0
  total++
  count[level]++
}

END {
  if (failed) exit 1
  if (file < 1) fail("no schedule")
  split("first_compare period move_phase first_move periods_per_state", need, " ")
  for (i = 1; i <= 5; i++) if (!(need[i] in schedule)) fail("schedule has no " need[i])
  if (state_count < 2) fail("schedule has fewer than two states")
  first = schedule["first_compare"]
  period = schedule["period"]
  phase = schedule["move_phase"]
  first_move = schedule["first_move"]
  per_state = schedule["periods_per_state"]
  if (period <= 0 || phase <= 0 || phase >= period - guard || phase < span || first_move < 1 || per_state < 1)
    fail("schedule values out of range")
  if (file - 1 != levels) fail("expected " levels " traces, got " file - 1)

  worst = -1
  for (level = 1; level <= levels; level++) {
    if (count[level] < 2) fail("trace " level " is empty")
    level_worst = -1
    for (move = 0; move < state_count - 1; move++) {
      k = first_move + move * per_state
      compare = first + k * period
      from = compare + phase
      to = compare + period - guard
      if (times[start[level] + count[level] - 1] < to) fail("trace " level " ends before the window of move " move)

      # drift from the difference to the period before, over the last 2 ns before the move
      # A difference that shrinks geometrically from 1.9 to 1.0 to 0.1 ns before the move is
      # carried on as a decay to a constant, because the filter relaxes that way between pulses.
      # Any other is carried on as a line fitted over those 2 ns.
      n = 0; sum_x = 0; sum_y = 0; sum_xx = 0; sum_xy = 0
      base = start[level]
      for (i = base; i < base + count[level]; i++) {
        if (times[i] < from - span || times[i] >= from) continue
        x = times[i] - from
        y = values[i] - value_at(level, times[i] - period)
        n++; sum_x += x; sum_y += y; sum_xx += x * x; sum_xy += x * y
      }
      if (n < 20) fail("trace " level " has " n " points before move " move)
      slope = (n * sum_xy - sum_x * sum_y) / (n * sum_xx - sum_x * sum_x)
      offset = (sum_y - slope * sum_x) / n
      for (j = 1; j <= 3; j++) {
        sample[j] = 0
        for (m = -10; m <= 10; m++) {
          x = from + sample_at[j] + m * 1e-11
          sample[j] += (value_at(level, x) - value_at(level, x - period)) / 21
        }
      }
      step_first = sample[2] - sample[1]
      step_second = sample[3] - sample[2]
      decay = 0
      if (step_first != 0) ratio = step_second / step_first
      if (step_first != 0 && ratio > 0 && ratio < 0.95) {
        decay = 1
        amplitude = step_second * ratio / (ratio - 1)
        settled = sample[3] - amplitude
      }

      # excursion against the same phase one period earlier, less the drift
      peak = 0
      signed = 0
      points = 0
      for (i = base; i < base + count[level]; i++) {
        if (times[i] < from || times[i] > to) continue
        points++
        excursion = values[i] - value_at(level, times[i] - period) - drift_at(times[i] - from)
        if (excursion > peak || -excursion > peak) { peak = excursion < 0 ? -excursion : excursion; signed = excursion }
      }
      if (points < 20) fail("trace " level " has " points " points after move " move)
      code = 100 * level + 10 * states[move] + states[move + 1]
      if (verbose) printf "move %d, level %d, %d to %d: %.4f mV, drift %.4f mV at the move, %.4f mV at the window's end%s\n", move, level, states[move], states[move + 1], signed * 1e3, drift_at(0) * 1e3, drift_at(to - from) * 1e3, decay ? ", decaying" : ""
      if (peak > level_worst) level_worst = peak
      if (peak > worst) { worst = peak; worst_signed = signed; worst_code = code }
    }
    report = report sprintf("peak_mv_level%d = %.4f\n", level, level_worst * 1e3)
  }
  printf "%s", report
  printf "peak_signed_mv = %.4f\n", worst_signed * 1e3
  printf "peak_case = %d\n", worst_code
  printf "peak_mv = %.4f\n", worst * 1e3
}

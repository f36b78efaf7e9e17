# glitch bench measure: awk -f glitch.awk SCHEDULE TRACE... (one trace a level, level 1 first)
# Options: -v levels=N (traces expected, default 3), -v verbose=1 (a line per move).

function fail(message) {
  print "glitch: " message > "/dev/stderr"
  failed = 1
  exit 1
}

function numeric(text) {
  return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# column c (1 vtune, 2 Cz's node, 3 ntail, 4 ptail) of a level's trace at time x, linear between points
function value_at(level, c, x,    low, high, middle) {
  low = start[level]
  high = low + count[level] - 1
  if (x < times[low] || x > times[high]) fail("trace " level " does not reach " x " s")
  while (high - low > 1) {
    middle = int((low + high) / 2)
    if (times[middle] <= x) low = middle; else high = middle
  }
  if (times[high] == times[low]) return values[low, c]
  return values[low, c] + (values[high, c] - values[low, c]) * (x - times[low]) / (times[high] - times[low])
}

# filter charge, cz v(cz) + cp v(vtune)
function charge(level, x) {
  return cz * value_at(level, 2, x) + cp * value_at(level, 1, x)
}

# vtune less Cz's node, a 0.2 ns mean centred on x
function residue(level, x,    m, sum) {
  sum = 0
  for (m = -10; m <= 10; m++) sum += value_at(level, 1, x + m * 1e-11) - value_at(level, 2, x + m * 1e-11)
  return sum / 21
}

BEGIN {
  if (levels == "") levels = 3
  # The window closes this long before the earliest steering edge.
  guard = 0.1e-9
  # drift read over the last 2 ns before a move
  span = 2e-9
  # time constant read from the residue over the last 1.3 ns before a move, where it decays as it
  # will at the move
  early = 1.2e-9
  late = 0.1e-9
  # trim and settling that the deck aims at, per period, and what the measure can stand
  # A small drift is removed as such. A larger one means that the trim has failed, and a state
  # still moving breaks the old trajectory.
  drift_limit = 2
  settle_limit = 0.3e-3
  drift_fail = 10
  settle_fail = 1e-3
  untrimmed = 0
  total = 0
  pulses = 0
  moves = 0
}

# schedule
FNR == 1 { file++ }
file == 1 {
  for (i = 2; i <= NF; i++) if (!numeric($i)) fail("schedule line " FNR " is garbled: " $0)
  if ($1 ~ /^(period|move_phase|cz|cp)$/ && NF == 2) {
    schedule[$1] = $2 + 0
  } else if ($1 == "pulse" && NF == 5) {
    if ($2 !~ /^[1-9]$/ || $4 !~ /^[0-6]$/) fail("schedule line " FNR " is garbled: " $0)
    level = $2 + 0
    if (level in last_pulse && $3 + 0 <= last_pulse[level]) fail("pulse times of level " level " do not increase at line " FNR)
    last_pulse[level] = $3 + 0
    pulse_level[pulses] = level; pulse_time[pulses] = $3 + 0; pulse_state[pulses] = $4 + 0; pulse_offset[pulses] = $5 + 0
    pulses++
  } else if ($1 == "move" && NF == 5) {
    if ($2 !~ /^[1-9]$/ || $4 !~ /^[0-6]$/ || $5 !~ /^[0-6]$/ || $4 == $5) fail("schedule line " FNR " is garbled: " $0)
    move_level[moves] = $2 + 0; move_time[moves] = $3 + 0; move_from[moves] = $4 + 0; move_to[moves] = $5 + 0
    last_move[$2 + 0] = moves
    moves++
  } else if ($1 == "switch" && NF == 3) {
    # the delay from a move to its switching, for the level's last move
    if ($2 !~ /^[1-9]$/ || !(($2 + 0) in last_move) || (last_move[$2 + 0] in switch_delay)) fail("schedule line " FNR " is garbled: " $0)
    switch_delay[last_move[$2 + 0]] = $3 + 0
  } else {
    fail("schedule line " FNR " is garbled: " $0)
  }
  next
}

# traces: time, vtune, Cz's node, ntail, ptail
{
  level = file - 1
  if (NF != 5) fail("trace " level " line " FNR " is garbled: " $0)
  for (i = 1; i <= 5; i++) if (!numeric($i)) fail("trace " level " line " FNR " is garbled: " $0)
  if (FNR == 1) { start[level] = total; count[level] = 0 }
  else if ($1 + 0 <= times[total - 1]) fail("trace " level " time does not increase at line " FNR)
  for (i = 2; i <= 5; i++) if ($i + 0 > 10 || $i + 0 < -10) fail("trace " level " line " FNR " is out of range: " $0)
  times[total] = $1 + 0
  for (i = 2; i <= 5; i++) values[total, i - 1] = $i + 0
  total++
  count[level]++
}

END {
  if (failed) exit 1
  if (file < 1) fail("no schedule")
  split("period move_phase cz cp", need, " ")
  for (i = 1; i <= 4; i++) if (!(need[i] in schedule)) fail("schedule has no " need[i])
  period = schedule["period"]
  phase = schedule["move_phase"]
  cz = schedule["cz"]
  cp = schedule["cp"]
  if (period <= 0 || phase < span || phase < early + late || phase >= period - guard || cz <= 0 || cp <= 0)
    fail("schedule values out of range")
  if (file - 1 != levels) fail("expected " levels " traces, got " file - 1)
  for (level = 1; level <= levels; level++) if (count[level] < 2) fail("trace " level " is empty")

  # each move's hold: the pulses from it to the next move of its level
  for (m = 0; m < moves; m++) {
    level = move_level[m]
    if (level > levels) fail("move " m " names level " level)
    if (m > 0 && move_level[m - 1] == level && move_time[m] <= move_time[m - 1]) fail("moves of level " level " do not increase")
    if (m > 0 && move_level[m - 1] == level && move_from[m] != move_to[m - 1]) fail("move " m " does not start where the move before ended")
    first_pulse[m] = -1
    for (p = 0; p < pulses; p++) {
      if (pulse_level[p] != level || pulse_time[p] <= move_time[m]) continue
      if (m + 1 < moves && move_level[m + 1] == level && pulse_time[p] > move_time[m + 1]) continue
      if (pulse_state[p] != move_to[m]) fail("pulse at " pulse_time[p] " s is not in state " move_to[m])
      if (first_pulse[m] < 0) first_pulse[m] = p
      last_pulse_of[m] = p
    }
    if (first_pulse[m] < 0) fail("no pulse after move " m " of level " level)
    if (pulse_time[first_pulse[m]] - move_time[m] < period - phase - 1e-12 || pulse_time[first_pulse[m]] - move_time[m] > period - phase + 1e-12)
      fail("move " m " of level " level " is not " phase " s after a compare edge")
  }

  # time constant of each state and level, from the residue before each move out of it
  # Three samples must decay geometrically within 30 %. A residue that does not, or that is
  # under 0.2 mV, gives no time constant, and moves from or to that state are not corrected.
  for (m = 0; m < moves; m++) {
    level = move_level[m]
    early_residue = residue(level, move_time[m] - early - late)
    middle_residue = residue(level, move_time[m] - early / 2 - late)
    late_residue = residue(level, move_time[m] - late)
    if (early_residue * middle_residue <= 0 || middle_residue * late_residue <= 0) continue
    if ((early_residue < 0 ? -early_residue : early_residue) < 0.2e-3) continue
    first_decay = log(early_residue / middle_residue)
    second_decay = log(middle_residue / late_residue)
    if (first_decay < 0.005 || second_decay < 0.005) continue
    if (first_decay > 1.3 * second_decay || second_decay > 1.3 * first_decay) continue
    tau[level, move_from[m]] = early / (first_decay + second_decay)
  }

  # A state with no time constant at a level takes the mean of its own at the other levels.
  # It has one where its residue decays geometrically, which a well settled state 0 at one level
  # may not show, while the wide state's residue before the one-step there is 3 to 14 mV.
  for (s = 0; s <= 6; s++) {
    sum = 0
    n = 0
    for (level = 1; level <= levels; level++) if ((level, s) in tau) { sum += tau[level, s]; n++ }
    for (level = 1; level <= levels; level++) if (!((level, s) in tau) && n > 0) { tau[level, s] = sum / n; borrowed[level, s] = 1 }
  }

  worst = -1
  for (level = 1; level <= levels; level++) level_worst[level] = -1
  for (m = 0; m < moves; m++) {
    level = move_level[m]
    # The window closes before the new state's first pulse starts and before the time one period
    # after the old state's last pulse started, whichever lead is larger.
    from = move_time[m]
    lead = pulse_offset[first_pulse[m]] < 0 ? -pulse_offset[first_pulse[m]] : pulse_offset[first_pulse[m]]
    if (first_pulse[m] > 0 && pulse_level[first_pulse[m] - 1] == level) {
      old_lead = pulse_offset[first_pulse[m] - 1] < 0 ? -pulse_offset[first_pulse[m] - 1] : pulse_offset[first_pulse[m] - 1]
      if (old_lead > lead) lead = old_lead
    }
    to = pulse_time[first_pulse[m]] - lead - guard
    if (to - from < 1e-9) fail("move " m " of level " level " leaves under 1 ns before the next pulse")
    if (!(m in switch_delay)) fail("move " m " of level " level " has no switch time")
    delay = switch_delay[m]
    if (delay < 0 || delay > to - from) fail("move " m " of level " level " switches outside its window")
    code = 100 * level + 10 * move_from[m] + move_to[m]

    # the old state, trimmed and settled: its last two pulses at one offset, their mean charge
    # and the last period's step of vtune
    before = first_pulse[m] - 1
    if (before < 1 || pulse_level[before] != level || pulse_level[before - 1] != level || pulse_state[before] != move_from[m] || pulse_state[before - 1] != move_from[m])
      fail("level " level " has fewer than two pulses before move " m)
    if (pulse_offset[before] != pulse_offset[before - 1]) fail("level " level " state " move_from[m] " changed its offset in its last period before move " m)
    drift = (charge(level, from) - charge(level, from - 2 * period)) / 2e-15
    step = value_at(level, 1, from) - value_at(level, 1, from - period)
    if (drift > drift_limit || -drift > drift_limit || step > settle_limit || -step > settle_limit) untrimmed++
    if (drift > drift_fail || -drift > drift_fail) fail(sprintf("level %d state %d carried %.2f fC a period before move %d, not trimmed", level, move_from[m], drift, m))
    if (step > settle_fail || -step > settle_fail) fail(sprintf("level %d state %d moved %.3f mV in its last period before move %d, not settled", level, move_from[m], step * 1e3, m))
    key = level SUBSEP move_from[m]
    if (!(key in state_drift) || (drift < 0 ? -drift : drift) > (state_drift[key] < 0 ? -state_drift[key] : state_drift[key])) state_drift[key] = drift

    # drift per period over the last 2 ns, carried on as a constant
    sum = 0
    n = 0
    for (x = from - span; x < from - 1e-13; x += 1e-11) {
      sum += value_at(level, 1, x) - value_at(level, 1, x - period)
      n++
    }
    offset = sum / n

    # The residue decays with the new state's time constant once the array switches, not the
    # old, and Cz's node takes cp / (cz + cp) of the change. Until then it follows the old one.
    old_tau = tau[level, move_from[m]]
    new_tau = tau[level, move_to[m]]
    start_residue = (value_at(level, 1, from) - value_at(level, 2, from)) * cz / (cz + cp)
    corrected = (old_tau > 0 && new_tau > 0)

    # excursion against the old state's periodic trajectory, and the tails' against theirs
    peak = 0; signed = 0; tail_n = 0; tail_p = 0
    for (x = from; x <= to + 1e-13; x += 1e-11) {
      since = x - from
      excursion = value_at(level, 1, x) - value_at(level, 1, x - period) - offset
      if (corrected && since > delay) excursion -= start_residue * exp(-delay / old_tau) * (exp(-(since - delay) / new_tau) - exp(-(since - delay) / old_tau))
      if (excursion > peak || -excursion > peak) { peak = excursion < 0 ? -excursion : excursion; signed = excursion }
      y = value_at(level, 3, x) - value_at(level, 3, x - period)
      if (y > tail_n || -y > tail_n) tail_n = y < 0 ? -y : y
      y = value_at(level, 4, x) - value_at(level, 4, x - period)
      if (y > tail_p || -y > tail_p) tail_p = y < 0 ? -y : y
    }

    # first period of the new state, less a settled period of it at the same offset
    # The settled period is the last of the hold with the first pulse's offset, or for the last
    # move of a level the last one of the state's previous hold there.
    first = first_pulse[m]
    if (pulse_time[first] + phase > times[start[level] + count[level] - 1]) fail("trace " level " ends before the first period after move " m)
    first_charge = (charge(level, pulse_time[first] + phase) - charge(level, from)) / 1e-15
    settled_charge = ""
    for (p = first + 1; p <= last_pulse_of[m]; p++)
      if (pulse_level[p] == level && pulse_offset[p] - pulse_offset[first] < 1e-14 && pulse_offset[first] - pulse_offset[p] < 1e-14)
        settled_charge = (charge(level, pulse_time[p] + phase) - charge(level, pulse_time[p] + phase - period)) / 1e-15
    if (settled_charge == "") {
      for (k = m - 1; k >= 0 && settled_charge == ""; k--) {
        if (move_level[k] != level || move_to[k] != move_to[m] || last_pulse_of[k] <= first_pulse[k]) continue
        p = last_pulse_of[k]
        if (pulse_offset[p] - pulse_offset[first] < 1e-14 && pulse_offset[first] - pulse_offset[p] < 1e-14)
          settled_charge = (charge(level, pulse_time[p] + phase) - charge(level, pulse_time[p] + phase - period)) / 1e-15
      }
    }
    if (settled_charge == "") fail("no settled period of state " move_to[m] " at level " level " with the offset of the first pulse after move " m)
    extra = first_charge - settled_charge

    if (verbose) {
      old_text = old_tau > 0 ? sprintf("%.2f%s", old_tau * 1e9, ((level, move_from[m]) in borrowed) ? " (other levels)" : "") : "unknown"
      new_text = new_tau > 0 ? sprintf("%.2f%s", new_tau * 1e9, ((level, move_to[m]) in borrowed) ? " (other levels)" : "") : "unknown"
      printf "move %d, level %d, %d to %d: %.4f mV, drift %.3f fC, residue %.3f mV, switch at %.0f ps, time constants %s and %s ns, first period %+.2f fC, ntail %.2f mV, ptail %.2f mV\n", m, level, move_from[m], move_to[m], signed * 1e3, drift, start_residue * 1e3, delay * 1e12, old_text, new_text, extra, tail_n * 1e3, tail_p * 1e3
    }
    report = report sprintf("glitch_mv_%d = %.4f\nqfirst_fc_%d = %.3f\nntail_mv_%d = %.3f\nptail_mv_%d = %.3f\n", code, signed * 1e3, code, extra, code, tail_n * 1e3, code, tail_p * 1e3)
    if (peak > level_worst[level]) level_worst[level] = peak
    if (peak > worst) { worst = peak; worst_signed = signed; worst_code = code }
    if (tail_n > worst_n) worst_n = tail_n
    if (tail_p > worst_p) worst_p = tail_p
    moved[level]++
  }

  for (level = 1; level <= levels; level++) if (moved[level] < 1) fail("level " level " has no move")
  printf "%s", report
  for (level = 1; level <= levels; level++)
    for (s = 0; s <= 6; s++)
      if ((level, s) in state_drift) printf "drift_fc_level%d_state%d = %.3f\n", level, s, state_drift[level, s]
  for (level = 1; level <= levels; level++) printf "peak_mv_level%d = %.4f\n", level, level_worst[level] * 1e3
  printf "untrimmed = %d\n", untrimmed
  printf "ntail_mv = %.3f\n", worst_n * 1e3
  printf "ptail_mv = %.3f\n", worst_p * 1e3
  printf "peak_signed_mv = %.4f\n", worst_signed * 1e3
  printf "peak_case = %d\n", worst_code
  printf "peak_mv = %.4f\n", worst * 1e3
}

# synthetic glitch-bench run of one level: awk -f synthetic.awk -v level=N -v schedule=FILE > TRACE
# It appends the level's pulse and move lines to FILE and writes time, vtune, Cz's node, ntail
# and ptail on a 10 ps grid, in the deck's timing (compare edges every 10 ns from 2 ns, moves
# 5 ns after one).
#
# Each pulse adds slope times its offset to the filter's charge, and the first pulse after move
# m adds extra[m] more. After each pulse vtune sits residue mV above Cz's node and relaxes with
# the state's time constant (24 ns / 2^(s/2)); after a move the residue left relaxes with the new
# state's. The charge drifts by drift fC a period. Move m puts glitch[m] mV on vtune alone,
# rising in 1 ns and gone 4 ns after the move, and bumps ntail and ptail by their lists' mV.
# The first two pulses after a move have offset_error ps, the rest none, and a pulse's residue
# starts to move when its leading side does. kick_move adds kick
# mV to the residue of the last pulse before that move, which leaves that state unsettled.
# The pulses of small_state leave a 200th of the residue, too little for a time constant. The
# array switches switch_delay ns after each move, and the residue keeps the old state's time
# constant until then.
#
# Options (-v): states, glitches, extras, ntails, ptails (one a move), drift, slope, residue,
# offset_error, hold (pulses a state), kick, kick_move, small_state, switch_delay.

function tri(x, rise, width) {
  if (x <= 0 || x >= width) return 0
  return x <= rise ? x / rise : (width - x) / (width - rise)
}

BEGIN {
  if (states == "") states = "6 0 1 2 3 4 5 6 5 4 3 2 1 0 6"
  if (drift == "") drift = 0
  if (slope == "") slope = 2
  if (residue == "") residue = 20
  if (offset_error == "") offset_error = 3
  if (hold == "") hold = 4
  if (kick_move == "") kick_move = -1
  if (small_state == "") small_state = -1
  if (switch_delay == "") switch_delay = 0
  cz = 25e-12
  cp = 1e-12
  level_volts = 0.6
  holds = split(states, state, " ")
  split(glitches, glitch, " ")
  split(extras, extra, " ")
  split(ntails, ntail, " ")
  split(ptails, ptail, " ")

  # pulses and moves; hold h (1-based) is state[h], the last hold one pulse long
  k = 0
  for (h = 1; h <= holds; h++) {
    n = (h == 1) ? hold - 1 : (h == holds ? 1 : hold)
    for (j = 1; j <= n; j++) {
      time_of[k] = 2 + 10 * k
      state_of[k] = state[h]
      offset_of[k] = (h > 1 && h < holds && j <= 2) ? offset_error : 0
      start_of[k] = time_of[k] - (offset_of[k] < 0 ? -offset_of[k] : offset_of[k]) / 1000
      charge_of[k] = slope * offset_of[k] + ((h > 1 && j == 1) ? extra[h - 1] : 0)
      kick_of[k] = (h == kick_move && j == n) ? kick : 0
      printf "pulse %d %.6e %d %.6e\n", level, time_of[k] * 1e-9, state_of[k], offset_of[k] * 1e-12 >> schedule
      last = k
      k++
    }
    if (h < holds) {
      move_at[h] = time_of[last] + 5
      move_after[last] = h
      printf "move %d %.6e %d %d\n", level, move_at[h] * 1e-9, state[h], state[h + 1] >> schedule
      printf "switch %d %.6e\n", level, switch_delay * 1e-9 >> schedule
    }
  }
  pulses = k
  end_time = time_of[pulses - 1] + 5.5

  latest = -1
  charged = 0
  charge = (cz + cp) * level_volts * 1e15
  r = 0
  for (step = 0; step * 0.01 <= end_time + 1e-9; step++) {
    t = step * 0.01
    while (charged < pulses && t >= time_of[charged] + 0.3 - 1e-9) charge += charge_of[charged++]
    while (latest + 1 < pulses && t >= start_of[latest + 1] - 1e-9) { latest++; before = r }
    g = 0
    ripple = 0
    bump_n = 0
    bump_p = 0
    if (latest >= 0) {
      k = latest
      s = state_of[k]
      tau = 24 / 2 ^ (s / 2)
      height = (s == small_state ? residue / 200 : residue) + kick_of[k]
      if (t < time_of[k] + 0.5) {
        r = before + (height - before) * (t - start_of[k]) / (time_of[k] + 0.5 - start_of[k])
      } else if ((k in move_after) && t >= move_at[move_after[k]] + switch_delay) {
        m = move_after[k]
        new_tau = 24 / 2 ^ (state[m + 1] / 2)
        switched = move_at[m] + switch_delay
        r = height * exp(-(switched - time_of[k] - 0.5) / tau) * exp(-(t - switched) / new_tau)
      } else {
        r = height * exp(-(t - time_of[k] - 0.5) / tau)
      }
      ripple = exp(-(t - time_of[k]) / 2)
    }
    for (m = 1; m < holds; m++) {
      x = t - move_at[m]
      if (x > 0 && x < 4) g += glitch[m] * tri(x, 1, 4)
      if (x > 0 && x < 3) {
        bump_n += ntail[m] * tri(x, 0.5, 3)
        bump_p += ptail[m] * tri(x, 0.5, 3)
      }
    }
    drifted = charge + drift * t / 10
    cz_node = (drifted * 1e-15 - cp * r * 1e-3) / (cz + cp)
    printf "%.6e %.9e %.9e %.9e %.9e\n", t * 1e-9, cz_node + (r + g) * 1e-3, cz_node, 0.5 + 0.02 * ripple + bump_n * 1e-3, 0.7 - 0.03 * ripple + bump_p * 1e-3
  }
}

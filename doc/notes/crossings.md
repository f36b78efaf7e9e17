# Crossed corners

Each block's shortest bench was run once at the crossings that the supply and
temperature ranges allow, by `make crossings` (`benches/crossings.sh` with the
extra corners in `benches/crossings.toml`). All figures are from the
schematic, on the blocks of this revision. The bias and output buffer have no
bench of their own, so they were only covered through the start-up and pump
benches, which include the bias cell, and the start-up bench, which loads the
oscillator with the buffer.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.14 V | -40 C | typical |
| ff_hot_low | ff | 1.14 V | 100 C | typical |
| ss_bcs_passives | ss | 1.14 V | 100 C | low R and C |
| ff_wcs_passives | ff | 1.26 V | -40 C | high R and C |

The start-up bench sets its own temperature (-40 C and 100 C, signoff's `at`),
so at each crossing it ran at both ends and the crossing's temperature does
not apply to it.

## Results

| Figure | Limit | ss_cold_low | ff_hot_low | ss_bcs_passives | ff_wcs_passives |
|---|---|---|---|---|---|
| `startup.amp_mv` (-40 C / 100 C) | at least 400 | 709 / 775 | 646 / 684 | 845 / 884 | 590 / 616 |
| `startup.time_ns` (-40 C / 100 C) | at most 8 | 5.48 / 5.14 | 4.85 / 4.86 | 4.31 / 4.30 | 5.38 / 5.74 |
| `startup.presc_ratio` | 2 | 2.000 | 2.000 | 2.000 | 2.000 |
| `pump.match_pct` | at most 2 | 0.40 | 0.37 | 0.44 | 0.36 |
| `pump.dummy_dev_mv` | at most 50 | 37.3 | 41.9 | 41.0 | 37.7 |
| `pump.enable_ns` | at most 20 | 1.31 | 1.01 | 1.38 | 1.01 |
| `pump.enable_disturb_pct` | at most 1 | 0.54 | 0.11 | 0.82 | 0.10 |
| `pump.pd_start_us` | at most 5 | 3.49 | 3.42 | 2.92 | 3.63 |
| `rz.track_err_pct` | at most 5 | 1.73 | 0.30 | 0.82 | 0.21 |
| `rz.switch_q_fc` | | -0.89 | -1.13 | -0.75 | -1.21 |
| `pfdmiss.miss_ok` | 1 | 1 | 1 | 1 | 1 |
| `divider.ratio30` / `ratio31` | 30 / 31 | 30 / 31 | 30 / 31 | 30 / 31 | 30 / 31 |
| `divider.hop_step_ps` | under 20 | 13.1 | 13.4 | 18.0 | 14.6 |
| `divider.wrong_state_periods` | at most 3 | 1.01 | 0.99 | 1.01 | 0.99 |

Every row held. The pfdmiss bench first found no operating point at ss, 1.14 V
and -40 C ("Transient op failed, timestep too small"). Nodesets on the reset
state of the detectors' flip-flops mended it
(`doc/notes/pfd-cold-operating-point.md`). The pfdmiss, divider and pump rows
above are from the runs after that change and the divider and pump benches'
shorter runs, except that the pump's wide-state runs still had a 20 ps step
(now 40 ps). The start-up and rz rows are from the revision before, on the
oscillator before its two-section varactor. The oscillator's loop gain at
every crossing, for that oscillator, is in `doc/notes/vco-startup-gain.md`
(hand AC runs, 2.29 at the worst).

The tightest margins are the pump's enable disturbance at ss with low-R and
low-C passives (0.82 % against 1 %) and the divider's first-period error
there (18.0 ps against 20 ps).

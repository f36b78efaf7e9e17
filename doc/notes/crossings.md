# Crossed corners

Each block's shortest bench was run once at the crossings that the supply and
temperature ranges allow, by `make crossings` (`benches/crossings.sh` with the
extra corners in `benches/crossings.toml`). All figures are from the
schematic. The bias and output buffer have no
bench of their own, so they were only covered through the start-up and pump
benches, which include the bias cell, and the start-up bench, which loads the
oscillator with the buffer.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_low | ss | 1.14 V | -40 C | typical |
| ss_cold_wcs_passives | ss | 1.14 V | -40 C | high R and C |
| ff_hot_low | ff | 1.14 V | 100 C | typical |
| ss_bcs_passives | ss | 1.14 V | 100 C | low R and C |
| ff_wcs_passives | ff | 1.26 V | -40 C | high R and C |

The start-up bench sets its own temperature (-40 C and 100 C, signoff's `at`),
so at each crossing it ran at both ends and the crossing's temperature does
not apply to it. The divider_top rows set -40 C the same way, so that bench
ran at -40 C at every crossing and again at 100 C at ff_hot_low and
ss_bcs_passives (`--at temp=100`, which `make crossings` adds).

## Results

The start-up, divider and divider_top rows are from runs on the bias block
with the rppd-referenced CML current and the divider bench's later reset
(`doc/notes/presc-cml-reference.md`). The pump, rz and pfdmiss rows are from
the earlier runs described below and were not repeated; icml reaches none of
those benches' figures.

| Figure | Limit | ss_cold_low | ss_cold_wcs_passives | ff_hot_low | ss_bcs_passives | ff_wcs_passives |
|---|---|---|---|---|---|---|
| `startup.amp_mv` (-40 C / 100 C) | at least 400 | 865 / 826 | 795 / 749 | 722 / 630 | 930 / 889 | 649 / 550 |
| `startup.time_ns` (-40 C / 100 C) | at most 8 | 4.81 / 4.81 | 5.67 / 5.67 | 4.52 / 5.55 | 3.99 / 3.99 | 5.03 / 7.17 |
| `startup.presc_ratio` (-40 C / 100 C) | 2 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 |
| `divider.ratio30` / `ratio31` | 30 / 31 | 30 / 31 | 30 / 31 | 30 / 31 | 30 / 31 | 30 / 31 |
| `divider.hop_step_ps` | under 20 | 17.1 | 17.0 | 14.4 | 15.7 | 12.2 |
| `divider.wrong_state_periods` | at most 3 | 1.01 | 1.01 | 0.99 | 1.08 | 0.99 |
| `divider_top.ratio_channel` (-40 C / 100 C) | 31 | 31.000 | 31.000 | 31.000 / 31.000 | 31.000 / 31.000 | 31.000 |
| `divider_top.ratio_top` (-40 C / 100 C) | 31 | 31.000 | 31.000 | 31.000 / 31.000 | 31.000 / 31.000 | 31.000 |
| `pump.match_pct` | at most 2 | 0.40 | not run | 0.37 | 0.44 | 0.36 |
| `pump.dummy_dev_mv` | at most 50 | 37.3 | not run | 41.9 | 41.0 | 37.7 |
| `pump.enable_ns` | at most 20 | 1.31 | not run | 1.01 | 1.38 | 1.01 |
| `pump.enable_disturb_pct` | at most 1 | 0.54 | not run | 0.11 | 0.82 | 0.10 |
| `pump.pd_start_us` | at most 5 | 3.49 | not run | 3.42 | 2.92 | 3.63 |
| `rz.track_err_pct` | at most 5 | 1.73 | not run | 0.30 | 0.82 | 0.21 |
| `rz.switch_q_fc` | | -0.89 | not run | -1.13 | -0.75 | -1.21 |
| `pfdmiss.miss_ok` | 1 | 1 | not run | 1 | 1 | 1 |

Every row that ran held. Before the change of reference the divider gave no
fb edge at ss_cold_wcs_passives with n31 high (divider_top, and the hand runs
in the prescaler note), the crossing that the earlier runs had left out. The
top of band 15 at vdd - 0.3 V is 3.31 GHz at ss, 1.14 V, 100 C with bcs
passives, above the divider_top bench's 3.25 GHz; there the divider still
counts 31 at 3.40 GHz (hand run, schematic).

The output buffer fails at ss_cold_wcs_passives. With the oscillator in
band 15 at vdd - 0.3 V (3.21 GHz), clkp stayed within 1 mV of ground over the
last 3 ns of a 30 ns run, where it swings from -0.02 to 1.22 V at typ and from
0.09 to 1.10 V at slow (hand runs of the oscillator, prescaler and buffer
with 300 fF on each output, schematic). Its 1 mA CML tail mirrors ibuf, which
stays on the rhigh reference and reads 32 uA there. An ideal 50 uA ibuf made
it switch again, but only from 0.33 to 1.17 V, and 40 uA did not. The buffer
has no bench of its own, so this stands as the pending row `outbuf-cold`.

The pfdmiss bench first found no operating point at ss, 1.14 V and -40 C
("Transient op failed, timestep too small"). Nodesets on the reset state of
the detectors' flip-flops mended it (`doc/notes/pfd-cold-operating-point.md`).
The divider bench met the same at that crossing once the CML reference
changed, and a nodeset on that reference's gate mended it. The pfdmiss and
pump rows above are from the runs after the first change and the pump
bench's shorter runs, except that the pump's wide-state runs still had a
20 ps step (now 40 ps). The rz rows are from the revision before, on the
oscillator before its two-section varactor.

The tightest margins are the pump's enable disturbance at ss with low-R and
low-C passives (0.82 % against 1 %) and the start-up time at ff with high-R
and high-C passives at 100 C (7.17 ns against 8 ns).

# Logic bench

The logic bench (`benches/logic.sh`) closes the Verilated logic
(`rtl/dipra_ctrl.sv`) around the loop model and runs twelve self-checking
cases, then the Icarus reset test (`benches/logic_reset.sh`). The model's
divider stops while rst_n is low and takes n31 at fb's falling edge and band
at its rising edge, and its PFD raises refmiss on an fb edge that finds dn
already on, so a wrong reset connection or edge would show here. Every case
drives the registers over SPI (mode 0, 25 MHz) except where it starts from the
preset contents, which a second elaboration of the logic carries.

The parameter files in `tests/cases/logic/` are written by
`tests/cases/logic/make_params.sh`, which names the run they come from in
their first line. `unreachable.params` is the same file with every band
300 MHz lower, so no band comes within a band step of either channel.
`preset.mk` holds the preset contents (stored bands nearest each channel at
vdd/2, cal_done, the nominal step times).

| Case | What it checks |
|---|---|
| cold_start_calibration | from rst_n the search stores the band nearest each channel, sets cal_done and locks on 3.00 GHz |
| hop_up_and_back | hops 3.0 to 3.1 GHz and back from the preset, no search, only stored bands on the pins, hold open, each hop under 6 us, and the timing contract at the pins (bw, en_cp and hold on falling edges, band and n31 on rising edges, bw still while the pump conducts, bw a thermometer code) |
| calibration_fails | with no band in reach, cal_fail is set, cal_done stays clear, the pump stays off and vtune held at vmid |
| reference_loss_and_return | a 5 us loss sets ref_lost, parks the pump 16 to 26 fb cycles in, holds vtune, and on return restarts wide with the stored band and locks again |
| short_reference_drop | an 8-cycle drop sets no ref_lost and the loop recovers to 1 ppm |
| drop_during_calibration | a 2 us drop in a trial repeats that trial (at least 4096 reference cycles longer) and still stores the right bands |
| power_up_without_reference | no calibration finishes and the pump stays off until the reference comes, then the search stores the right bands |
| reset_mid_hop | rst_n low for 0.4 us in the wide state stops fb, and after the release the logic and divider restart and lock on the preset channel |
| malformed_spi_frame | a 15-bit and a 17-bit frame to the channel register are both counted as bad and change nothing |
| one_step_schedule | with one_step set, bw goes from nominal to wide and straight back, and the hop is under 6 us |
| search_trial_with_refmiss | trials of fast bands raise refmiss on every extra fb edge (249 times in the search with the typ file), the search ends without extra trials and stores the right bands |
| preset_over_spi | the same contents written over SPI give the same hop as the preset at elaboration (per-period error within 1 ppm) |

The bench prints `failures` (cases with a miss, each listed by name with its
misses) and `cases_run`, then `reset_unknown` from the reset test. A missing
line, a crash or a failed reset test stops it with a non-zero status. With
the typ file of the model bench all twelve cases pass, and the whole bench
takes about 2 CPU seconds (`signoff sim signoff/dipra.toml logic --corner typ`).
The hops it prints (4.54 us up, 4.79 us down) are model figures.

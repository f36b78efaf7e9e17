* dipra_ctrl in the lock runs, through d_cosim
* Needs the nodes fb, ref, refmiss and rst_n, and the model lock_ctrl from the
* bench's logic.spice. Drives en_cp, hold and bw1..6 through kit buffers, and
* leaves n31 and band at the bridge outputs n31_l and band0_l..band3_l.

* SPI idle
Vspi_sclk spi_sclk 0 0
Vspi_cs_n spi_cs_n 0 {vdd}
Vspi_mosi spi_mosi 0 0

* pins into the logic
Alogic_in [fb rst_n ref refmiss spi_sclk spi_cs_n spi_mosi]
+ [fb_d rst_n_d ref_d refmiss_d sclk_d cs_n_d mosi_d] lock_to_logic
.model lock_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

Alogic [fb_d rst_n_d ref_d refmiss_d sclk_d cs_n_d mosi_d]
+ [miso_d en_cp_d hold_d n31_d band3_d band2_d band1_d band0_d bw6_d bw5_d bw4_d bw3_d bw2_d bw1_d] lock_ctrl

* The bridges have no drive of their own. Every output that reaches a block
* goes through a kit buffer, which gives the edges and the source impedance.
* n31 and band reach no block in the settling run and the probe, so their
* buffers are in the decks that have the divider (lock_full.cir).
Alogic_out [en_cp_d hold_d n31_d band3_d band2_d band1_d band0_d bw6_d bw5_d bw4_d bw3_d bw2_d bw1_d]
+ [en_cp_l hold_l n31_l band3_l band2_l band1_l band0_l bw6_l bw5_l bw4_l bw3_l bw2_l bw1_l] lock_from_logic
.model lock_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

Xlogic_en_cp en_cp en_cp_l vdd 0 sg13g2_buf_1
Xlogic_hold hold hold_l vdd 0 sg13g2_buf_1
Xlogic_bw1 bw1 bw1_l vdd 0 sg13g2_buf_1
Xlogic_bw2 bw2 bw2_l vdd 0 sg13g2_buf_1
Xlogic_bw3 bw3 bw3_l vdd 0 sg13g2_buf_1
Xlogic_bw4 bw4 bw4_l vdd 0 sg13g2_buf_1
Xlogic_bw5 bw5 bw5_l vdd 0 sg13g2_buf_1
Xlogic_bw6 bw6 bw6_l vdd 0 sg13g2_buf_1

* wire estimates, logic to blocks
Cw_en_cp en_cp 0 30f
Cw_hold hold 0 30f
Cw_bw1 bw1 0 30f
Cw_bw2 bw2 0 30f
Cw_bw3 bw3 0 30f
Cw_bw4 bw4 0 30f
Cw_bw5 bw5 0 30f
Cw_bw6 bw6 0 30f

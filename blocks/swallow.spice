* Dipra pulse-swallow counter, P = 15, S = n31

* TSPC flip-flop, rising edge, asynchronous clear on rst_n low
* Every device is one finger, so as=ad=W*0.34u and ps=pd=2*(W+0.34u).
.subckt swallow_tspc vdd vss clk d rst_n q

* input p-latch
Xp_data vdd d data_mid vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ two in series, twice the NMOS
Xp_clock1 data_mid clk x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ two in series, twice the NMOS
Xn_data x d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u   $ one gate load on x

* precharged n-stage
Xp_clock2 y clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ precharges y in the shortest low phase
Xn_x y x y_mid vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ fast y discharge keeps the qb dip short
Xn_clock2 y_mid clk vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ matches Xn_x

* output n-latch with clear
Xp_y qb y vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ balances the three-high stack
Xn_clock3 qb clk qb_mid vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ three in series
Xn_y qb_mid y clear_mid vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ three in series
Xn_clear clear_mid rst_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ three in series
Xp_clear qb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, never fights the open stack

* static output
Xp_out q qb vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ one flip-flop input and a gate or mc
Xn_out q qb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u   $ half the PMOS
.ends swallow_tspc


* static band latch, written while clk is high and load_one or load_zero_n is active, clear on rst_n low
* s holds the inverted band, and a long-channel keeper holds it while clk is stopped.
.subckt swallow_band_latch vdd vss clk clk_n load_one load_zero_n rst_n q

* write a 1, s falls
Xn_clock s clk write_n vss sg13_lv_nmos w=1.68u l=0.13u ng=1 as=0.5712p ad=0.5712p ps=4.04u pd=4.04u   $ clk on top, load_one settles before it rises
Xn_load write_n load_one vss vss sg13_lv_nmos w=1.68u l=0.13u ng=1 as=0.5712p ad=0.5712p ps=4.04u pd=4.04u   $ two in series against the keeper

* write a 0, s rises
Xp_clock s clk_n write_p vdd sg13_lv_pmos w=5.04u l=0.13u ng=3 as=1.2096p ad=1.2096p ps=8.16u pd=8.16u   $ three times the NMOS, s rising is one inverter late
Xp_load write_p load_zero_n vdd vdd sg13_lv_pmos w=5.04u l=0.13u ng=3 as=1.2096p ad=1.2096p ps=8.16u pd=8.16u   $ three times the NMOS, s rising is one inverter late

* clear
Xp_clear s rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u   $ wins over the keeper

* keeper, weak and long
Xp_keep s q vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ long channel, far weaker than either write stack
Xn_keep s q vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ long channel, far weaker than either write stack

* output
Xp_out q s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 20 fF of bank switch
Xn_out q s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ band falls on the slower write, so three quarters of the PMOS
.ends swallow_band_latch

.subckt swallow vdd vss rst_n clk n31 band_in0 band_in1 band_in2 band_in3 mc fb band0 band1 band2 band3

* clock buffer
Xclock_buffer clock clk vdd vss sg13g2_buf_4   $ ten flip-flops, about 35 fF
Cw_clock clock vss 10f   $ wire estimate

* reset release
* rst_n comes straight from the pin, not through the logic's synchroniser, because a counter held
* in reset stops fb and with it the clock that would release it.
* Clear is asynchronous, but the ring is let go two clock edges after rst_n rises, so every
* stage holds a 0 at its input at the release and no dynamic node is caught halfway.
Xsync1 vdd vss clock vdd rst_n sync1 swallow_tspc
Xsync2 vdd vss clock sync1 rst_n run swallow_tspc
Xrun_inverter run_n run vdd vss sg13g2_inv_1   $ static after reset

* mod-15 twisted ring
* The counting cycle runs 10000000 up to 11111111 and back down to 00000001 (q0 first), so q0 is
* high for 8 of the 15 states. The feedback is nand(q6, q7) when q0 is high and nor(q4, q6) when
* it is low. Both agree with the plain twisted ring on the counting cycle, and together they pull
* every other state into it within 11 clocks, so an upset or a clock stopped long enough for the
* dynamic nodes to leak costs at most two fb periods instead of lasting until the next rst_n.
Xfeedback_high high_next q6 q7 run_n vdd vss sg13g2_a21oi_1   $ one mux input
Xfeedback_low low_next q4 q6 run_n vdd vss sg13g2_nor3_1   $ one mux input
Xfeedback d0 low_next high_next q0 vdd vss sg13g2_mux2_1   $ one flip-flop input
Xstage0 vdd vss clock d0 rst_n q0 swallow_tspc
Xstage1 vdd vss clock q0 rst_n q1 swallow_tspc
Xstage2 vdd vss clock q1 rst_n q2 swallow_tspc
Xstage3 vdd vss clock q2 rst_n q3 swallow_tspc
Xstage4 vdd vss clock q3 rst_n q4 swallow_tspc
Xstage5 vdd vss clock q4 rst_n q5 swallow_tspc
Xstage6 vdd vss clock q5 rst_n q6 swallow_tspc
Xstage7 vdd vss clock q6 rst_n q7 swallow_tspc

* swallow cycle
* State 11000000 (q1 high, q2 low) is decoded, so mc is high for the 4th prescaler cycle after
* the compare edge, inside fb's high phase. The reload at fb's falling edge is then followed by
* seven divide-by-2 cycles up to the next compare edge for either N.
* The mc flop takes clk ahead of the clock buffer and drives mc itself, because the prescaler
* samples mc one input period after its own output edge and every picosecond here is setup.
Xswallow_nand swallow_n q1 n31_latched vdd vss sg13g2_nand2_1   $ one gate load
Xswallow_nor swallow_next q2 swallow_n vdd vss sg13g2_nor2_1   $ one flip-flop input
Xswallow_flop vdd vss clk swallow_next rst_n mc swallow_tspc

* feedback output
Xfb_buffer fb q0 vdd vss sg13g2_buf_4   $ 20 fF of PFD and logic plus the reload inverter
Cw_fb fb vss 5f   $ wire estimate

* n31 and band_in at the reload, fb's falling edge
Xreload_inverter reload fb vdd vss sg13g2_inv_1   $ five flip-flop clocks
Cw_reload reload vss 5f   $ wire estimate
Xlatch_n31 n31_latched n31_latched_n reload n31 rst_n vdd vss sg13g2_dfrbp_1   $ static, holds while fb stops
Xpending0 pending0 pending0_n reload band_in0 rst_n vdd vss sg13g2_dfrbp_1   $ static, holds while fb stops
Xpending1 pending1 pending1_n reload band_in1 rst_n vdd vss sg13g2_dfrbp_1   $ static, holds while fb stops
Xpending2 pending2 pending2_n reload band_in2 rst_n vdd vss sg13g2_dfrbp_1   $ static, holds while fb stops
Xpending3 pending3 pending3_n reload band_in3 rst_n vdd vss sg13g2_dfrbp_1   $ static, holds while fb stops

* band at the compare edge
* The band latches are written while clk is high with clk itself on top of the write stack, so
* band changes on the very prescaler edge that makes fb rise and the oscillator runs the whole
* next fb period in the new band. Every picosecond from that edge to the bank switch runs at the
* old frequency and becomes phase error, about 3 % of the delay for the 3.0 to 3.1 GHz hop,
* which is why the kit's flip-flops are not used here.
* band_in is taken at the reload, half a period ahead, because the logic only moves it just
* after a compare edge and the copy then stays put whatever the write window does.
* The ring's own outputs settle too late in the cycle to gate clk, so state 00000011 is registered on the raw clk one edge ahead and again on the falling edge before
* the compare edge. The write is thus armed for the high phase of clk that starts at the
* compare edge. At the slow corner the decode can also catch the next edge, which only writes
* the same value again.
Xband_decode band_next q5 q6 vdd vss sg13g2_nor2b_1   $ one flip-flop input
Xband_flop vdd vss clk band_next rst_n band_early swallow_tspc
Xband_arm vdd vss band_clock_n band_early rst_n band_armed swallow_tspc
Cw_band_armed band_armed vss 3f   $ wire estimate
Xclock_inverter band_clock_n clk vdd vss sg13g2_inv_4   $ four write PMOS and one flip-flop
Cw_band_clock_n band_clock_n vss 3f   $ wire estimate
Xload_one0 load_one0 band_armed pending0 vdd vss sg13g2_and2_1   $ one write NMOS
Xload_one1 load_one1 band_armed pending1 vdd vss sg13g2_and2_1   $ one write NMOS
Xload_one2 load_one2 band_armed pending2 vdd vss sg13g2_and2_1   $ one write NMOS
Xload_one3 load_one3 band_armed pending3 vdd vss sg13g2_and2_1   $ one write NMOS
Xload_zero0 load_zero0_n pending0 band_armed vdd vss sg13g2_nand2b_1   $ one write PMOS
Xload_zero1 load_zero1_n pending1 band_armed vdd vss sg13g2_nand2b_1   $ one write PMOS
Xload_zero2 load_zero2_n pending2 band_armed vdd vss sg13g2_nand2b_1   $ one write PMOS
Xload_zero3 load_zero3_n pending3 band_armed vdd vss sg13g2_nand2b_1   $ one write PMOS
Xlatch_band0 vdd vss clk band_clock_n load_one0 load_zero0_n rst_n band0 swallow_band_latch
Xlatch_band1 vdd vss clk band_clock_n load_one1 load_zero1_n rst_n band1 swallow_band_latch
Xlatch_band2 vdd vss clk band_clock_n load_one2 load_zero2_n rst_n band2 swallow_band_latch
Xlatch_band3 vdd vss clk band_clock_n load_one3 load_zero3_n rst_n band3 swallow_band_latch
.ends swallow

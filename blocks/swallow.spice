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


.subckt swallow vdd vss rst_n clk n31 band_in0 band_in1 band_in2 band_in3 mc fb band0 band1 band2 band3

* clock buffer
Xclock_buffer clock clk vdd vss sg13g2_buf_4   $ ten flip-flops, about 35 fF
Cw_clock clock vss 10f   $ wire estimate

* reset release
* Clear is asynchronous, but the ring is let go two clock edges after rst_n rises, so every
* stage holds a 0 at its input at the release and no dynamic node is caught halfway.
Xsync1 vdd vss clock vdd rst_n sync1 swallow_tspc
Xsync2 vdd vss clock sync1 rst_n run swallow_tspc
Xrun_inverter run_n run vdd vss sg13g2_inv_1   $ static after reset

* mod-15 twisted ring
* q0 is high for 8 of the 15 states. The feedback is nand(q6, q7), so 00000001 steps
* straight to 10000000, and 00000000 is only seen out of reset.
Xfeedback d0 q6 q7 run_n vdd vss sg13g2_a21oi_1   $ one flip-flop input
Xstage0 vdd vss clock d0 rst_n q0 swallow_tspc
Xstage1 vdd vss clock q0 rst_n q1 swallow_tspc
Xstage2 vdd vss clock q1 rst_n q2 swallow_tspc
Xstage3 vdd vss clock q2 rst_n q3 swallow_tspc
Xstage4 vdd vss clock q3 rst_n q4 swallow_tspc
Xstage5 vdd vss clock q4 rst_n q5 swallow_tspc
Xstage6 vdd vss clock q5 rst_n q6 swallow_tspc
Xstage7 vdd vss clock q6 rst_n q7 swallow_tspc

* swallow cycle
* State 00011111 (q2 low, q3 high) is decoded, so mc is high for the 12th prescaler cycle,
* three cycles after the reload and well after n31_latched has settled.
* The mc flop takes clk ahead of the clock buffer and drives mc itself, because the prescaler
* samples mc one input period after its own output edge and every picosecond here is setup.
Xswallow_nand swallow_n q3 n31_latched vdd vss sg13g2_nand2_1   $ one gate load
Xswallow_nor swallow_next q2 swallow_n vdd vss sg13g2_nor2_1   $ one flip-flop input
Xswallow_flop vdd vss clk swallow_next rst_n mc swallow_tspc

* feedback output
Xfb_buffer fb q0 vdd vss sg13g2_buf_4   $ 20 fF of PFD and logic plus the reload inverter
Cw_fb fb vss 5f   $ wire estimate

* reload on the falling edge of fb
Xreload_inverter reload fb vdd vss sg13g2_inv_2   $ five flip-flop clocks, about 10 fF
Cw_reload reload vss 5f   $ wire estimate
Xlatch_n31 n31_latched n31_latched_n reload n31 rst_n vdd vss sg13g2_dfrbp_1   $ static, holds while fb stops
Xlatch_band0 band0 band0_n reload band_in0 rst_n vdd vss sg13g2_dfrbp_1   $ 20 fF of bank switch
Xlatch_band1 band1 band1_n reload band_in1 rst_n vdd vss sg13g2_dfrbp_1   $ 20 fF of bank switch
Xlatch_band2 band2 band2_n reload band_in2 rst_n vdd vss sg13g2_dfrbp_1   $ 20 fF of bank switch
Xlatch_band3 band3 band3_n reload band_in3 rst_n vdd vss sg13g2_dfrbp_1   $ 20 fF of bank switch
.ends swallow

* CALIBRATION SEARCH BY THE SEQUENCER
* The sequencer runs its search on the sections through d_cosim, from an
* enable at 1 us, on the clock clk that the deck provides. With cal = 0 the
* sequencer stays asleep and the codes come from trim_a and trim_b, so the
* deck's own analysis runs with the codes that the search found.
.param cal=1 trim_a=16 trim_b=16

venable_cal enable_cal 0 pwl(0 0 1u 0 {1u + 1n} {vddd * cal})
.model cal_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model cal_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
acal_in [clk vddd enable_cal vddd dout_a dout_b]
+ [dcal_clk dcal_rst_n dcal_enable dcal_range_request dcal_dout_a dcal_dout_b] cal_in
acal [dcal_clk dcal_rst_n dcal_enable dcal_range_request dcal_dout_a dcal_dout_b]
+ [dcal_en dcal_lpf_rst dcal_range dcal_ready dcal_cal_en dcal_cal_pol dcal_cal_clr dcal_cal_store dcal_cal_strobe
+ dcal_a4 dcal_a3 dcal_a2 dcal_a1 dcal_a0 dcal_b4 dcal_b3 dcal_b2 dcal_b1 dcal_b0] cal_logic
acal_out [dcal_cal_en dcal_cal_pol dcal_cal_clr dcal_cal_store dcal_cal_strobe
+ dcal_a4 dcal_a3 dcal_a2 dcal_a1 dcal_a0 dcal_b4 dcal_b3 dcal_b2 dcal_b1 dcal_b0]
+ [cal_en_src cal_pol_src cal_clr_src cal_store_src cal_strobe_src
+ seq_a4 seq_a3 seq_a2 seq_a1 seq_a0 seq_b4 seq_b3 seq_b2 seq_b1 seq_b0] cal_out
rseq_a4 seq_a4 0 1meg
rseq_a3 seq_a3 0 1meg
rseq_a2 seq_a2 0 1meg
rseq_a1 seq_a1 0 1meg
rseq_a0 seq_a0 0 1meg
rseq_b4 seq_b4 0 1meg
rseq_b3 seq_b3 0 1meg
rseq_b2 seq_b2 0 1meg
rseq_b1 seq_b1 0 1meg
rseq_b0 seq_b0 0 1meg

xbuf_cal_en cal_en_src 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2
xbuf_pol cal_pol_src 0 0 vddd vddd cal_pol sky130_fd_sc_hd__buf_2
xbuf_clr cal_clr_src 0 0 vddd vddd cal_clr sky130_fd_sc_hd__buf_2
xbuf_store cal_store_src 0 0 vddd vddd cal_store sky130_fd_sc_hd__buf_2
xbuf_strobe cal_strobe_src 0 0 vddd vddd cal_strobe sky130_fd_sc_hd__buf_2

* CODES
* From the sequencer during the search, from trim_a and trim_b after it.
btrim_a0 trim_a0_src 0 v = {cal} * v(seq_a0) + {(1 - cal) * vddd * (floor(trim_a) - 2 * floor(trim_a / 2))}
btrim_a1 trim_a1_src 0 v = {cal} * v(seq_a1) + {(1 - cal) * vddd * (floor(trim_a / 2) - 2 * floor(trim_a / 4))}
btrim_a2 trim_a2_src 0 v = {cal} * v(seq_a2) + {(1 - cal) * vddd * (floor(trim_a / 4) - 2 * floor(trim_a / 8))}
btrim_a3 trim_a3_src 0 v = {cal} * v(seq_a3) + {(1 - cal) * vddd * (floor(trim_a / 8) - 2 * floor(trim_a / 16))}
btrim_a4 trim_a4_src 0 v = {cal} * v(seq_a4) + {(1 - cal) * vddd * (floor(trim_a / 16) - 2 * floor(trim_a / 32))}
btrim_b0 trim_b0_src 0 v = {cal} * v(seq_b0) + {(1 - cal) * vddd * (floor(trim_b) - 2 * floor(trim_b / 2))}
btrim_b1 trim_b1_src 0 v = {cal} * v(seq_b1) + {(1 - cal) * vddd * (floor(trim_b / 2) - 2 * floor(trim_b / 4))}
btrim_b2 trim_b2_src 0 v = {cal} * v(seq_b2) + {(1 - cal) * vddd * (floor(trim_b / 4) - 2 * floor(trim_b / 8))}
btrim_b3 trim_b3_src 0 v = {cal} * v(seq_b3) + {(1 - cal) * vddd * (floor(trim_b / 8) - 2 * floor(trim_b / 16))}
btrim_b4 trim_b4_src 0 v = {cal} * v(seq_b4) + {(1 - cal) * vddd * (floor(trim_b / 16) - 2 * floor(trim_b / 32))}
xbuf_trim_a0 trim_a0_src 0 0 vddd vddd trim_a0 sky130_fd_sc_hd__buf_2
xbuf_trim_a1 trim_a1_src 0 0 vddd vddd trim_a1 sky130_fd_sc_hd__buf_2
xbuf_trim_a2 trim_a2_src 0 0 vddd vddd trim_a2 sky130_fd_sc_hd__buf_2
xbuf_trim_a3 trim_a3_src 0 0 vddd vddd trim_a3 sky130_fd_sc_hd__buf_2
xbuf_trim_a4 trim_a4_src 0 0 vddd vddd trim_a4 sky130_fd_sc_hd__buf_2
xbuf_trim_b0 trim_b0_src 0 0 vddd vddd trim_b0 sky130_fd_sc_hd__buf_2
xbuf_trim_b1 trim_b1_src 0 0 vddd vddd trim_b1 sky130_fd_sc_hd__buf_2
xbuf_trim_b2 trim_b2_src 0 0 vddd vddd trim_b2 sky130_fd_sc_hd__buf_2
xbuf_trim_b3 trim_b3_src 0 0 vddd vddd trim_b3 sky130_fd_sc_hd__buf_2
xbuf_trim_b4 trim_b4_src 0 0 vddd vddd trim_b4 sky130_fd_sc_hd__buf_2

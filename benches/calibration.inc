* CALIBRATION STIMULI
* One decision of the search as the sequencer times it. The operating point
* is the tuner in power-down with the code under test applied, so that its
* latches start from their reset state. cal_en rises at 1 us, the falling
* edge F1 stores and resets, the CL reset opens at E2 and E4, the first
* result is stored at E3 and the strobe rises at E5. Every source is scaled by
* cal, so cal = 0 leaves the channel in normal operation with the code found.
.param cal=1 trim_a=16 trim_b=16 period=5u high_time=2.5u
.param e1={period} f1={e1 + high_time} e2={e1 + period} e3={e1 + 2 * period} f3={e3 + high_time}
.param e4={e1 + 3 * period} e5={e1 + 4 * period}

vcal_en cal_en_src 0 pwl(0 0 1u 0 {1u + 1n} {vddd * cal})
vpol pol_src 0 pwl(0 0 {f3} 0 {f3 + 1n} {vddd * cal})
vclr clr_src 0 pwl(0 0 {f1} 0 {f1 + 1n} {vddd * cal} {e2} {vddd * cal} {e2 + 1n} 0 {f3} 0 {f3 + 1n} {vddd * cal} {e4} {vddd * cal} {e4 + 1n} 0)
vstore store_src 0 pwl(0 0 {f1} 0 {f1 + 1n} {vddd * cal} {e3} {vddd * cal} {e3 + 1n} 0)
vstrobe strobe_src 0 pwl(0 0 {e5} 0 {e5 + 1n} {vddd * cal})

xbuf_cal_en cal_en_src 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2
xbuf_pol pol_src 0 0 vddd vddd cal_pol sky130_fd_sc_hd__buf_2
xbuf_clr clr_src 0 0 vddd vddd cal_clr sky130_fd_sc_hd__buf_2
xbuf_store store_src 0 0 vddd vddd cal_store sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_src 0 0 vddd vddd cal_strobe sky130_fd_sc_hd__buf_2

* CODES
vtrim_a0 trim_a0 0 dc {vddd * (floor(trim_a) - 2 * floor(trim_a / 2))}
vtrim_a1 trim_a1 0 dc {vddd * (floor(trim_a / 2) - 2 * floor(trim_a / 4))}
vtrim_a2 trim_a2 0 dc {vddd * (floor(trim_a / 4) - 2 * floor(trim_a / 8))}
vtrim_a3 trim_a3 0 dc {vddd * (floor(trim_a / 8) - 2 * floor(trim_a / 16))}
vtrim_a4 trim_a4 0 dc {vddd * (floor(trim_a / 16) - 2 * floor(trim_a / 32))}
vtrim_b0 trim_b0 0 dc {vddd * (floor(trim_b) - 2 * floor(trim_b / 2))}
vtrim_b1 trim_b1 0 dc {vddd * (floor(trim_b / 2) - 2 * floor(trim_b / 4))}
vtrim_b2 trim_b2 0 dc {vddd * (floor(trim_b / 4) - 2 * floor(trim_b / 8))}
vtrim_b3 trim_b3 0 dc {vddd * (floor(trim_b / 8) - 2 * floor(trim_b / 16))}
vtrim_b4 trim_b4 0 dc {vddd * (floor(trim_b / 16) - 2 * floor(trim_b / 32))}

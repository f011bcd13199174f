* CALIBRATION STIMULI
* The five decisions of the search back to back, as the sequencer times
* them. The operating point is the tuner in power-down with code 16, the first
* trial, applied. cal_en rises at 1 us and each bit takes four periods from
* its E1 (5 us, then every 20 us): the falling edge F1 starts the store and
* the CL reset, the reset opens at E2 and E4, the first result is stored at
* E3, pol rises at F3 and the strobe rises at E5, the next bit's E1. Every
* source is scaled by cal, so cal = 0 leaves the channel in normal operation
* with the code found.
.param cal=1 trim_a=16 trim_b=16 period=5u high_time=2.5u
.param e1={period} f1={e1 + high_time} e2={e1 + period} e3={e1 + 2 * period} f3={e3 + high_time}
.param e4={e1 + 3 * period} e5={e1 + 4 * period} bit_time={4 * period}

* The search reads each decision a tenth of a microsecond before the falling
* edge after the strobe, which moves with the clock's duty.
.csparam read_first={e5 + high_time - 0.1u}
.csparam bit_time={4 * period}

vcal_en cal_en_src 0 pwl(0 0 1u 0 {1u + 1n} {vddd * cal})
vpol pol_src 0 pulse(0 {vddd * cal} {f3} 1n 1n {2 * period - 1n} {bit_time})
vclr clr_src 0 pulse(0 {vddd * cal} {f1} 1n 1n {e2 - f1 - 1n} {2 * period})
vstore store_src 0 pulse(0 {vddd * cal} {f1} 1n 1n {e3 - f1 - 1n} {bit_time})
vstrobe strobe_src 0 pulse(0 {vddd * cal} {e5} 1n 1n {period - 1n} {bit_time})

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

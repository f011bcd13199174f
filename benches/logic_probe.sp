cuechop logic probe: sequencer by d_cosim, clock phases and switch banks

.include cells/chopclk.spice
.include cells/modulator.spice
.include cells/demodulator.spice

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0
vvcm vcm 0 {0.26*vdd}

* CLOCK THROUGH A KIT INVERTER
vclk clk_src 0 pulse(0 {vddd} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src vss vss vddd vddd clk sky130_fd_sc_hd__inv_2

* CHIP REQUESTS
* A wake-up in the low range, a range request once ready is up, enable
* dropped, then a second wake-up with the high range requested.
venable enable 0 pwl(0 0 12u 0 12.001u {vddd} 464u {vddd} 464.001u 0 482u 0 482.001u {vddd})
vrequest range_request 0 pwl(0 0 444u 0 444.001u {vddd})

* SEQUENCER
* No tuner is attached, so both comparators answer low and the search ends
* on code 0. The codes and the tuner's controls other than cal_en stay
* digital.
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aseq_in [clk vddd enable range_request vss vss]
+ [d_clk d_rst_n d_enable d_range_request d_dout_a d_dout_b] seq_in
aseq [d_clk d_rst_n d_enable d_range_request d_dout_a d_dout_b]
+ [d_en d_lpf_rst d_range d_ready d_cal_en d_cal_pol d_cal_clr d_cal_store d_cal_strobe
+ d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0] seq_logic
aseq_out [d_en d_lpf_rst d_range d_ready d_cal_en] [en_raw lpf_rst_raw range_raw ready_raw cal_en_raw] seq_out

* OUTPUT BUFFERS
xbuf_en en_raw vss vss vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_lpf lpf_rst_raw vss vss vddd vddd lpf_rst sky130_fd_sc_hd__buf_2
xbuf_range range_raw vss vss vddd vddd range sky130_fd_sc_hd__buf_2
xbuf_ready ready_raw vss vss vddd vddd ready sky130_fd_sc_hd__buf_2
xbuf_cal cal_en_raw vss vss vddd vddd cal_en sky130_fd_sc_hd__buf_2

* CLOCK PHASES
xclk clk en ph1 ph1b ph2 ph2b vddd vss chopclk

* About 300 um of metal 1 on each phase line (25 fF to substrate and 13 fF to
* a neighbour at minimum spacing).
cwire_ph1 ph1 vss 40f
cwire_ph1b ph1b vss 40f
cwire_ph2 ph2 vss 40f
cwire_ph2b ph2b vss 40f

* MODULATOR
* The detector model of the chain: 10 kOhm at 1 mV, its source grounded. The
* outputs carry gm_in's gates and wire.
vdet det 0 1m
rdet det inp 10k
xmod inp vss modp modn ph1 ph1b ph2 ph2b vddd vss modulator
cgate_modp modp vss 0.5p
cgate_modn modn vss 0.5p

* DEMODULATOR
* Inputs at vcm, outputs into the 2 MOhm Sallen-Key input.
xdem vcm vcm demp demn ph1 ph1b ph2 ph2b vddd vss demodulator
rlpf_p demp vcm 2meg
rlpf_n demn vcm 2meg
cin_demp demp vss 0.2p
cin_demn demn vss 0.2p

.csparam half={vddd/2}
.csparam low={0.1*vddd}

.control
save enable range_request range en lpf_rst ready cal_en ph1 ph2
option trtol=1
tran 5n 920u 0 10n

* FIRST WAKE-UP, LOW RANGE
meas tran t_enable when v(enable)=half rise=1
meas tran t_en when v(en)=half rise=1
meas tran t_lpf when v(lpf_rst)=half fall=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_cal_end when v(cal_en)=half fall=1
let en_us = (t_en - t_enable) * 1e6
let lpf_rst_us = (t_lpf - t_enable) * 1e6
let ready_us = (t_ready - t_enable) * 1e6
let cal_us = (t_cal_end - t_en) * 1e6

* RANGE REQUEST
meas tran t_request when v(range_request)=half rise=1
meas tran t_drop when v(ready)=half fall=1
meas tran t_range when v(range)=half rise=1
meas tran t_lpf_range when v(lpf_rst)=half rise=1 from=444u
let ready_drop_ns = (t_drop - t_request) * 1e9
let range_us = (t_range - t_request) * 1e6
let lpf_range_us = (t_lpf_range - t_request) * 1e6

* ENABLE DROPPED
meas tran t_disable when v(enable)=half fall=1
meas tran t_off when v(en)=half fall=1
meas tran t_range_off when v(range)=half fall=1
let off_ns = (t_off - t_disable) * 1e9
let range_off_ns = (t_range_off - t_disable) * 1e9

* SECOND WAKE-UP, HIGH RANGE REQUESTED
meas tran t_enable2 when v(enable)=half rise=2
meas tran t_en2 when v(en)=half rise=2
meas tran t_range2 when v(range)=half rise=2
meas tran t_lpf2 when v(lpf_rst)=half fall=2
meas tran t_ready2 when v(ready)=half rise=2
let en2_us = (t_en2 - t_enable2) * 1e6
let range2_us = (t_range2 - t_enable2) * 1e6
let lpf_rst2_us = (t_lpf2 - t_enable2) * 1e6
let ready2_us = (t_ready2 - t_enable2) * 1e6

* PHASE GAPS
* From the old phase falling through 10% of vddd to the new one rising through
* it, on the nfet lines, since the pfets of both banks have no channel at the
* detector's level or at vcm.
meas tran t_ph1_fall when v(ph1)=low fall=10
meas tran t_ph2_rise when v(ph2)=low rise=10
meas tran t_ph2_fall when v(ph2)=low fall=10
meas tran t_ph1_rise when v(ph1)=low rise=11
let gap12_ns = (t_ph2_rise - t_ph1_fall) * 1e9
let gap21_ns = (t_ph1_rise - t_ph2_fall) * 1e9

* PHASES WHILE EN IS LOW AND ON RESUMING
* en rises just after a clock edge with clk high, so ph2 must stay low until
* ph1's first pulse ends.
meas tran ph1_idle max v(ph1) from=0 to=19.9u
meas tran ph2_idle max v(ph2) from=0 to=19.9u
meas tran ph1_off max v(ph1) from=464.1u to=489.9u
meas tran ph2_off max v(ph2) from=464.1u to=489.9u
meas tran t_ph1_resume when v(ph1)=low rise=1 from=489.9u
meas tran ph2_resume max v(ph2) from=489.9u to=492.4u
let before = (ph1_idle + ph2_idle + abs(ph1_idle - ph2_idle)) / 2
let after = (ph1_off + ph2_off + abs(ph1_off - ph2_off)) / 2
let phase_idle_v = (before + after + abs(before - after)) / 2
let resume_ns = (t_ph1_resume - t_en2) * 1e9
let ph2_resume_v = ph2_resume

print en_us lpf_rst_us ready_us cal_us ready_drop_ns range_us lpf_range_us off_ns range_off_ns
print en2_us range2_us lpf_rst2_us ready2_us
print gap12_ns gap21_ns phase_idle_v resume_ns ph2_resume_v
.endc
.end

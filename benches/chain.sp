cuechop chain: whole channel with the sequencer acting, 1 mV detector level

.include cells/gm.spice
.include cells/gm_in.spice
.include cells/biquad_in.spice
.include cells/biquad.spice
.include cells/modulator.spice
.include cells/demodulator.spice
.include cells/range_mux.spice
.include cells/chopclk.spice
.include cells/lpf_ota.spice
.include cells/lowpass.spice
.include cells/bias.spice
.include cells/channel.spice
.include cells/cuechop.spice

* SUPPLIES
* The channel comes up in power-down, then enable rises between two clock edges.
vvdda vdda 0 pwl(0 0 2u {vdd})
vvddd vddd 0 pwl(0 0 2u {vddd})
vbench vbench 0 pwl(0 0 2u {vddd})

* DETECTOR
* A 10 kOhm Thevenin source whose ground is the detector's grounded source.
vdet det 0 1m
rdet det inp 10k

* CLOCK THROUGH A KIT INVERTER
vclk clk_src 0 pulse(0 {vddd} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2

* CHIP REQUESTS
venable enable 0 pwl(0 0 31.25u 0 31.26u {vddd})
vrequest range_request 0 pwl(0 0 1u 0 2u {vddd})

* SEQUENCER
* d_cosim gives a vector port's bits most significant first.
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aseq_in [clk vbench enable range_request dout_a dout_b]
+ [d_clk d_rst_n d_enable d_range_request d_dout_a d_dout_b] seq_in
aseq [d_clk d_rst_n d_enable d_range_request d_dout_a d_dout_b]
+ [d_en d_lpf_rst d_range d_ready d_cal_en d_cal_pol d_cal_clr d_cal_store d_cal_strobe
+ d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0] seq_logic
aseq_out [d_en d_lpf_rst d_range d_ready d_cal_en d_cal_pol d_cal_clr d_cal_store d_cal_strobe
+ d_trim_a4 d_trim_a3 d_trim_a2 d_trim_a1 d_trim_a0 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0]
+ [en_raw lpf_rst_raw range_raw ready_raw cal_en_raw cal_pol_raw cal_clr_raw cal_store_raw cal_strobe_raw
+ trim_a4_raw trim_a3_raw trim_a2_raw trim_a1_raw trim_a0_raw trim_b4_raw trim_b3_raw trim_b2_raw trim_b1_raw trim_b0_raw] seq_out

* KIT BUFFERS INTO THE IP
xbuf_en en_raw 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xbuf_lpf lpf_rst_raw 0 0 vbench vbench lpf_rst sky130_fd_sc_hd__buf_2
xbuf_range range_raw 0 0 vbench vbench range sky130_fd_sc_hd__buf_2
xbuf_ready ready_raw 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
xbuf_cal_en cal_en_raw 0 0 vbench vbench cal_en sky130_fd_sc_hd__buf_2
xbuf_cal_pol cal_pol_raw 0 0 vbench vbench cal_pol sky130_fd_sc_hd__buf_2
xbuf_cal_clr cal_clr_raw 0 0 vbench vbench cal_clr sky130_fd_sc_hd__buf_2
xbuf_cal_store cal_store_raw 0 0 vbench vbench cal_store sky130_fd_sc_hd__buf_2
xbuf_cal_strobe cal_strobe_raw 0 0 vbench vbench cal_strobe sky130_fd_sc_hd__buf_2
xbuf_trim_a0 trim_a0_raw 0 0 vbench vbench trim_a0 sky130_fd_sc_hd__buf_2
xbuf_trim_a1 trim_a1_raw 0 0 vbench vbench trim_a1 sky130_fd_sc_hd__buf_2
xbuf_trim_a2 trim_a2_raw 0 0 vbench vbench trim_a2 sky130_fd_sc_hd__buf_2
xbuf_trim_a3 trim_a3_raw 0 0 vbench vbench trim_a3 sky130_fd_sc_hd__buf_2
xbuf_trim_a4 trim_a4_raw 0 0 vbench vbench trim_a4 sky130_fd_sc_hd__buf_2
xbuf_trim_b0 trim_b0_raw 0 0 vbench vbench trim_b0 sky130_fd_sc_hd__buf_2
xbuf_trim_b1 trim_b1_raw 0 0 vbench vbench trim_b1 sky130_fd_sc_hd__buf_2
xbuf_trim_b2 trim_b2_raw 0 0 vbench vbench trim_b2 sky130_fd_sc_hd__buf_2
xbuf_trim_b3 trim_b3_raw 0 0 vbench vbench trim_b3 sky130_fd_sc_hd__buf_2
xbuf_trim_b4 trim_b4_raw 0 0 vbench vbench trim_b4 sky130_fd_sc_hd__buf_2

* CHANNEL
xdut inp 0 outp outn clk en lpf_rst range trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal_en cal_pol cal_clr cal_store cal_strobe dout_a dout_b
+ vcm vdda vddd 0 cuechop

* OUTPUT LOAD
* The largest load of the datasheet on each output: 20 pF to vss and
* 500 kOhm to vcm.
cloadp outp 0 20p
cloadn outn 0 20p
rloadp outp vcm 500k
rloadn outn vcm 500k

* d_cosim sets trtol to 1 for the whole deck. xtrtol raises it to 3 only,
* because at 5 and above ngspice rejected steps across clock edges that the
* Icarus image had already passed, and the shim printed time reversal errors.
.option klu xtrtol=3

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn det enable en lpf_rst ready vvdda#branch vvddd#branch vcm cal_en cal_clr xdut.xch.sap xdut.xch.san xdut.xch.sbp xdut.xch.sbn trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4
tran 100n 500u
rusage all
let vout = v(outp) - v(outn)
let vin = v(det)
let isupply = -(i(vvdda) + i(vvddd))
let enable = v(enable)
let ready = v(ready)
let en_out = v(en)
let lpf_rst_out = v(lpf_rst)
let cal = v(cal_en)
let clear = v(cal_clr)
let common = v(vcm)
let held_a = v(xdut.xch.sap) - v(xdut.xch.san)
let held_b = v(xdut.xch.sbp) - v(xdut.xch.sbn)
let a0 = v(trim_a0)
let a1 = v(trim_a1)
let a2 = v(trim_a2)
let a3 = v(trim_a3)
let a4 = v(trim_a4)
let b0 = v(trim_b0)
let b1 = v(trim_b1)
let b2 = v(trim_b2)
let b3 = v(trim_b3)
let b4 = v(trim_b4)
wrdata chain.dat vout vin isupply enable ready en_out lpf_rst_out cal clear common held_a held_b a0 a1 a2 a3 a4 b0 b1 b2 b3 b4
.endc
.end

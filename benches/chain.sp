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
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aseq_in [clk vbench enable range_request] [d_clk d_rst_n d_enable d_range_request] seq_in
aseq [d_clk d_rst_n d_enable d_range_request] [d_en d_lpf_rst d_range d_ready] seq_logic
aseq_out [d_en d_lpf_rst d_range d_ready] [en_raw lpf_rst_raw range_raw ready_raw] seq_out

* KIT BUFFERS INTO THE IP
xbuf_en en_raw 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xbuf_lpf lpf_rst_raw 0 0 vbench vbench lpf_rst sky130_fd_sc_hd__buf_2
xbuf_range range_raw 0 0 vbench vbench range sky130_fd_sc_hd__buf_2
xbuf_ready ready_raw 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2

* CHANNEL
xdut inp 0 outp outn clk en lpf_rst range vcm vdda vddd 0 cuechop

* OUTPUT LOAD
* The largest load of the datasheet on each output: 20 pF to vss and
* 500 kOhm to vcm.
cloadp outp 0 20p
cloadn outn 0 20p
rloadp outp vcm 500k
rloadn outn vcm 500k

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn det enable en lpf_rst ready vvdda#branch vvddd#branch
tran 20n 700u
let vout = v(outp) - v(outn)
let vin = v(det)
let isupply = -(i(vvdda) + i(vvddd))
let enable = v(enable)
let ready = v(ready)
let en_out = v(en)
let lpf_rst_out = v(lpf_rst)
wrdata chain.dat vout vin isupply enable ready en_out lpf_rst_out
.endc
.end

cuechop logic probe: sequencer by d_cosim, clock phases and modulator

.include ../cells/chopclk.spice
.include ../cells/modulator.spice

.param vdd=1.8 vddd=1.8

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* CLOCK THROUGH A KIT INVERTER
vclk clk_src 0 pulse(0 {vddd} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src vss vss vddd vddd clk sky130_fd_sc_hd__inv_2

* CHIP REQUESTS
venable enable 0 pwl(0 0 12u 0 12.001u {vddd} 364u {vddd} 364.001u 0)
vrequest range_request 0 pwl(0 0 344u 0 344.001u {vddd})

* SEQUENCER
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
aseq_in [clk vddd enable range_request] [d_clk d_rst_n d_enable d_range_request] seq_in
aseq [d_clk d_rst_n d_enable d_range_request] [d_en d_lpf_rst d_range d_ready] seq_logic
aseq_out [d_en d_lpf_rst d_range d_ready] [en_raw lpf_rst_raw range_raw ready_raw] seq_out

* OUTPUT BUFFERS
xbuf_en en_raw vss vss vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_lpf lpf_rst_raw vss vss vddd vddd lpf_rst sky130_fd_sc_hd__buf_2
xbuf_range range_raw vss vss vddd vddd range sky130_fd_sc_hd__buf_2
xbuf_ready ready_raw vss vss vddd vddd ready sky130_fd_sc_hd__buf_2

* CLOCK PHASES AND MODULATOR
xclk clk en ph1 ph1b ph2 ph2b vddd vss chopclk
vdet det 0 1m
rdetp det inp 5k
rdetn inn 0 5k
xmod inp inn modp modn ph1 ph1b ph2 ph2b vddd vss modulator

* NEXT-STAGE STAND-IN
* gm_in's gate capacitance and the phase lines of the demodulator.
cload_modp modp vss 50f
cload_modn modn vss 50f
cload_ph1 ph1 vss 30f
cload_ph1b ph1b vss 30f
cload_ph2 ph2 vss 30f
cload_ph2b ph2b vss 30f

.csparam half={vddd/2}

.control
save enable range_request range en lpf_rst ready ph1 ph2 ph1b ph2b modp modn
tran 5n 368u
meas tran t_enable when v(enable)=half rise=1
meas tran t_en when v(en)=half rise=1
meas tran t_lpf when v(lpf_rst)=half fall=1
meas tran t_ready when v(ready)=half rise=1
meas tran t_disable when v(enable)=half fall=1
meas tran t_request when v(range_request)=half rise=1
meas tran t_drop when v(ready)=half fall=1
meas tran t_range when v(range)=half rise=1
meas tran t_off when v(en)=half fall=1
meas tran t_ph1_fall when v(ph1)=half fall=10
meas tran t_ph2_rise when v(ph2)=half rise=10
meas tran t_ph2_fall when v(ph2)=half fall=10
meas tran t_ph1_rise when v(ph1)=half rise=11
meas tran ph1_before max v(ph1) from=0 to=9u
meas tran ph2_after max v(ph2) from=365u to=368u
meas tran vmod_on avg v(modp) from=200u to=300u
let en_us = (t_en - t_enable)*1e6
let lpf_rst_us = (t_lpf - t_enable)*1e6
let ready_us = (t_ready - t_enable)*1e6
let ready_drop_ns = (t_drop - t_request)*1e9
let range_us = (t_range - t_request)*1e6
let off_ns = (t_off - t_disable)*1e9
let gap12_ns = (t_ph2_rise - t_ph1_fall)*1e9
let gap21_ns = (t_ph1_rise - t_ph2_fall)*1e9
print en_us lpf_rst_us ready_us ready_drop_ns range_us off_ns gap12_ns gap21_ns ph1_before ph2_after
.endc
.end

model check: high-range gain of the whole channel at 1 mV on transistors
.include $ROOT/benches/calibration.inc

* SUPPLIES
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}

* DETECTOR
vdet det 0 dc 1m
rdet det inp 10k

* CLOCK THROUGH A KIT INVERTER
vclk clk_src 0 pulse(0 {vddd} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* CONTROL THROUGH KIT BUFFERS
* Awake in the high range, low-pass held while the sections
* are calibrated and released after.
xbuf_en vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
vlpf lpf_src 0 dc {vddd * cal}
xbuf_lpf lpf_src 0 0 vddd vddd lpf_rst sky130_fd_sc_hd__buf_2
xbuf_range vddd 0 0 vddd vddd range sky130_fd_sc_hd__buf_2

* CHANNEL
xdut inp 0 outp outn clk en lpf_rst range trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal_en cal_pol cal_clr cal_store cal_strobe dout_a dout_b
+ vcm vdda vddd 0 cuechop

* OUTPUT LOAD
cloadp outp 0 20p
cloadn outn 0 20p
rloadp outp vcm 500k
rloadn outn vcm 500k

.option klu

.control
save xdut.xch.demp xdut.xch.demn dout_a dout_b vddd
.include $ROOT/benches/calibration.ctl

* The demodulator's mean over six chopper cycles after six of warm-up. With
* no mismatch the demodulator gives 60 uV at 0 mV (tt), 0.08% of its output
* at 1 mV, so no run at 0 mV is made. The low-pass's DC gain comes from the
* .ac deck.
tran 100n 60u
meas tran dem1p avg v(xdut.xch.demp) from=30u to=60u
meas tran dem1n avg v(xdut.xch.demn) from=30u to=60u
let dem_gain = (dem1p - dem1n) / 1m
print dem_gain
.endc
.end

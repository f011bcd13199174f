input offset and high-range gain of the whole channel, one mismatch sample a run

.include cells/biquad_in.spice
.include cells/biquad.spice
.include cells/lowpass.spice
.include cells/channel.spice
.include cells/cuechop.spice

* SUPPLIES
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}

* DETECTOR
vdet det 0 dc 0
rdet det inp 10k

* CLOCK THROUGH A KIT INVERTER
vclk clk_src 0 pulse(0 {vddd} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* CONTROL THROUGH KIT BUFFERS
* Awake in the high range, low-pass released.
xbuf_en vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_lpf 0 0 0 vddd vddd lpf_rst sky130_fd_sc_hd__buf_2
xbuf_range vddd 0 0 vddd vddd range sky130_fd_sc_hd__buf_2

* CHANNEL
xdut inp 0 outp outn clk en lpf_rst range vcm vdda vddd 0 cuechop

* OUTPUT LOAD
cloadp outp 0 20p
cloadn outn 0 20p
rloadp outp vcm 500k
rloadn outn vcm 500k

.control
save xdut.xch.demp xdut.xch.demn outp outn
op
let lpf_offset_v = (v(outp) - v(outn)) - (v(xdut.xch.demp) - v(xdut.xch.demn))

* Ten chopper cycles of warm-up, then ten averaged, at 0 mV and at 1 mV.
tran 20n 100u
meas tran dem0p avg v(xdut.xch.demp) from=50u to=100u
meas tran dem0n avg v(xdut.xch.demn) from=50u to=100u
alter vdet dc = 1m
tran 20n 100u
meas tran dem1p avg v(xdut.xch.demp) from=50u to=100u
meas tran dem1n avg v(xdut.xch.demn) from=50u to=100u

let dem0 = tran1.dem0p - tran1.dem0n
let dem1 = dem1p - dem1n
let gain = (dem1 - dem0) / 1m
let gain_db = 20 * log10(gain)
let offset_uv = (dem0 + op1.lpf_offset_v) / gain * 1e6
let lpf_offset_mv = op1.lpf_offset_v * 1e3
let dem_offset_mv = dem0 * 1e3
print gain_db offset_uv lpf_offset_mv dem_offset_mv
.endc
.end

input offset and high-range gain of the whole channel, one mismatch sample a run

.include cells/biquad_in.spice
.include cells/biquad.spice
.include cells/lowpass.spice
.include cells/channel.spice
.include cells/cuechop.spice
.include $ROOT/benches/calibration.inc

* SUPPLIES
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}

* DETECTOR
vdet det 0 dc 0 ac 1 pwl(0 0 50u 0 50.1u 1m)
rdet det inp 10k

* CLOCK THROUGH A KIT INVERTER
* The clock stands still during the search, as the ac bench's phases do,
* because its edges took most of the search's time steps.
vclk clk_src 0 pulse(0 {vddd * (1 - cal)} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2

* CONTROL THROUGH KIT BUFFERS
* Awake in the high range, low-pass held while the sections are calibrated
* and released after.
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
save dout_a dout_b vddd
let lpf_offset_v = 0
let dem0 = 0

* CODES
* Each sample runs its own search, so its codes take its own mismatch.
.include $ROOT/benches/calibration.ctl
save xdut.xch.demp xdut.xch.demn outp outn
op
let lpf_offset_v = (v(outp) - v(outn)) - (v(xdut.xch.demp) - v(xdut.xch.demn))

* CENTRES WITH THE CODES FOUND
* The clock rests at its first level in the operating point, so the
* modulator and demodulator hold one phase, as in the ac bench.
save xdut.xch.modp xdut.xch.modn xdut.xch.sap xdut.xch.san xdut.xch.sbp xdut.xch.sbn xdut.xch.muxp xdut.xch.muxn
ac dec 100 10k 10meg
let amp = db((v(xdut.xch.muxp) - v(xdut.xch.muxn)) / (v(xdut.xch.modp) - v(xdut.xch.modn)))
let gain_a = db((v(xdut.xch.sap) - v(xdut.xch.san)) / (v(xdut.xch.modp) - v(xdut.xch.modn)))
let gain_b = db((v(xdut.xch.sbp) - v(xdut.xch.sbn)) / (v(xdut.xch.sap) - v(xdut.xch.san)))
.include $ROOT/benches/centres.ctl
print f0_khz f0_a_khz f0_b_khz

* One transient, with the detector stepped from 0 to 1 mV halfway. Six
* chopper cycles of warm-up and four averaged at 0 mV, then five of settling
* and five averaged at 1 mV.
tran 100n 100u
meas tran dem0p avg v(xdut.xch.demp) from=30u to=50u
meas tran dem0n avg v(xdut.xch.demn) from=30u to=50u
meas tran dem1p avg v(xdut.xch.demp) from=75u to=100u
meas tran dem1n avg v(xdut.xch.demn) from=75u to=100u
let dem0 = dem0p - dem0n
let dem1 = dem1p - dem1n
let gain = (dem1 - dem0) / 1m
let gain_db = 20 * log10(gain)
let offset_uv = (dem0 + lpf_offset_v) / gain * 1e6
let lpf_offset_mv = lpf_offset_v * 1e3
let dem_offset_mv = dem0 * 1e3
print gain_db offset_uv lpf_offset_mv dem_offset_mv
.endc
.end

low-pass wake-up from reset, power-down and active current, follower offset

.include cells/bias.spice
.include cells/demodulator.spice
.include cells/lpf_ota.spice
.include cells/lowpass.spice

* SUPPLIES
* The low-pass has its own supply source to read its current.
vvdda vdda 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vdd})
vvddd vddd 0 pwl(0 0 2u {vddd})

* ENABLE AND RESET THROUGH KIT BUFFERS
* Power-down until 25 us, then reset for 40 us as the sequencer does.
ven en_raw 0 pwl(0 0 25u 0 25.002u {vddd})
vrst rst_raw 0 pwl(0 0 2u {vddd} 65u {vddd} 65.002u 0)
xbuf_en en_raw 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_rst rst_raw 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* BIAS
xbias en vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* DEMODULATED SIGNAL
* 80 mV differential at vcm, the high range's output at 1 mV, through the
* demodulator held on its straight phase.
vsigp sigp vcm dc 0.04
vsign sign vcm dc -0.04
vph1 ph1 0 dc {vddd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vddd}
xdem sigp sign demp demn ph1 ph1b ph2 ph2b vddd 0 demodulator

* LOW-PASS WITH THE LARGEST OUTPUT LOAD
xlpf demp demn outp outn rst vcm vbp en vddl 0 lowpass
cloadp outp 0 20p
cloadn outn 0 20p
rloadp outp vcm 500k
rloadn outn vcm 500k

.control
save outp outn sigp sign vcm vvddl#branch
tran 0.2u 600u 0 0.5u
let vout = v(outp) - v(outn)
let ilpf = -i(vvddl)
meas tran vout_final avg vout from=580u to=600u
meas tran ipd avg ilpf from=10u to=20u
meas tran iactive avg ilpf from=580u to=600u
meas tran outp_final avg v(outp) from=580u to=600u
meas tran sigp_final avg v(sigp) from=580u to=600u
let settle_error = abs(vout / vout_final - 1)
meas tran t_settled when settle_error=0.01 cross=last
let lpf_settle_us = (t_settled - 65u) * 1e6
let lpf_wake_us = (t_settled - 25u) * 1e6
let lpf_pd_na = ipd * 1e9
let lpf_active_ua = iactive * 1e6
let lpf_offset_mv = (outp_final - sigp_final) * 1e3
let lpf_gain = vout_final / 0.08
print lpf_settle_us lpf_wake_us lpf_pd_na lpf_active_ua lpf_offset_mv lpf_gain
.endc

.end

biquad_alone: section B by itself, driven from vcm and loaded by the range mux, demodulator and low-pass

.include cells/bias.spice
.include cells/range_mux.spice
.include cells/demodulator.spice
.include cells/lpf_ota.spice
.include cells/lowpass.spice

* SUPPLIES AND BIAS
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}
xbias vddd vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* INPUT
* A differential source on vcm through 10 kOhm on each side.
vsp srcp vcm dc 0 ac 0.5
vsn vcm srcn dc 0 ac 0.5
rsp srcp inp 10k
rsn srcn inn 10k

* SECTION B
* Tuning code 16 unless set (--at code=0,31), calibration switches open,
* holds at vcm.
.param code = 16
vt0 t0 0 dc {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 t1 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 dc {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcal cal 0 dc 0
vclr clr 0 dc 0
xsb inp inn sbp sbn sbclp sbcln vcm vbp vddd t0 t1 t2 t3 t4 cal clr vcm vcm vdda 0 biquad
cwire_sbp sbp 0 5f
cwire_sbn sbn 0 5f

* LOAD AS IN THE CHANNEL
* High range with the phases held straight, section A's side of the mux on vcm.
vph1 ph1 0 dc {vddd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vddd}
xmux vcm vcm sbp sbn muxp muxn vddd vdda 0 range_mux
xdem muxp muxn demp demn ph1 ph1b ph2 ph2b vddd 0 demodulator
xlpf demp demn outp outn 0 vcm vbp vddd vdda 0 lowpass

.control
save inp inn sbp sbn
ac dec 200 10k 10meg
let gain = db((v(sbp) - v(sbn)) / (v(inp) - v(inn)))

* CENTRE AND Q FROM THE HALF-POWER POINTS
meas ac peak_db max gain
let edge = peak_db - 3.0103
meas ac low when gain=edge rise=1
meas ac high when gain=edge fall=1
let f0_khz = sqrt(low * high) / 1e3
let q = sqrt(low * high) / (high - low)
print peak_db f0_khz q
.endc
.end

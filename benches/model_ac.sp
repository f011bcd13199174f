model parameters: each section, the front end and the low-pass in place, .ac
.include $ROOT/benches/calibration.inc

* SUPPLIES AND BIAS
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}
xbias vddd vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* HELD PHASES
* Both switch banks sit on their straight phase.
vph1 ph1 0 dc {vddd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vddd}

* DETECTOR
vdet det 0 dc 0 ac 1
rdet det inp 10k

* CHANNEL FROM MODULATOR TO LOW-PASS
xmod inp 0 modp modn ph1 ph1b ph2 ph2b vddd 0 modulator
xta trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 ta0 ta1 ta2 ta3 ta4 vdda 0 trim_driver
xtb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 tb0 tb1 tb2 tb3 tb4 vdda 0 trim_driver
xsa modp modn sap san clpa clna vcm vbp vddd ta0 ta1 ta2 ta3 ta4 cal_en cal_clr hpa hna vdda 0 biquad_in
xsb sap san sbp sbn clpb clnb vcm vbp vddd tb0 tb1 tb2 tb3 tb4 cal_en cal_clr hpb hnb vdda 0 biquad
xtune cal_en cal_pol cal_store cal_strobe clpa clna sap san clpb clnb sbp sbn hpa hna hpb hnb dout_a dout_b vdda vddd 0 tuner
xmux sap san sbp sbn muxp muxn vddd vdda 0 range_mux
xdem muxp muxn demp demn ph1 ph1b ph2 ph2b vddd 0 demodulator
xlpf demp demn outp outn 0 vcm vbp vddd vdda 0 lowpass
cloadp outp 0 20p
cloadn outn 0 20p
rloadp outp vcm 500k
rloadn outn vcm 500k

* LOW-PASS ALONE
* A second low-pass with its own bias, driven at vcm through a held
* demodulator, so that its DC gain is not the ratio of two near-zero
* responses of the band-pass chain.
xbias2 vddd vbp2 vcm2 vdda 0 bias
cwire_vbp2 vbp2 0 150f
vsigp sigp vcm2 dc 0 ac 0.5
vsign sign vcm2 dc 0 ac -0.5
xdem2 sigp sign lpinp lpinn ph1 ph1b ph2 ph2b vddd 0 demodulator
xlpf2 lpinp lpinn lpoutp lpoutn 0 vcm2 vbp2 vddd vdda 0 lowpass
cloadp2 lpoutp 0 20p
cloadn2 lpoutn 0 20p
rloadp2 lpoutp vcm2 500k
rloadn2 lpoutn vcm2 500k

.control
save dout_a dout_b vddd
.include $ROOT/benches/calibration.ctl
save det modp modn sap san sbp sbn muxp muxn lpoutp lpoutn sigp sign

* SECTIONS
* Each centre is the geometric mean of its half-power points, and Q is that
* centre over the bandwidth, as in the AC amplifier bench.
ac dec 200 10k 10meg
let gain_a = db((v(sap) - v(san)) / (v(modp) - v(modn)))
let gain_b = db((v(sbp) - v(sbn)) / (v(sap) - v(san)))
meas ac peak_a_db max gain_a
meas ac peak_b_db max gain_b
let edge_a = peak_a_db - 3.0103
let edge_b = peak_b_db - 3.0103
meas ac low_a when gain_a=edge_a rise=1
meas ac high_a when gain_a=edge_a fall=1
meas ac low_b when gain_b=edge_b rise=1
meas ac high_b when gain_b=edge_b fall=1
let f0_a_hz = sqrt(low_a * high_a)
let f0_b_hz = sqrt(low_b * high_b)
let q_a = f0_a_hz / (high_a - low_a)
let q_b = f0_b_hz / (high_b - low_b)
let gain_a_vv = 10^(peak_a_db / 20)
let gain_b_vv = 10^(peak_b_db / 20)
print f0_a_hz q_a gain_a_vv f0_b_hz q_b gain_b_vv

* FRONT END AT THE CHOPPING FREQUENCY
* The detector and the closed modulator switch into section A's gates act as
* one pole, found from the phase at 200 kHz.
ac lin 1 200k 200k
let front = (v(modp) - v(modn)) / v(det)
let front_re = real(front)
let front_im = imag(front)
print front_re front_im

* LOW-PASS
* fc is where the phase crosses -90 degrees, and Q is the gain there over
* the DC gain.
ac dec 100 1 200k
let lpf = (v(lpoutp) - v(lpoutn)) / (v(sigp) - v(sign))
let lpf_db = db(lpf)
let lpf_phase = cph(lpf) * 180 / pi
meas ac lpf_dc_db find lpf_db at=1
meas ac fc_lpf_hz when lpf_phase=-90 fall=1
meas ac lpf_fc_db find lpf_db when lpf_phase=-90 fall=1
let gain_lpf = 10^(lpf_dc_db / 20)
let q_lpf = 10^((lpf_fc_db - lpf_dc_db) / 20)

print fc_lpf_hz q_lpf gain_lpf
.endc
.end

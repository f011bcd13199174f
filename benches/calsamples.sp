calsamples: centres of both band-pass sections with the codes their own search finds

.include cells/biquad_in.spice
.include cells/biquad.spice
.include $ROOT/benches/calibration.inc

* SUPPLIES AND BIAS
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}
xbias vddd vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* HELD PHASES
vph1 ph1 0 dc {vddd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vddd}

* DETECTOR AND MODULATOR
* The modulator stays on its straight phase. Without it, with the detector's
* 10 kOhm on each input, section A's search found code 6 where the ac bench
* finds 7 at tt.
vdet det 0 dc 0 ac 1
rdet det inp 10k
xmod inp 0 modp modn ph1 ph1b ph2 ph2b vddd 0 modulator

* SECTIONS, TUNER AND RANGE MUX
xta trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 ta0 ta1 ta2 ta3 ta4 vdda 0 trim_driver
xtb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 tb0 tb1 tb2 tb3 tb4 vdda 0 trim_driver
xsa modp modn sap san clpa clna vcm vbp vddd ta0 ta1 ta2 ta3 ta4 cal_en cal_clr hpa hna vdda 0 biquad_in
xsb sap san sbp sbn clpb clnb vcm vbp vddd tb0 tb1 tb2 tb3 tb4 cal_en cal_clr hpb hnb vdda 0 biquad
xtune cal_en cal_pol cal_store cal_strobe clpa clna sap san clpb clnb sbp sbn hpa hna hpb hnb dout_a dout_b vdda vddd 0 tuner
xmux sap san sbp sbn muxp muxn vddd vdda 0 range_mux

.control
save dout_a dout_b vddd
.include $ROOT/benches/calibration.ctl
save sap san sbp sbn muxp muxn modp modn
ac dec 100 10k 10meg
let amp = db((v(muxp) - v(muxn)) / (v(modp) - v(modn)))
let gain_a = db((v(sap) - v(san)) / (v(modp) - v(modn)))
let gain_b = db((v(sbp) - v(sbn)) / (v(sap) - v(san)))

* CENTRES
* Each centre is the geometric mean of its half-power points, as in the ac
* bench.
meas ac peak_db max amp
meas ac peak_a_db max gain_a
meas ac peak_b_db max gain_b
let edge = peak_db - 3.0103
let edge_a = peak_a_db - 3.0103
let edge_b = peak_b_db - 3.0103
meas ac low when amp=edge rise=1
meas ac high when amp=edge fall=1
meas ac low_a when gain_a=edge_a rise=1
meas ac high_a when gain_a=edge_a fall=1
meas ac low_b when gain_b=edge_b rise=1
meas ac high_b when gain_b=edge_b fall=1

let f0_khz = sqrt(low * high) / 1e3
let f0_a_khz = sqrt(low_a * high_a) / 1e3
let f0_b_khz = sqrt(low_b * high_b) / 1e3
print f0_khz f0_a_khz f0_b_khz
.endc
.end

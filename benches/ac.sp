ac amplifier: both band-pass sections between the held modulator and the demodulator

.include cells/biquad_in.spice
.include cells/biquad.spice
.include cells/lowpass.spice
.include $ROOT/benches/calibration.inc

* CLOCK DUTY OF THE SEARCH
* The search's falling-edge events, and so the CL reset between its two
* integrations, move with the clock's duty.
.param duty=0.5 high_time={duty * period}

* SUPPLIES AND BIAS
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}
xbias vddd vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* HELD PHASES
* The modulator and demodulator sit on their straight phase.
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

.control
save dout_a dout_b vddd
save sap san sbp sbn muxp muxn modp modn

* CENTRES AT THE MID CODE
* The deck starts at code 16 with the tuner in power-down, as the channel
* does before its search.
ac dec 100 10k 10meg
let amp_mid = db((v(muxp) - v(muxn)) / (v(modp) - v(modn)))
let gain_a_mid = db((v(sap) - v(san)) / (v(modp) - v(modn)))
let gain_b_mid = db((v(sbp) - v(sbn)) / (v(sap) - v(san)))
meas ac peak_mid_db max amp_mid
meas ac peak_a_mid_db max gain_a_mid
meas ac peak_b_mid_db max gain_b_mid
let edge_mid = peak_mid_db - 3.0103
let edge_a_mid = peak_a_mid_db - 3.0103
let edge_b_mid = peak_b_mid_db - 3.0103
meas ac low_mid when amp_mid=edge_mid rise=1
meas ac high_mid when amp_mid=edge_mid fall=1
meas ac low_a_mid when gain_a_mid=edge_a_mid rise=1
meas ac high_a_mid when gain_a_mid=edge_a_mid fall=1
meas ac low_b_mid when gain_b_mid=edge_b_mid rise=1
meas ac high_b_mid when gain_b_mid=edge_b_mid fall=1
let f0_mid_khz = sqrt(low_mid * high_mid) / 1e3
let f0_a_mid_khz = sqrt(low_a_mid * high_a_mid) / 1e3
let f0_b_mid_khz = sqrt(low_b_mid * high_b_mid) / 1e3
let q_a_mid = sqrt(low_a_mid * high_a_mid) / (high_a_mid - low_a_mid)
print f0_mid_khz f0_a_mid_khz f0_b_mid_khz q_a_mid

* The search keeps its codes in the constant plot, which must be current.
setplot const
.include $ROOT/benches/calibration.ctl
ac dec 100 10k 10meg
let amp = db((v(muxp) - v(muxn)) / (v(modp) - v(modn)))
let gain_a = db((v(sap) - v(san)) / (v(modp) - v(modn)))
let gain_b = db((v(sbp) - v(sbn)) / (v(sap) - v(san)))

* PEAKS AND HALF-POWER POINTS
* Each centre is the geometric mean of its half-power points, exact for a
* second-order band-pass and finer than the frequency grid.
meas ac peak_db max amp
let edge = peak_db - 3.0103
meas ac low when amp=edge rise=1
meas ac high when amp=edge fall=1
meas ac peak_a_db max gain_a
meas ac peak_b_db max gain_b
let edge_a = peak_a_db - 3.0103
let edge_b = peak_b_db - 3.0103
meas ac low_a when gain_a=edge_a rise=1
meas ac high_a when gain_a=edge_a fall=1
meas ac low_b when gain_b=edge_b rise=1
meas ac high_b when gain_b=edge_b fall=1
meas ac amp_200k find amp at=200k
meas ac amp_2m find amp at=2meg

let f0_khz = sqrt(low * high) / 1e3
let f0_a_khz = sqrt(low_a * high_a) / 1e3
let f0_b_khz = sqrt(low_b * high_b) / 1e3
let q_a = sqrt(low_a * high_a) / (high_a - low_a)
let q_b = sqrt(low_b * high_b) / (high_b - low_b)
let reject_2mhz_db = amp_200k - amp_2m
* RESPONSE FOR THE DATASHEET PLOTS
set wr_singlescale
set wr_vecnames
let frequency = real(frequency)
wrdata ac_response.dat amp gain_a gain_b

print peak_db f0_khz f0_a_khz f0_b_khz peak_a_db peak_b_db q_a q_b amp_200k reject_2mhz_db
.endc
.end

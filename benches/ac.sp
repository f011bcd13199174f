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
* The deck starts at code 16, the search's first trial, with the tuner in
* power-down.
ac dec 100 10k 10meg
let amp = db((v(muxp) - v(muxn)) / (v(modp) - v(modn)))
let gain_a = db((v(sap) - v(san)) / (v(modp) - v(modn)))
let gain_b = db((v(sbp) - v(sbn)) / (v(sap) - v(san)))
.include $ROOT/benches/centres.ctl
let f0_mid_khz = f0_khz
let f0_a_mid_khz = f0_a_khz
let f0_b_mid_khz = f0_b_khz
let q_a_mid = q_a
print f0_mid_khz f0_a_mid_khz f0_b_mid_khz q_a_mid

* The search keeps its codes in the constant plot, which must be current.
setplot const
.include $ROOT/benches/calibration.ctl
ac dec 100 10k 10meg
let amp = db((v(muxp) - v(muxn)) / (v(modp) - v(modn)))
let gain_a = db((v(sap) - v(san)) / (v(modp) - v(modn)))
let gain_b = db((v(sbp) - v(sbn)) / (v(sap) - v(san)))
.include $ROOT/benches/centres.ctl
meas ac amp_200k find amp at=200k
meas ac amp_2m find amp at=2meg
let reject_2mhz_db = amp_200k - amp_2m
* RESPONSE FOR THE DATASHEET PLOTS
set wr_singlescale
set wr_vecnames
let frequency = real(frequency)
wrdata ac_response.dat amp gain_a gain_b

print peak_db f0_khz f0_a_khz f0_b_khz peak_a_db peak_b_db q_a q_b amp_200k reject_2mhz_db
.endc
.end

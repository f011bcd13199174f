noise at 200 kHz referred to the detector, modulator and demodulator held

.include cells/biquad_in.spice
.include cells/biquad.spice
.include cells/lowpass.spice

* ngspice has no periodic noise analysis and its devices make no noise in a
* transient. This is an estimate from .noise with the switches held on their
* straight phase, so each side's noise passes one modulator switch and the
* sections as they run at the chopping frequency.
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

* DETECTOR
* The source's own thermal noise is left out, as the specification asks.
vdet det 0 dc 0 ac 1
rdet det inp 10k noisy=0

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
.include $ROOT/benches/calibration.ctl
* Three points, the middle one at 200 kHz
noise v(muxp, muxn) vdet lin 3 190k 210k
setplot previous
let freq_khz = frequency[1] / 1e3
let vn_nv = inoise_spectrum[1] * 1e9
let out_nv = onoise_spectrum[1] * 1e9
print freq_khz vn_nv out_nv

* SPECTRUM FOR THE DATASHEET PLOTS
noise v(muxp, muxn) vdet dec 10 10k 10meg
setplot previous
set wr_singlescale
set wr_vecnames
let frequency = real(frequency)
let vn = inoise_spectrum
wrdata noise_spectrum.dat vn
.endc
.end

.subckt channel inp inn outp outn clk en lpf_rst range trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal_en cal_pol cal_clr cal_store cal_strobe dout_a dout_b
+ vcm vbp vdda vddd vss

* CLOCK PHASES
xclk clk en ph1 ph1b ph2 ph2b vddd vss chopclk

* MODULATOR
xmod inp inn modp modn ph1 ph1b ph2 ph2b vddd vss modulator

* SECTIONS
xta trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 ta0 ta1 ta2 ta3 ta4 vdda vss trim_driver
xtb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 tb0 tb1 tb2 tb3 tb4 vdda vss trim_driver
xsa modp modn sap san clpa clna vcm vbp en ta0 ta1 ta2 ta3 ta4 cal_en cal_clr hpa hna vdda vss biquad_in
xsb sap san sbp sbn clpb clnb vcm vbp en tb0 tb1 tb2 tb3 tb4 cal_en cal_clr hpb hnb vdda vss biquad

* CALIBRATION
xtune cal_en cal_pol cal_store cal_strobe clpa clna sap san clpb clnb sbp sbn hpa hna hpb hnb dout_a dout_b
+ vdda vddd vss tuner

* RANGE AND DEMODULATOR
xmux sap san sbp sbn muxp muxn range vdda vss range_mux
xdem muxp muxn demp demn ph1 ph1b ph2 ph2b vddd vss demodulator

* LOW-PASS AND OUTPUT
xlpf demp demn outp outn lpf_rst vcm vbp en vdda vss lowpass

* WIRE LOADS
* The phase lines run along the whole channel from the clock driver to both
* switch banks, about 300 um of metal 1 each, with a neighbour on one side.
* Each section's held levels run from the tuner to that section, about
* 400 um each.
cwire_ph1 ph1 vss 40f
cwire_ph1b ph1b vss 40f
cwire_ph2 ph2 vss 40f
cwire_ph2b ph2b vss 40f
cwire_sap sap vss 5f
cwire_san san vss 5f
cwire_sbp sbp vss 5f
cwire_sbn sbn vss 5f
cwire_hpa hpa vss 50f
cwire_hna hna vss 50f
cwire_hpb hpb vss 50f
cwire_hnb hnb vss 50f
.ends channel

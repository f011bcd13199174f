.subckt channel inp inn outp outn clk en lpf_rst range vcm vbp vdda vddd vss

* CLOCK PHASES
xclk clk en ph1 ph1b ph2 ph2b vddd vss chopclk

* MODULATOR
xmod inp inn modp modn ph1 ph1b ph2 ph2b vddd vss modulator

* SECTIONS
xsa modp modn sap san vcm vbp en vdda vss biquad_in
xsb sap san sbp sbn vcm vbp en vdda vss biquad

* RANGE AND DEMODULATOR
xmux sap san sbp sbn muxp muxn range vdda vss range_mux
xdem muxp muxn demp demn ph1 ph1b ph2 ph2b vddd vss demodulator

* LOW-PASS AND OUTPUT
xlpf demp demn outp outn lpf_rst vcm vbp en vdda vss lowpass

* WIRE LOADS
* The phase lines run along the whole channel from the clock driver to both
* switch banks, about 300 um of metal 1 each, with a neighbour on one side.
cwire_ph1 ph1 vss 40f
cwire_ph1b ph1b vss 40f
cwire_ph2 ph2 vss 40f
cwire_ph2b ph2b vss 40f
cwire_sap sap vss 5f
cwire_san san vss 5f
cwire_sbp sbp vss 5f
cwire_sbn sbn vss 5f
.ends channel

.subckt cuechop inp inn outp outn clk en lpf_rst range vcm vdda vddd vss
xbias en vbp vcm vdda vss bias
xch inp inn outp outn clk en lpf_rst range vcm vbp vdda vddd vss channel

* The bias line and vcm reach about twenty blocks across the channel, some
* 2 mm of metal each.
cwire_vbp vbp vss 150f
cwire_vcm vcm vss 150f
.ends cuechop

.subckt cuechop inp inn outp outn clk en lpf_rst range vcm vdda vddd vss
xbias en vbp vcm vdda vss bias
xch inp inn outp outn clk en lpf_rst range vcm vbp vdda vddd vss channel

* The bias line reaches every block's mirror across the channel.
cwire_vbp vbp vss 20f
.ends cuechop

.subckt cuechop inp inn outp outn clk en lpf_rst range trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal_en cal_pol cal_clr cal_store cal_strobe dout_a dout_b
+ vcm vdda vddd vss
xbias en vbp vcm vdda vss bias
xch inp inn outp outn clk en lpf_rst range trim_a0 trim_a1 trim_a2 trim_a3 trim_a4
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 cal_en cal_pol cal_clr cal_store cal_strobe dout_a dout_b
+ vcm vbp vdda vddd vss channel

* The bias line and vcm reach about twenty blocks across the channel, some
* 2 mm of metal each.
cwire_vbp vbp vss 150f
cwire_vcm vcm vss 150f
.ends cuechop

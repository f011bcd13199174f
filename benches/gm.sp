unit, wide and input transconductors alone: Gm, compression at 127 mV, output resistance, headroom

.include cells/bias.spice

.param fsig=200k vcmv={0.26*vdd}

vsup vdda 0 dc {vdd}
ven en 0 dc {vddd}
xbias en vbp vcmb vdda 0 bias
cwire_vbp vbp 0 150f
vcm vcm 0 dc {vcmv}

* LARGE SIGNAL, OUTPUTS HELD AT VCM
vlp inl_p vcm dc 0 sin(0 63.5m {fsig})
vln vcm inl_n dc 0 sin(0 63.5m {fsig})
xlarge inl_p inl_n ol_p ol_n vcm vbp en vdda 0 gm
vhlp ol_p vcm 0
vhln ol_n vcm 0

* SMALL SIGNAL, OUTPUTS HELD AT VCM
vsp ins_p vcm dc 0 sin(0 0.5m {fsig})
vsn vcm ins_n dc 0 sin(0 0.5m {fsig})
xsmall ins_p ins_n os_p os_n vcm vbp en vdda 0 gm
vhsp os_p vcm 0
vhsn os_n vcm 0

* FREE OUTPUTS, INPUTS AT VCM + 0.1 V
* Output resistance of one side from a differential test current, and the common mode that
* the cell's own loop sets.
vhi inh vcm dc 0.1
xfree inh inh of_p of_n vcm vbp en vdda 0 gm
itp 0 of_p dc 0 ac 0.5
itn of_n 0 dc 0 ac 0.5

* WIDE CELL, LARGE SIGNAL, OUTPUTS HELD AT VCM
vlpw winl_p vcm dc 0 sin(0 63.5m {fsig})
vlnw vcm winl_n dc 0 sin(0 63.5m {fsig})
xlargew winl_p winl_n wol_p wol_n vcm vbp en vdda 0 gm_wide
vhlpw wol_p vcm 0
vhlnw wol_n vcm 0

* WIDE CELL, SMALL SIGNAL, OUTPUTS HELD AT VCM
vspw wins_p vcm dc 0 sin(0 0.5m {fsig})
vsnw vcm wins_n dc 0 sin(0 0.5m {fsig})
xsmallw wins_p wins_n wos_p wos_n vcm vbp en vdda 0 gm_wide
vhspw wos_p vcm 0
vhsnw wos_n vcm 0

* WIDE CELL, FREE OUTPUTS, INPUTS AT VCM + 0.1 V
vhiw winh vcm dc 0.1
xfreew winh winh wof_p wof_n vcm vbp en vdda 0 gm_wide
itpw 0 wof_p dc 0 ac 0.5
itnw wof_n 0 dc 0 ac 0.5

* INPUT CELL, SMALL SIGNAL AT THE DETECTOR LEVEL
vspi iins_p 0 dc 0 sin(0 0.5m {fsig})
vsni 0 iins_n dc 0 sin(0 0.5m {fsig})
xsmalli iins_p iins_n ios_p ios_n vcm vbp en vdda 0 gm_in
vhspi ios_p vcm 0
vhsni ios_n vcm 0

* INPUT CELL, FREE OUTPUTS, INPUTS AT 0.1 V
vhii iinh 0 dc 0.1
xfreei iinh iinh iof_p iof_n vcm vbp en vdda 0 gm_in
itpi 0 iof_p dc 0 ac 0.5
itni iof_n 0 dc 0 ac 0.5

.control
save all @m.xfree.xtailp.msky130_fd_pr__pfet_01v8[vds] @m.xfree.xtailp.msky130_fd_pr__pfet_01v8[vdsat] @m.xfree.xloadp.msky130_fd_pr__nfet_01v8[vds] @m.xfree.xloadp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfree.xcasp.msky130_fd_pr__nfet_01v8[vds] @m.xfree.xcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfreew.xtailp.msky130_fd_pr__pfet_01v8[vds] @m.xfreew.xtailp.msky130_fd_pr__pfet_01v8[vdsat] @m.xfreew.xloadp.msky130_fd_pr__nfet_01v8[vds] @m.xfreew.xloadp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfreew.xcasp.msky130_fd_pr__nfet_01v8[vds] @m.xfreew.xcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfreei.xtailp.msky130_fd_pr__pfet_01v8[vds] @m.xfreei.xtailp.msky130_fd_pr__pfet_01v8[vdsat] @m.xfreei.xloadp.msky130_fd_pr__nfet_01v8[vds] @m.xfreei.xloadp.msky130_fd_pr__nfet_01v8[vdsat] @m.xfreei.xcasp.msky130_fd_pr__nfet_01v8[vds] @m.xfreei.xcasp.msky130_fd_pr__nfet_01v8[vdsat]
op
* MARGINS WITH THE INPUTS AT VCM + 0.1 V
let tail_margin_v = abs(@m.xfree.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfree.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let load_margin_v = @m.xfree.xloadp.msky130_fd_pr__nfet_01v8[vds] - @m.xfree.xloadp.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_v = @m.xfree.xcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xfree.xcasp.msky130_fd_pr__nfet_01v8[vdsat]
let out_cm_mv = ((v(of_p) + v(of_n)) / 2 - v(vcm)) * 1000
let cascode_gate_v = v(xfree.ncas)
print tail_margin_v load_margin_v cascode_margin_v out_cm_mv cascode_gate_v
let wide_tail_margin_v = abs(@m.xfreew.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfreew.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let wide_load_margin_v = @m.xfreew.xloadp.msky130_fd_pr__nfet_01v8[vds] - @m.xfreew.xloadp.msky130_fd_pr__nfet_01v8[vdsat]
let wide_cascode_margin_v = @m.xfreew.xcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xfreew.xcasp.msky130_fd_pr__nfet_01v8[vdsat]
let wide_out_cm_mv = ((v(wof_p) + v(wof_n)) / 2 - v(vcm)) * 1000
let wide_cascode_gate_v = v(xfreew.ncas)
print wide_tail_margin_v wide_load_margin_v wide_cascode_margin_v wide_out_cm_mv wide_cascode_gate_v

let in_tail_margin_v = abs(@m.xfreei.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfreei.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let in_load_margin_v = @m.xfreei.xloadp.msky130_fd_pr__nfet_01v8[vds] - @m.xfreei.xloadp.msky130_fd_pr__nfet_01v8[vdsat]
let in_cascode_margin_v = @m.xfreei.xcasp.msky130_fd_pr__nfet_01v8[vds] - @m.xfreei.xcasp.msky130_fd_pr__nfet_01v8[vdsat]
let in_out_cm_mv = ((v(iof_p) + v(iof_n)) / 2 - v(vcm)) * 1000
print in_tail_margin_v in_load_margin_v in_cascode_margin_v in_out_cm_mv

ac dec 10 10 1meg
let zunit = mag(v(of_p) - v(of_n))
let zwide = mag(v(wof_p) - v(wof_n))
let zin = mag(v(iof_p) - v(iof_n))
meas ac zunit_ohm find zunit at=100
meas ac zwide_ohm find zwide at=100
meas ac zin_ohm find zin at=100
let rout_mohm = zunit_ohm / 1e6
let wide_rout_mohm = zwide_ohm / 1e6
let in_rout_mohm = zin_ohm / 1e6
print rout_mohm wide_rout_mohm in_rout_mohm

* FUNDAMENTAL OF THE OUTPUT CURRENT OVER TWO PERIODS
tran 50n 20u
let wave = sin(2 * pi * 200e3 * time)
let pl = (i(vhlp) - i(vhln)) / 2 * wave
let ps = (i(vhsp) - i(vhsn)) / 2 * wave
let plw = (i(vhlpw) - i(vhlnw)) / 2 * wave
let psw = (i(vhspw) - i(vhsnw)) / 2 * wave
let psi = (i(vhspi) - i(vhsni)) / 2 * wave
meas tran fl integ pl from=10u to=20u
meas tran fs integ ps from=10u to=20u
meas tran flw integ plw from=10u to=20u
meas tran fsw integ psw from=10u to=20u
meas tran fsi integ psi from=10u to=20u
let gm_us = 2 * fs / 10u / 1m * 1e6
let gm_compression_pct = 100 * (1 - 2 * fl / 10u / 127m * 1e6 / gm_us)
let wide_gm_us = 2 * fsw / 10u / 1m * 1e6
let wide_gm_compression_pct = 100 * (1 - 2 * flw / 10u / 127m * 1e6 / wide_gm_us)
let in_gm_us = 2 * fsi / 10u / 1m * 1e6
let in_ratio = in_gm_us / gm_us
print gm_us gm_compression_pct wide_gm_us wide_gm_compression_pct in_gm_us in_ratio
.endc
.end

section B alone at the 1 mV level: gain and Gm compression against small signal

.include cells/biquad.spice

.param fsig=200k vcmv={0.26*vdd}

* SUPPLIES AND BIAS
vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vddd}
xbias vddd vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* LARGE SIGNAL
* 12.7 mV at the input is section A's output at the 1 mV detector level.
* Every instance sits at the mid code (t4 on) with its calibration switches
* open, since this bench runs no search.
vlp lsp vcm dc 0 sin(0 6.35m {fsig})
vln vcm lsn dc 0 sin(0 6.35m {fsig})
rlp lsp lip 10k
rln lsn lin 10k
xlarge lip lin lop lon xlarge_clp xlarge_cln vcm vbp vddd 0 0 0 0 vdda 0 0 0 0 vdda 0 biquad

* SMALL SIGNAL
vsp ssp vcm dc 0 sin(0 63.5u {fsig})
vsn vcm ssn dc 0 sin(0 63.5u {fsig})
rsp ssp sip 10k
rsn ssn sin 10k
xsmall sip sin sop son xsmall_clp xsmall_cln vcm vbp vddd 0 0 0 0 vdda 0 0 0 0 vdda 0 biquad

* LARGE SIGNAL ON 6 MV OF INPUT DC
* A 3 sigma DC from section A shifts the CL node and the tails.
vdp dsp vcm dc 3m sin(3m 6.35m {fsig})
vdn vcm dsn dc 3m sin(3m 6.35m {fsig})
rdp dsp dip 10k
rdn dsn din 10k
xdc dip din dop don xdc_clp xdc_cln vcm vbp vddd 0 0 0 0 vdda 0 0 0 0 vdda 0 biquad

* WIDE CELL REPLICAS
* One sees the large section's own output waveform, one a small sine. Their
* outputs are held at a copy of vcm so that the current can be read, and that
* current stays off the bias cell's divider.
vhold hold 0 dc {vcmv}
xrepl lop lon rlp rln vcm vbp vddd vdda 0 gm_wide
vhlp rlp hold 0
vhln rln hold 0
vrs rsp hold dc 0 sin(0 0.5m {fsig})
vrn hold rsn dc 0 sin(0 0.5m {fsig})
xreps rsp rsn rsop rson hold vbp vddd vdda 0 gm_wide
vhsp rsop hold 0
vhsn rson hold 0
xrepd dop don rdop rdon vcm vbp vddd vdda 0 gm_wide
vhdp rdop hold 0
vhdn rdon hold 0

* SMALL-SIGNAL REPLICA AT THE SECTION'S OWN COMMON MODE
* The output common mode of section B sits below vcm at the cold corners, and
* Gm moves with its input common mode. This replica separates that shift from
* the compression. Its input level is set from the operating point.
vrcm rcm 0 dc {vcmv}
vrcp rcp rcm dc 0 sin(0 0.5m {fsig})
vrcn rcm rcn dc 0 sin(0 0.5m {fsig})
xrepc rcp rcn rcop rcon hold vbp vddd vdda 0 gm_wide
vhcp rcop hold 0
vhcn rcon hold 0

* TAIL REPLICAS
* The extracted section keeps only its labelled nets, so leaf cells outside
* it stand in for its tails, with their inputs set to the DC of the instance
* they stand for after a first operating point. On the schematic section at
* slow_cold their tail voltages matched the instances' within 0.04 mV.
vmwp mwp 0 dc {vcmv}
vmwn mwn 0 dc {vcmv}
xmw mwp mwn mwop mwon vcm vbp vddd vdda 0 gm_wide
vhmwp mwop hold 0
vhmwn mwon hold 0
vmgp mgp 0 dc {vcmv}
vmgn mgn 0 dc {vcmv}
xmg mgp mgn mgop mgon vcm vbp vddd vdda 0 gm
vhmgp mgop hold 0
vhmgn mgon hold 0
vmcp mcp 0 dc {vcmv}
vmcn mcn 0 dc {vcmv}
xmc mcp mcn mcop mcon vcm vbp vddd vdda 0 gm
vhmcp mcop hold 0
vhmcn mcon hold 0

* WORST-CASE INPUTS
* Every input on a section node at vcm + 0.1 V, and gm_in's at the top of
* the detector range, with free outputs on each cell's own loop.
vwhi whi hold dc 0.1
xwu whi whi wuop wuon vcm vbp vddd vdda 0 gm
xww whi whi wwop wwon vcm vbp vddd vdda 0 gm_wide
vwlo wlo 0 dc 0.1
xwi wlo wlo wiop wion vcm vbp vddd vdda 0 gm_in

.control
* TAIL MARGINS ON 6 MV OF INPUT DC
* From the replicas: gm_wide for gm2 and gm4 (inputs on the output node),
* units for gm1 (inputs on the section input) and gm3 (inputs on the CL node).
op
let dc_outp = v(dop)
let dc_outn = v(don)
let dc_inp = v(dip)
let dc_inn = v(din)
let dc_clp = v(xdc_clp)
let dc_cln = v(xdc_cln)
let dc_out_cm = (v(lop) + v(lon)) / 2
alter vmwp dc = dc_outp
alter vmwn dc = dc_outn
alter vmgp dc = dc_inp
alter vmgn dc = dc_inn
alter vmcp dc = dc_clp
alter vmcn dc = dc_cln
alter vrcm dc = dc_out_cm
op
let sat_wp = abs(@m.xmw.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_wn = abs(@m.xmw.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
let sat_gp = abs(@m.xmg.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_gn = abs(@m.xmg.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
let sat_cp = abs(@m.xmc.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_cn = abs(@m.xmc.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
let m2p = v(vdda) - v(xmw.sp) - sat_wp
let m2n = v(vdda) - v(xmw.sn) - sat_wn
let m1p = v(vdda) - v(xmg.sp) - sat_gp
let m1n = v(vdda) - v(xmg.sn) - sat_gn
let m3p = v(vdda) - v(xmc.sp) - sat_cp
let m3n = v(vdda) - v(xmc.sn) - sat_cn
let wide_tail_margin_v = m2p
if m2n lt wide_tail_margin_v
  let wide_tail_margin_v = m2n
end
let unit_tail_margin_v = m1p
if m1n lt unit_tail_margin_v
  let unit_tail_margin_v = m1n
end
if m3p lt unit_tail_margin_v
  let unit_tail_margin_v = m3p
end
if m3n lt unit_tail_margin_v
  let unit_tail_margin_v = m3n
end

let out_cm_mv = (v(lop) + v(lon) - 2 * v(vcm)) / 2 * 1e3
print wide_tail_margin_v unit_tail_margin_v out_cm_mv

* EVERY TAIL MIRROR AT THE WORST-CASE INPUTS
let unit_tail_worst_v = abs(@m.xwu.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwu.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let other = abs(@m.xwu.xtailn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwu.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
if other lt unit_tail_worst_v
  let unit_tail_worst_v = other
end
let unit_cmfb_tail_worst_v = abs(@m.xwu.xcmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwu.xcmtp.msky130_fd_pr__pfet_01v8[vdsat])
let other = abs(@m.xwu.xcmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwu.xcmtn.msky130_fd_pr__pfet_01v8[vdsat])
if other lt unit_cmfb_tail_worst_v
  let unit_cmfb_tail_worst_v = other
end
let wide_tail_worst_v = abs(@m.xww.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xww.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let other = abs(@m.xww.xtailn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xww.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
if other lt wide_tail_worst_v
  let wide_tail_worst_v = other
end
let wide_cmfb_tail_worst_v = abs(@m.xww.xcmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xww.xcmtp.msky130_fd_pr__pfet_01v8[vdsat])
let other = abs(@m.xww.xcmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xww.xcmtn.msky130_fd_pr__pfet_01v8[vdsat])
if other lt wide_cmfb_tail_worst_v
  let wide_cmfb_tail_worst_v = other
end
let in_tail_worst_v = abs(@m.xwi.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwi.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let other = abs(@m.xwi.xtailn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwi.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
if other lt in_tail_worst_v
  let in_tail_worst_v = other
end
let in_cmfb_tail_worst_v = abs(@m.xwi.xcmtp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwi.xcmtp.msky130_fd_pr__pfet_01v8[vdsat])
let other = abs(@m.xwi.xcmtn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xwi.xcmtn.msky130_fd_pr__pfet_01v8[vdsat])
if other lt in_cmfb_tail_worst_v
  let in_cmfb_tail_worst_v = other
end
print unit_tail_worst_v unit_cmfb_tail_worst_v wide_tail_worst_v wide_cmfb_tail_worst_v in_tail_worst_v in_cmfb_tail_worst_v

save lop lon sop son dop don xdc_clp xdc_cln i(vhlp) i(vhln) i(vhsp) i(vhsn) i(vhdp) i(vhdn) i(vhcp) i(vhcn)
* Twenty microseconds of settling, then four periods. The earlier 40 us of
* settling gave the same figures to four digits at tt.
tran 20n 40u
let tstart = 20u
let tstop = 40u
let span = tstop - tstart
let sine = sin(2 * pi * 200e3 * time)
let cosine = cos(2 * pi * 200e3 * time)

* FUNDAMENTALS OVER FOUR PERIODS
let vl = v(lop) - v(lon)
let vs = v(sop) - v(son)
let vd = v(dop) - v(don)
let vlsin = vl * sine
let vlcos = vl * cosine
let vssin = vs * sine
let vscos = vs * cosine
let vdsin = vd * sine
let vdcos = vd * cosine
meas tran als integ vlsin from=tstart to=tstop
meas tran alc integ vlcos from=tstart to=tstop
meas tran ass integ vssin from=tstart to=tstop
meas tran asc integ vscos from=tstart to=tstop
meas tran ads integ vdsin from=tstart to=tstop
meas tran adc integ vdcos from=tstart to=tstop
let out_large_mv = 2 / span * sqrt(als^2 + alc^2) * 1e3
let out_dc_case_mv = 2 / span * sqrt(ads^2 + adc^2) * 1e3
let gain_large = out_large_mv / 12.7
let gain_small = 2 / span * sqrt(ass^2 + asc^2) / 127u
let gain_dc_case = out_dc_case_mv / 12.7
let gain_change_pct = 100 * (gain_large / gain_small - 1)
let gain_change_dc_pct = 100 * (gain_dc_case / gain_small - 1)

* GM OF THE WIDE CELL AT THE SECTION'S OWN SWING
* The fundamental current over the fundamental input, in phase with it.
let il = (i(vhlp) - i(vhln)) / 2
let is = (i(vhsp) - i(vhsn)) / 2
let id = (i(vhdp) - i(vhdn)) / 2
let ilsin = il * sine
let ilcos = il * cosine
let issin = is * sine
let ic = (i(vhcp) - i(vhcn)) / 2
let icsin = ic * sine
let idsin = id * sine
let idcos = id * cosine
meas tran ils integ ilsin from=tstart to=tstop
meas tran ilc integ ilcos from=tstart to=tstop
meas tran iss integ issin from=tstart to=tstop
meas tran ics integ icsin from=tstart to=tstop
meas tran ids integ idsin from=tstart to=tstop
meas tran idc integ idcos from=tstart to=tstop
let gm_small = 2 / span * iss / 1m
let gm_large = sqrt(ils^2 + ilc^2) / sqrt(als^2 + alc^2)
let gm_dc_case = sqrt(ids^2 + idc^2) / sqrt(ads^2 + adc^2)
let gm_compression_pct = 100 * (1 - gm_large / gm_small)
let gm_compression_dc_pct = 100 * (1 - gm_dc_case / gm_small)
let gm_small_us = gm_small * 1e6
let gm_small_at_cm = 2 / span * ics / 1m
let gm_compression_at_cm_pct = 100 * (1 - gm_large / gm_small_at_cm)
meas tran clp_mean avg v(xdc_clp) from=tstart to=tstop
meas tran cln_mean avg v(xdc_cln) from=tstart to=tstop
let cl_dc_mv = (clp_mean - cln_mean) * 1e3
print out_large_mv gain_small gain_large gain_change_pct gain_change_dc_pct gm_small_us gm_compression_pct gm_compression_dc_pct gm_compression_at_cm_pct cl_dc_mv
.endc
.end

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
vlp lsp vcm dc 0 sin(0 6.35m {fsig})
vln vcm lsn dc 0 sin(0 6.35m {fsig})
rlp lsp lip 10k
rln lsn lin 10k
xlarge lip lin lop lon vcm vbp vddd vdda 0 biquad

* SMALL SIGNAL
vsp ssp vcm dc 0 sin(0 63.5u {fsig})
vsn vcm ssn dc 0 sin(0 63.5u {fsig})
rsp ssp sip 10k
rsn ssn sin 10k
xsmall sip sin sop son vcm vbp vddd vdda 0 biquad

* LARGE SIGNAL ON 6 MV OF INPUT DC
* A 3 sigma DC from section A shifts the CL node and the tails.
vdp dsp vcm dc 3m sin(3m 6.35m {fsig})
vdn vcm dsn dc 3m sin(3m 6.35m {fsig})
rdp dsp dip 10k
rdn dsn din 10k
xdc dip din dop don vcm vbp vddd vdda 0 biquad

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

.control
* TAIL MARGINS ON 6 MV OF INPUT DC
save @m.xdc.xgm4a.xtailp.msky130_fd_pr__pfet_01v8[vds] @m.xdc.xgm4a.xtailp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdc.xgm4a.xtailn.msky130_fd_pr__pfet_01v8[vds] @m.xdc.xgm4a.xtailn.msky130_fd_pr__pfet_01v8[vdsat] @m.xdc.xgm3a.xtailp.msky130_fd_pr__pfet_01v8[vds] @m.xdc.xgm3a.xtailp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdc.xgm3a.xtailn.msky130_fd_pr__pfet_01v8[vds] @m.xdc.xgm3a.xtailn.msky130_fd_pr__pfet_01v8[vdsat]
op
let m4p = abs(@m.xdc.xgm4a.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdc.xgm4a.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let m4n = abs(@m.xdc.xgm4a.xtailn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdc.xgm4a.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
let m3p = abs(@m.xdc.xgm3a.xtailp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdc.xgm3a.xtailp.msky130_fd_pr__pfet_01v8[vdsat])
let m3n = abs(@m.xdc.xgm3a.xtailn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdc.xgm3a.xtailn.msky130_fd_pr__pfet_01v8[vdsat])
let wide_tail_margin_v = m4p
if m4n lt m4p
  let wide_tail_margin_v = m4n
end
let unit_tail_margin_v = m3p
if m3n lt m3p
  let unit_tail_margin_v = m3n
end
print wide_tail_margin_v unit_tail_margin_v

save lop lon sop son dop don xdc.clp xdc.cln i(vhlp) i(vhln) i(vhsp) i(vhsn) i(vhdp) i(vhdn)
tran 20n 60u
let tstart = 40u
let tstop = 60u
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
let idsin = id * sine
let idcos = id * cosine
meas tran ils integ ilsin from=tstart to=tstop
meas tran ilc integ ilcos from=tstart to=tstop
meas tran iss integ issin from=tstart to=tstop
meas tran ids integ idsin from=tstart to=tstop
meas tran idc integ idcos from=tstart to=tstop
let gm_small = 2 / span * iss / 1m
let gm_large = sqrt(ils^2 + ilc^2) / sqrt(als^2 + alc^2)
let gm_dc_case = sqrt(ids^2 + idc^2) / sqrt(ads^2 + adc^2)
let gm_compression_pct = 100 * (1 - gm_large / gm_small)
let gm_compression_dc_pct = 100 * (1 - gm_dc_case / gm_small)
let gm_small_us = gm_small * 1e6
meas tran clp_mean avg v(xdc.clp) from=tstart to=tstop
meas tran cln_mean avg v(xdc.cln) from=tstart to=tstop
let cl_dc_mv = (clp_mean - cln_mean) * 1e3
print out_large_mv gain_small gain_large gain_change_pct gain_change_dc_pct gm_small_us gm_compression_pct gm_compression_dc_pct cl_dc_mv
.endc
.end

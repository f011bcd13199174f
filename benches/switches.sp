cuechop switches: on-resistance, modulator charge injection and clock phases

.include cells/chopclk.spice
.include cells/modulator.spice
.include cells/demodulator.spice
.include cells/range_mux.spice

* SUPPLIES
* The clock driver has its own source so that its current can be read.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvclk vclk 0 {vddd}
vvcm vcm 0 {0.26*vdd}

* ON-RESISTANCE
* Static gates, 1 mV across the closed side of each switch pair.
vr0_in r0_in 0 0
vr0_out r0_out 0 1m
xr0 r0_in 0 r0_out 0 vddd 0 0 vddd vddd 0 modulator
vr1_in r1_in 0 0.1
vr1_out r1_out 0 0.101
xr1 r1_in 0 r1_out 0 vddd 0 0 vddd vddd 0 modulator
vrd_out rd_out 0 {0.26*vdd + 1m}
xrd vcm vcm rd_out vcm vddd 0 0 vddd vddd 0 demodulator
vra_out ra_out 0 {0.26*vdd + 1m}
xra vcm vcm vcm vcm ra_out vcm 0 vdda 0 range_mux
vrb_out rb_out 0 {0.26*vdd + 1m}
xrb vcm vcm vcm vcm rb_out vcm vddd vdda 0 range_mux

* CLOCK THROUGH A KIT INVERTER, EN THROUGH A KIT BUFFER
vclk clk_src 0 pulse(0 {vddd} 2.5u 1n 1n 2.5u 5u)
xclkinv clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__inv_2
ven en_src 0 pwl(0 0 10.01u 0 10.011u {vddd})
xbufen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xclk clk en ph1 ph1b ph2 ph2b vclk 0 chopclk

* PHASE LINES
* About 300 um of metal 1 each (25 fF to substrate and 13 fF to a
* neighbour at minimum spacing), with both switch banks on them.
cwire_ph1 ph1 0 40f
cwire_ph1b ph1b 0 40f
cwire_ph2 ph2 0 40f
cwire_ph2b ph2b 0 40f

* MODULATOR FROM THE DETECTOR
* The detector is a 10 kOhm Thevenin source at 0 V with its source grounded.
rdet 0 inp 10k
xmod inp 0 modp modn ph1 ph1b ph2 ph2b vddd 0 modulator
cgate_modp modp 0 0.5p
cgate_modn modn 0 0.5p

* The same modulator with its pfet gates held high, to see what the pfets do
* to the residual. It adds a third pfet bank to no phase line.
rdetq 0 inq 10k
xmodq inq 0 modqp modqn ph1 vddd ph2 vddd vddd 0 modulator
cgate_modqp modqp 0 0.5p
cgate_modqn modqn 0 0.5p

* DEMODULATOR AT VCM INTO THE LOW-PASS INPUT
xdem vcm vcm demp demn ph1 ph1b ph2 ph2b vddd 0 demodulator
rlpf_p demp vcm 2meg
rlpf_n demn vcm 2meg
cin_demp demp 0 0.2p
cin_demn demn 0 0.2p

.csparam low={0.1*vddd}
.csparam half={0.5*vddd}
.csparam high={0.9*vddd}

.control
op
let ron_mod_0v_ohm = abs(1m / i(vr0_out))
let ron_mod_100mv_ohm = abs(1m / i(vr1_out))
let ron_dem_ohm = abs(1m / i(vrd_out))
let ron_mux_a_ohm = abs(1m / i(vra_out))
let ron_mux_b_ohm = abs(1m / i(vrb_out))
let ipfet = abs(@m.xr1.xp1p.msky130_fd_pr__pfet_01v8[id])
let infet = abs(@m.xr1.xn1p.msky130_fd_pr__nfet_01v8[id])
let pfet_share_100mv_pct = 100 * ipfet / (ipfet + infet)
let ipfetd = abs(@m.xrd.xp1p.msky130_fd_pr__pfet_01v8[id])
let infetd = abs(@m.xrd.xn1p.msky130_fd_pr__nfet_01v8[id])
let pfet_share_vcm_pct = 100 * ipfetd / (ipfetd + infetd)
print ron_mod_0v_ohm ron_mod_100mv_ohm ron_dem_ohm ron_mux_a_ohm ron_mux_b_ohm pfet_share_100mv_pct pfet_share_vcm_pct

* MODULATOR PFET AT THE DETECTOR'S 0 V
* Gate low (its on phase), source and drain at 0 V, well at vddd. The
* capacitances are the intrinsic ones, without overlap.
let pfet_vgs_0v_v = @m.xr0.xp1p.msky130_fd_pr__pfet_01v8[vgs]
let pfet_vth_0v_v = abs(@m.xr0.xp1p.msky130_fd_pr__pfet_01v8[vth])
let pfet_id_0v_pa = 1e12 * abs(@m.xr0.xp1p.msky130_fd_pr__pfet_01v8[id])
let nfet_id_0v_na = 1e9 * abs(@m.xr0.xn1p.msky130_fd_pr__nfet_01v8[id])
let pfet_cgs_0v_ff = 1e15 * abs(@m.xr0.xp1p.msky130_fd_pr__pfet_01v8[cgs])
let pfet_cgd_0v_ff = 1e15 * abs(@m.xr0.xp1p.msky130_fd_pr__pfet_01v8[cgd])
let nfet_cgs_0v_ff = 1e15 * abs(@m.xr0.xn1p.msky130_fd_pr__nfet_01v8[cgs])
let nfet_cgd_0v_ff = 1e15 * abs(@m.xr0.xn1p.msky130_fd_pr__nfet_01v8[cgd])
print pfet_vgs_0v_v pfet_vth_0v_v pfet_id_0v_pa nfet_id_0v_na pfet_cgs_0v_ff pfet_cgd_0v_ff nfet_cgs_0v_ff nfet_cgd_0v_ff

save ph1 ph2 en modp modn modqp modqn vvclk#branch
* Tight truncation error rather than a fine fixed step: it resolves the
* sub-ns phase edges and the injection spikes at a tenth of the cost.
option trtol=1
tran 5n 62u 0 10n

* PHASE GAPS
* From the old phase falling through 10% of vddd to the new one rising through
* it, on the nfet lines: the pfets of both banks have no channel at 0 V to
* 0.1 V and at vcm.
meas tran t_ph1_off when v(ph1)=low fall=4
meas tran t_ph2_on when v(ph2)=low rise=4
meas tran t_ph2_off when v(ph2)=low fall=4
meas tran t_ph1_on when v(ph1)=low rise=5
let gap12_ns = (t_ph2_on - t_ph1_off) * 1e9
let gap21_ns = (t_ph1_on - t_ph2_off) * 1e9
meas tran t_ph1_10 when v(ph1)=low rise=5
meas tran t_ph1_90 when v(ph1)=high rise=5
meas tran t_ph1_90f when v(ph1)=high fall=5
meas tran t_ph1_10f when v(ph1)=low fall=5
let ph_rise_ns = (t_ph1_90 - t_ph1_10) * 1e9
let ph_fall_ns = (t_ph1_10f - t_ph1_90f) * 1e9

* CLOCK DRIVER CURRENT
meas tran iclk_idle avg i(vvclk) from=2u to=10u
meas tran iclk_on avg i(vvclk) from=12u to=62u
let iclk_idle_na = -iclk_idle * 1e9
let iclk_ua = -iclk_on * 1e6

* CHARGE INJECTION
* Mean differential output over ten cycles, and the same demodulated by the
* phase (+1 in ph1, -1 in ph2), which is the residual referred to the input.
let chop = (v(ph1) - v(ph2)) / (2 * half)
let vmod = v(modp) - v(modn)
let vmodq = v(modqp) - v(modqn)
let vmod_chop = vmod * chop
let vmodq_chop = vmodq * chop
meas tran mod_mean avg vmod from=12u to=62u
meas tran mod_resid avg vmod_chop from=12u to=62u
meas tran modq_resid avg vmodq_chop from=12u to=62u
let mod_mean_uv = mod_mean * 1e6
let mod_resid_uv = mod_resid * 1e6
let mod_resid_nopfet_uv = modq_resid * 1e6
print gap12_ns gap21_ns ph_rise_ns ph_fall_ns iclk_idle_na iclk_ua mod_mean_uv mod_resid_uv mod_resid_nopfet_uv
.endc
.end

low-pass Miller OTA loop with the output load and without, and the sections' common-mode loops

* LOW-PASS LOOP

.include cells/bias.spice
.include cells/demodulator.spice
.include cells/lpf_ota.spice
.include cells/biquad_in.spice
.include cells/biquad.spice

vsup vdda 0 dc {vdd}
vsupd vddd 0 dc {vddd}
ven en 0 dc {vddd}
xbias en vbp vcm vdda 0 bias
cwire_vbp vbp 0 150f

* Demodulator held on its straight phase
vph1 ph1 0 dc {vddd}
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc {vddd}
xdem vcm vcm inl inu ph1 ph1b ph2 ph2b vddd 0 demodulator

* Each OTA has its own supply source to read its current
vsupl vddl 0 dc {vdd}
vsupu vddu 0 dc {vdd}

* The loop is opened between the OTA output (drive) and the section output
* (out), where the OTA drives both the follower input and C1. A voltage and a
* current injection there give the loop gain exactly, whatever the impedances.

* Loaded section
xr1l1 inl r1l1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1l2 r1l1 r1l2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1l3 r1l2 r1l3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1l4 r1l3 midl 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2l1 midl r2l1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2l2 r2l1 r2l2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2l3 r2l2 r2l3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2l4 r2l3 plusl 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xc1l midl outl sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xc2l plusl 0 sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xrstnmidl midl 0 vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstpmidl midl vdda vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstnplusl plusl 0 vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstpplusl plusl vdda vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xotal plusl outl drivel vbp en vddl 0 lpf_ota
vinjl outl drivel dc 0 ac 0
iinjl 0 outl dc 0 ac 0
cwire_outl outl 0 5f
cloadl outl 0 20p
rloadl outl vcm 500k

* Section with no load
xr1u1 inu r1u1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1u2 r1u1 r1u2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1u3 r1u2 r1u3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1u4 r1u3 midu 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2u1 midu r2u1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2u2 r2u1 r2u2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2u3 r2u2 r2u3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2u4 r2u3 plusu 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xc1u midu outu sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xc2u plusu 0 sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xrstnmidu midu 0 vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstpmidu midu vdda vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstnplusu plusu 0 vcm 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstpplusu plusu vdda vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xotau plusu outu driveu vbp en vddu 0 lpf_ota
vinju outu driveu dc 0 ac 0
iinju 0 outu dc 0 ac 0
cwire_outu outu 0 5f

* SECTION COMMON-MODE LOOPS
* Every cell on a node closes its own loop through that node, so no single
* wire carries the node's loop. The cells compare their outputs with vcm
* through equal devices, so a node's common mode follows vcm as H = T/(1 + T),
* and T = H/(1 - H) is the return ratio of all the node's loops together.
* Only the sections' vcm carries the test signal, and H is taken against the
* voltage on their vcm pin.
vcmtest vcms vcm dc 0 ac 0
vdet det 0 dc 0
rdet det inp 10k
xmod inp 0 modp modn ph1 ph1b ph2 ph2b vddd 0 modulator
xsa modp modn sap san vcms vbp en vdda 0 biquad_in
xsb sap san sbp sbn vcms vbp en vdda 0 biquad
xmux sap san sbp sbn muxp muxn en vdda 0 range_mux
xdems muxp muxn dsp dsn ph1 ph1b ph2 ph2b vddd 0 demodulator
* the low-pass input resistors to vcm
rlpfp dsp vcm 2meg
rlpfn dsn vcm 2meg

.control
save vcm vcms sap san sbp sbn xsa.clp xsa.cln xsb.clp xsb.cln drivel outl driveu outu vinjl#branch vinju#branch vsupl#branch vsupu#branch

* Follower offset and supply currents
op
let lpf_offset_load_mv = 1e3 * (v(outl) - v(vcm))
let lpf_offset_noload_mv = 1e3 * (v(outu) - v(vcm))
let lpf_ota_load_ua = -1e6 * i(vsupl)
let lpf_ota_noload_ua = -1e6 * i(vsupu)
let lpf_vcm_v = v(vcm)
print lpf_vcm_v lpf_offset_load_mv lpf_offset_noload_mv lpf_ota_load_ua lpf_ota_noload_ua

* Voltage and current injection, one section at a time
* Tv = -v(drive)/v(out) with the series source, Ti = -i(drive to out)/i(into
* the load side) with the current source, T = (Tv Ti - 1)/(Tv + Ti + 2).
alter @vinjl[acmag] = 1
ac dec 40 10m 100meg
let tv = -v(drivel) / v(outl)
set vplotl = $curplot
alter @vinjl[acmag] = 0
alter @iinjl[acmag] = 1
ac dec 40 10m 100meg
let ti = i(vinjl) / (1 - i(vinjl))
let tl = ({$vplotl}.tv * ti - 1) / ({$vplotl}.tv + ti + 2)
set tplotl = $curplot
alter @iinjl[acmag] = 0

alter @vinju[acmag] = 1
ac dec 40 10m 100meg
let tv = -v(driveu) / v(outu)
set vplotu = $curplot
alter @vinju[acmag] = 0
alter @iinju[acmag] = 1
ac dec 40 10m 100meg
let ti = i(vinju) / (1 - i(vinju))
let tu = ({$vplotu}.tv * ti - 1) / ({$vplotu}.tv + ti + 2)
let tl = {$tplotl}.tl
alter @iinju[acmag] = 0

* Margins from the unwrapped phase. The loop gain is real and positive at DC,
* so the phase lag from DC is minus the continuous phase.
let gain_load = db(tl)
let gain_noload = db(tu)
let lag_load = -180 / pi * cph(tl)
let lag_noload = -180 / pi * cph(tu)
let dc_gain_load_db = gain_load[0]
let dc_gain_noload_db = gain_noload[0]
let lag_start_load_deg = lag_load[0]
let lag_start_noload_deg = lag_noload[0]
meas ac ugf_load when gain_load=0 fall=1
meas ac ugf_noload when gain_noload=0 fall=1
meas ac lag_ugf_load find lag_load at=ugf_load
meas ac lag_ugf_noload find lag_noload at=ugf_noload
let pm_load_deg = 180 - lag_ugf_load
let pm_noload_deg = 180 - lag_ugf_noload
let ugf_load_khz = ugf_load / 1e3
let ugf_noload_khz = ugf_noload / 1e3
let lpf_pm_deg = pm_load_deg
if pm_noload_deg lt pm_load_deg
  let lpf_pm_deg = pm_noload_deg
end

* The sweep must start where the loop still has almost no lag. If it does
* not, the margin counts from the wrong origin and is reported as a miss.
if abs(lag_start_load_deg) gt 5
  let lpf_pm_deg = 0
end
if abs(lag_start_noload_deg) gt 5
  let lpf_pm_deg = 0
end
print dc_gain_load_db dc_gain_noload_db lag_start_load_deg lag_start_noload_deg
print pm_load_deg pm_noload_deg ugf_load_khz ugf_noload_khz lpf_pm_deg
* SECTION COMMON-MODE MARGINS
alter @vcmtest[acmag] = 1
ac dec 40 100 100meg
let ha = (v(sap) + v(san)) / 2 / v(vcms)
let hal = (v(xsa.clp) + v(xsa.cln)) / 2 / v(vcms)
let hb = (v(sbp) + v(sbn)) / 2 / v(vcms)
let hbl = (v(xsb.clp) + v(xsb.cln)) / 2 / v(vcms)
let ta = ha / (1 - ha)
let tal = hal / (1 - hal)
let tb = hb / (1 - hb)
let tbl = hbl / (1 - hbl)
let ga = db(ta)
let gal = db(tal)
let gb = db(tb)
let gbl = db(tbl)
let laga = -180 / pi * cph(ta)
let lagal = -180 / pi * cph(tal)
let lagb = -180 / pi * cph(tb)
let lagbl = -180 / pi * cph(tbl)
meas ac cm_ugf_a when ga=0 fall=1
meas ac cm_ugf_a_cl when gal=0 fall=1
meas ac cm_ugf_b when gb=0 fall=1
meas ac cm_ugf_b_cl when gbl=0 fall=1
meas ac cm_lag_a find laga at=cm_ugf_a
meas ac cm_lag_a_cl find lagal at=cm_ugf_a_cl
meas ac cm_lag_b find lagb at=cm_ugf_b
meas ac cm_lag_b_cl find lagbl at=cm_ugf_b_cl
let cmfb_pm_a_deg = 180 - cm_lag_a
let cmfb_pm_a_cl_deg = 180 - cm_lag_a_cl
let cmfb_pm_b_deg = 180 - cm_lag_b
let cmfb_pm_b_cl_deg = 180 - cm_lag_b_cl
let cm_dc_gain_a_db = ga[0]
let cm_dc_gain_b_db = gb[0]
let cm_ugf_a_khz = cm_ugf_a / 1e3
let cm_ugf_b_khz = cm_ugf_b / 1e3
let cm_ugf_a_cl_khz = cm_ugf_a_cl / 1e3
let cm_ugf_b_cl_khz = cm_ugf_b_cl / 1e3
let cmfb_pm_deg = cmfb_pm_a_deg
if cmfb_pm_a_cl_deg lt cmfb_pm_deg
  let cmfb_pm_deg = cmfb_pm_a_cl_deg
end
if cmfb_pm_b_deg lt cmfb_pm_deg
  let cmfb_pm_deg = cmfb_pm_b_deg
end
if cmfb_pm_b_cl_deg lt cmfb_pm_deg
  let cmfb_pm_deg = cmfb_pm_b_cl_deg
end
let cm_lag_start_a = laga[0]
let cm_lag_start_a_cl = lagal[0]
let cm_lag_start_b = lagb[0]
let cm_lag_start_b_cl = lagbl[0]
if abs(cm_lag_start_a) gt 5
  let cmfb_pm_deg = 0
end
if abs(cm_lag_start_a_cl) gt 5
  let cmfb_pm_deg = 0
end
if abs(cm_lag_start_b) gt 5
  let cmfb_pm_deg = 0
end
if abs(cm_lag_start_b_cl) gt 5
  let cmfb_pm_deg = 0
end
print cm_dc_gain_a_db cm_dc_gain_b_db cm_lag_start_a cm_lag_start_a_cl cm_lag_start_b cm_lag_start_b_cl cm_ugf_a_khz cm_ugf_a_cl_khz cm_ugf_b_khz cm_ugf_b_cl_khz
print cmfb_pm_a_deg cmfb_pm_a_cl_deg cmfb_pm_b_deg cmfb_pm_b_cl_deg cmfb_pm_deg
.endc

.end

low-pass Miller OTA loop in its Sallen-Key section, with the output load and without

* LOW-PASS LOOP

.include cells/bias.spice
.include cells/demodulator.spice
.include cells/lpf_ota.spice

vsup vdda 0 dc {vdd}
vsupd vddd 0 dc {vddd}
ven en 0 dc {vddd}
xbias en vbp vcm vdda 0 bias
cwire_vbp vbp 0 20f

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

.control
save vcm drivel outl driveu outu vinjl#branch vinju#branch vsupl#branch vsupu#branch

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
.endc

.end

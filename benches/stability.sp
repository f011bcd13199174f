low-pass Miller OTA loop with the output load and without, and the sections' common-mode loops

* LOW-PASS LOOP

.include cells/bias.spice
.include cells/demodulator.spice
.include cells/lpf_ota.spice
.include cells/biquad_in.spice
.include cells/biquad.spice
.include $ROOT/benches/calibration.inc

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
xta trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 ta0 ta1 ta2 ta3 ta4 vdda 0 trim_driver
xtb trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 tb0 tb1 tb2 tb3 tb4 vdda 0 trim_driver
xsa modp modn sap san clpa clna vcms vbp en ta0 ta1 ta2 ta3 ta4 cal_en cal_clr hpa hna vdda 0 biquad_in
xsb sap san sbp sbn clpb clnb vcms vbp en tb0 tb1 tb2 tb3 tb4 cal_en cal_clr hpb hnb vdda 0 biquad
xtune cal_en cal_pol cal_store cal_strobe clpa clna sap san clpb clnb sbp sbn hpa hna hpb hnb dout_a dout_b vdda vddd 0 tuner
xmux sap san sbp sbn muxp muxn en vdda 0 range_mux
xdems muxp muxn dsp dsn ph1 ph1b ph2 ph2b vddd 0 demodulator
* the low-pass input resistors to vcm
rlpfp dsp vcm 2meg
rlpfn dsn vcm 2meg

.control
save dout_a dout_b vddd
.include $ROOT/benches/calibration.ctl
save vcm vcms sap san sbp sbn clpa clna clpb clnb drivel outl driveu outu vinjl#branch vinju#branch vsupl#branch vsupu#branch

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
set tplotu = $curplot
alter @iinju[acmag] = 0

* SECTION COMMON-MODE LOOPS
* Swept over the same points as the low-pass loops, so that all six loop
* gains share one plot.
alter @vcmtest[acmag] = 1
ac dec 40 10m 100meg
let ha = (v(sap) + v(san)) / 2 / v(vcms)
let hal = (v(clpa) + v(clna)) / 2 / v(vcms)
let hb = (v(sbp) + v(sbn)) / 2 / v(vcms)
let hbl = (v(clpb) + v(clnb)) / 2 / v(vcms)
let ta = ha / (1 - ha)
let tal = hal / (1 - hal)
let tb = hb / (1 - hb)
let tbl = hbl / (1 - hbl)
let tl = {$tplotl}.tl
let tu = {$tplotu}.tu

* MARGINS
* Each margin is 180 degrees less the lag from DC to the first crossover. The
* lag is summed from the phase of each point's ratio to the one before, so
* no whole turn is ever guessed. A loop that is not real and positive at the
* first point, moves more than 30 degrees between points before crossover,
* or never crosses 0 dB stops the run with an error and prints no margin.
let f = real(frequency)
let n = length(f)
let phase_lost = 0
foreach loop tl tu ta tal tb tbl
  let t = {$loop}
  let gain = db(t)
  let dc_gain_{$loop}_db = gain[0]
  let lag_start = -180 / pi * ph(t[0])
  let lag_start_{$loop}_deg = lag_start
  let ugf_{$loop}_khz = 0
  let lag_ugf_{$loop}_deg = 0
  let lag = lag_start
  let step_max = 0
  let crossed = 0
  let k = 1
  while k lt n
    if crossed eq 0
      let step = -180 / pi * ph(t[k] / t[k - 1])
      if abs(step) gt step_max
        let step_max = abs(step)
      end
      if gain[k] lt 0
        let part = gain[k - 1] / (gain[k - 1] - gain[k])
        let ugf_{$loop}_khz = 10 ^ (log10(f[k - 1]) + part * (log10(f[k]) - log10(f[k - 1]))) / 1e3
        let lag_ugf_{$loop}_deg = lag + part * step
        let crossed = 1
      end
      let lag = lag + step
    end
    let k = k + 1
  end
  let step_max_{$loop}_deg = step_max
  let pm_{$loop}_deg = 180 - lag_ugf_{$loop}_deg
  if gain[0] le 0
    echo "Error: loop gain $loop starts below 0 dB"
    let phase_lost = 1
  end
  if crossed eq 0
    echo "Error: loop gain $loop does not cross 0 dB in the sweep"
    let phase_lost = 1
  end
  if abs(lag_start) gt 5
    echo "Error: loop gain $loop is not real and positive at the first point"
    let phase_lost = 1
  end
  if step_max gt 30
    echo "Error: the phase of loop gain $loop cannot be followed, it moves more than 30 degrees between points"
    let phase_lost = 1
  end
end

print dc_gain_tl_db dc_gain_tu_db dc_gain_ta_db dc_gain_tal_db dc_gain_tb_db dc_gain_tbl_db
print lag_start_tl_deg lag_start_tu_deg lag_start_ta_deg lag_start_tal_deg lag_start_tb_deg lag_start_tbl_deg
print step_max_tl_deg step_max_tu_deg step_max_ta_deg step_max_tal_deg step_max_tb_deg step_max_tbl_deg
print ugf_tl_khz ugf_tu_khz ugf_ta_khz ugf_tal_khz ugf_tb_khz ugf_tbl_khz
print lag_ugf_tl_deg lag_ugf_tu_deg lag_ugf_ta_deg lag_ugf_tal_deg lag_ugf_tb_deg lag_ugf_tbl_deg
if phase_lost ne 0
  echo "Error: a phase margin cannot be measured, none is printed"
  quit 1
end

* Loaded and unloaded low-pass loops, then section A's and B's output and CL
* nodes.
let pm_load_deg = pm_tl_deg
let pm_noload_deg = pm_tu_deg
let lpf_pm_deg = min(pm_tl_deg, pm_tu_deg)
let cmfb_pm_a_deg = pm_ta_deg
let cmfb_pm_a_cl_deg = pm_tal_deg
let cmfb_pm_b_deg = pm_tb_deg
let cmfb_pm_b_cl_deg = pm_tbl_deg
let cmfb_pm_deg = min(min(pm_ta_deg, pm_tal_deg), min(pm_tb_deg, pm_tbl_deg))
print pm_load_deg pm_noload_deg lpf_pm_deg
print cmfb_pm_a_deg cmfb_pm_a_cl_deg cmfb_pm_b_deg cmfb_pm_b_cl_deg cmfb_pm_deg
.endc

.end

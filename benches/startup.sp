bias start-up after an enable edge and on a slow supply ramp

.include cells/bias.spice

.csparam supply = {vdd}

* MIRROR LOAD ON VBP
* The gates of about twenty blocks: nineteen transconductor tails of 12 uA
* (three 4/2 copies each), their CMFB tails, the 30 uA tail of gm_in and the
* two low-pass OTAs, 360 uA in all. The drains sit at vss, which keeps every
* copy saturated.
.subckt mirror_load vbp vdda vss
xtails vss vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=57 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfb vss vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=19 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgmin vss vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotas vss vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vbp vbp vss 200f
.ends mirror_load

* ENABLE EDGES WITH THE SUPPLY UP
* en comes up at 5 us, drops at 100 us and comes up again at 140 us.
vsupa vdda 0 dc {vdd}
vbufa vbufa 0 dc {vddd}
venraw enraw 0 pwl(0 0 5u 0 5.1u {vddd} 100u {vddd} 100.1u 0 140u 0 140.1u {vddd})
xbufen enraw 0 0 vbufa vbufa ena sky130_fd_sc_hd__buf_2
vcella vdda vcella dc 0
xbiasa ena vbpa vcma vcella 0 bias
vloadsa vdda vloadsa dc 0
xloada vbpa vloadsa 0 mirror_load
* Copy of the reference with its drain held at vbp, so that it carries
* exactly the core current. The follower is a measurement fixture only.
xprobea copya vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vproba copya helda dc 0
efollowa helda 0 vbpa 0 1
cvcmloada vcma 0 3p

* SLOW SUPPLY RAMP WITH EN TIED HIGH
vsupb vddb 0 pwl(0 0 5u 0 105u {vdd})
vcellb vddb vcellb dc 0
xbiasb vcellb vbpb vcmb vcellb 0 bias
xloadb vbpb vddb 0 mirror_load
xprobeb copyb vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobb copyb heldb dc 0
efollowb heldb 0 vbpb 0 1
cvcmloadb vcmb 0 3p

* FORCED BIAS LINE FOR THE DC SWEEP
vsupc vddc 0 dc {vdd}
vforce vbpc 0 dc 0
xbiasc vddc vbpc vcmc vddc 0 bias

.control
save v(vdda) v(vddb) v(ena) v(vbpa) v(vcma) v(vbpb) v(vcmb) i(vcella) i(vcellb) i(vloadsa)
+ i(vproba) i(vprobb) v(xbiasa.sense) v(vbpc) i(vforce)
tran 10n 180u 0 20n

let ia = i(vproba)
let ib = i(vprobb)

* STEADY STATE
meas tran core_amp avg i(vproba) from=60u to=100u
meas tran vbp_v avg v(vbpa) from=60u to=100u
meas tran vbp_min min v(vbpa) from=60u to=100u
meas tran vbp_max max v(vbpa) from=60u to=100u
meas tran vcm_v avg v(vcma) from=60u to=100u
meas tran sense_v max v(xbiasa.sense) from=60u to=100u
meas tran active_amp avg i(vcella) from=60u to=100u
let core_ua = core_amp * 1e6
let vcm_ratio = vcm_v / supply
let vbp_ripple_mv = (vbp_max - vbp_min) * 1e3
let active_ua = active_amp * 1e6
print core_ua vbp_v vcm_ratio active_ua vbp_ripple_mv sense_v

* POWER-DOWN
* Taken after the core has run and been shut down, not from the operating point.
meas tran pd_amp avg i(vcella) from=120u to=140u
meas tran vbp_pd_v avg v(vbpa) from=120u to=140u
meas tran vcm_pd_v avg v(vcma) from=120u to=140u
meas tran core_pd_amp avg i(vproba) from=120u to=140u
meas tran load_pd_amp avg i(vloadsa) from=120u to=140u
let pd_ua = pd_amp * 1e6
let core_pd_ua = core_pd_amp * 1e6
let load_pd_ua = load_pd_amp * 1e6
print pd_ua load_pd_ua vbp_pd_v vcm_pd_v core_pd_ua

* START-UP TIMES
* A start ends at the last sample outside 10% of the steady core current,
* counted from the enable edge or from the supply reaching 90%. A core that
* does not end within 10% of that current is charged the whole run.
let tend = 180u
let band = 0.1 * core_amp
let wrong = abs(ia - core_amp) gt band
let cut1 = time lt 100u
let cut2 = time gt 140u
let last1 = vecmax(wrong * cut1 * time) - 5u
let last2 = vecmax(wrong * cut2 * time) - 140u
meas tran final2 avg i(vproba) from=175u to=180u
if abs(final2 - core_amp) gt band
  let last2 = tend
end
if core_amp lt 1u
  let last1 = tend
end
let lasta = last1
if last2 gt last1
  let lasta = last2
end

let v90 = 0.9 * supply
let i90 = 0.9 * core_amp
meas tran ramp90 when v(vddb)=$&v90 cross=1
meas tran finalb avg i(vprobb) from=175u to=180u
let wrongb = abs(ib - core_amp) gt band
let lastb = vecmax(wrongb * time) - ramp90
let ramp_settle_v = vecmax(v(vddb) * (ib lt i90))
if abs(finalb - core_amp) gt band
  let lastb = tend
  let ramp_settle_v = 0
end

if lasta lt 0
  let lasta = 0
end
if lastb lt 0
  let lastb = 0
end
let start = lasta
if lastb gt lasta
  let start = lastb
end
let start_edge_us = lasta * 1e6
let start_ramp_us = lastb * 1e6
let start_us = start * 1e6
print start_edge_us start_ramp_us start_us ramp_settle_v

* EQUILIBRIA OF THE CORE
* vbp is forced and swept, and the current that the cell sinks from it is
* recorded. The line falls where the cell sinks and rises where it sources, so
* a stable point is a change from sourcing to sinking. pull_down_ua is the
* least sink current from 50 mV above the lowest stable point up to vdda, the
* drive left where the start-up and the loop hand over.
dc vforce 0 $&supply 2m
let sink = -i(vforce)
let vsweep = v(vbpc)
let n = length(sink)
let stable_points = 0
let vstable = 0
let k = 1
while k lt n
  if sink[k - 1] le 0
    if sink[k] gt 0
      if stable_points eq 0
        let vstable = vsweep[k]
      end
      let stable_points = stable_points + 1
    end
  end
  let k = k + 1
end
let above = vsweep gt vstable + 0.05
let pull_down_ua = vecmin(sink * above + 1 * (1 - above)) * 1e6
let below = vsweep lt vstable - 0.05
let pull_up_ua = vecmin(-sink * below + 1 * (1 - below)) * 1e6
print stable_points vstable pull_down_ua pull_up_ua
.endc
.end

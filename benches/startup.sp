bias start-up after an enable edge and on a slow supply ramp

.include cells/bias.spice

* ENABLE EDGE WITH THE SUPPLY UP
vsupa vdda 0 dc {vdd}
vena ena 0 pwl(0 0 5u 0 5.002u {vddd})
xbiasa ena vbpa vcma vdda 0 bias

* The mirrors of about twenty blocks hang on vbp (80 gates, W = 8 um, L = 2 um
* on average). They draw from their own source so that the bias current stays
* separate.
vloada vloada 0 dc {vdd}
xloada 0 vbpa vloada vloada sky130_fd_pr__pfet_01v8 w=8 l=2 m=80 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_vbpa vbpa 0 20f
cvcmloada vcma 0 2p

* Probe mirror with its drain held at vbp, so that it copies the core current
* exactly.
xprobea proba vbpa vloada vloada sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vproba proba drainmirrora dc 0
edraina drainmirrora 0 vbpa 0 1

* SLOW SUPPLY RAMP, EN TIED HIGH
vsupb vddb 0 pwl(0 0 5u 0 105u {vdd})
xbiasb vddb vbpb vcmb vddb 0 bias
vloadb vloadb 0 pwl(0 0 5u 0 105u {vdd})
xloadb 0 vbpb vloadb vloadb sky130_fd_pr__pfet_01v8 w=8 l=2 m=80 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_vbpb vbpb 0 20f
cvcmloadb vcmb 0 2p
xprobeb probb vbpb vloadb vloadb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobb probb drainmirrorb dc 0
edrainb drainmirrorb 0 vbpb 0 1

.control
save v(vdda) i(vproba) i(vprobb) i(vsupa) v(vbpa) v(vcma) v(vbpb)
tran 10n 200u 0 20n

* Start-up time is the last sample outside 10% of the final current, taken
* from the edge or from the supply at 90%. A core that ends below 1 uA never
* started and is charged the whole run.
let tend = 200u
let ia = i(vproba)
let ib = i(vprobb)
let finala = ia[length(ia) - 1]
let finalb = ib[length(ib) - 1]
let outa = abs(ia - finala) gt 0.1 * finala
let outb = abs(ib - finalb) gt 0.1 * finalb
let lasta = vecmax(outa * time) - 5u
let lastb = vecmax(outb * time) - 95u
if finala lt 1u
  let lasta = tend
end
if finalb lt 1u
  let lastb = tend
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
print start_edge_us start_ramp_us start_us

* operating point and currents
meas tran pd_amp avg i(vsupa) from=3u to=5u
meas tran bias_amp avg i(vsupa) from=180u to=200u
meas tran core_amp avg i(vproba) from=180u to=200u
meas tran vbp_v avg v(vbpa) from=180u to=200u
meas tran vcm_v avg v(vcma) from=180u to=200u
let pd_ua = -pd_amp * 1e6
let bias_ua = -bias_amp * 1e6
let core_ua = core_amp * 1e6
meas tran vdda_v avg v(vdda) from=180u to=200u
let vcm_ratio = vcm_v / vdda_v
print pd_ua bias_ua core_ua vbp_v vcm_v vcm_ratio
.endc
.end

low-pass Miller OTA loop in its Sallen-Key section, with the output load and without

.include cells/bias.spice
.include cells/lpf_ota.spice

vsup vdda 0 dc {vdd}
ven en 0 dc {vddd}
xbias en vbp vcm vdda 0 bias
cwire_vbp vbp 0 20f

* The demodulator drives the section input at vcm.
einput in 0 vcm 0 1

* LOADED SECTION, LOOP BROKEN AT THE INVERTING INPUT
xr1a in a1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1b a1 a2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1c a2 a3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1d a3 mid 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2a mid b1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2b b1 b2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2c b2 b3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2d b3 plus 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xc1 mid out sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xc2 plus 0 sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xota plus minus out vbp en vdda 0 lpf_ota
lbreak out minus 1T
cbreak minus inject 1T
vinject inject 0 dc 0 ac 1
* 20 pF to vss and half of the 1 MOhm differential resistor to the midpoint
cload out 0 20p
emidpoint midpoint 0 vcm 0 1
rload out midpoint 500k

* SECTION WITH NO LOAD
xr1an in c1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1bn c1 c2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1cn c2 c3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr1dn c3 midn 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2an midn d1 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2bn d1 d2 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2cn d2 d3 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xr2dn d3 plusn 0 sky130_fd_pr__res_high_po_0p35 l=501.6
xc1n midn outn sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xc2n plusn 0 sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4
xotan plusn minusn outn vbp en vdda 0 lpf_ota
lbreakn outn minusn 1T
cbreakn minusn injectn 1T
vinjectn injectn 0 dc 0 ac 1

.control
save out minus outn minusn
ac dec 40 10 100meg
let loop = -v(out) / v(minus)
let loopn = -v(outn) / v(minusn)
let gain = db(loop)
let gainn = db(loopn)
let phase = 180 / pi * cph(loop)
let phasen = 180 / pi * cph(loopn)
meas ac ugf_load when gain=0
meas ac ugf_noload when gainn=0
meas ac phase_load find phase at=ugf_load
meas ac phase_noload find phasen at=ugf_noload
* cph may start a whole turn off, so the margins are wrapped into +-180 deg
let pm_load = 180 + phase_load
let pm_load = pm_load - 360 * floor((pm_load + 180) / 360)
let pm_noload = 180 + phase_noload
let pm_noload = pm_noload - 360 * floor((pm_noload + 180) / 360)
let lpf_pm_deg = pm_load
if pm_noload lt pm_load
  let lpf_pm_deg = pm_noload
end
let ugf_load_khz = ugf_load / 1e3
let ugf_noload_khz = ugf_noload / 1e3
let dc_gain_db = gain[0]
print dc_gain_db pm_load pm_noload ugf_load_khz ugf_noload_khz lpf_pm_deg
.endc
.end

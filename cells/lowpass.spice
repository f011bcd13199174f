.subckt lowpass inp inn outp outn rst vcm vbp en vdda vss

* RESET PHASE
xinvp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
xinvn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* POSITIVE SIDE
xr1p1 inp r1p1 vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kOhm, four make R
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr1p4 r1p3 midp vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2p1 midp r2p1 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2p4 r2p3 plusp vss sky130_fd_pr__res_high_po_0p35 l=501.6
xc1p midp outp sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4 $ 13 pF, equal C for Q = 0.5
xc2p plusp vss sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4 $ 13 pF
xotap plusp outp outp vbp en vdda vss lpf_ota
xrstnmidp midp rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep leakage off the 2 MOhm nodes
xrstpmidp midp rstb vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xrstnplusp plusp rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep leakage off the 2 MOhm nodes
xrstpplusp plusp rstb vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* NEGATIVE SIDE
xr1n1 inn r1n1 vss sky130_fd_pr__res_high_po_0p35 l=501.6 $ 500 kOhm, four make R
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr1n4 r1n3 midn vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2n1 midn r2n1 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po_0p35 l=501.6
xr2n4 r2n3 plusn vss sky130_fd_pr__res_high_po_0p35 l=501.6
xc1n midn outn sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4 $ 13 pF, equal C for Q = 0.5
xc2n plusn vss sky130_fd_pr__cap_mim_m3_1 w=80.4 l=80.4 $ 13 pF
xotan plusn outn outn vbp en vdda vss lpf_ota
xrstnmidn midn rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep leakage off the 2 MOhm nodes
xrstpmidn midn rstb vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xrstnplusn plusn rst vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep leakage off the 2 MOhm nodes
xrstpplusn plusn rstb vcm vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* WIRE LOADS
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_vcm vcm vss 5f
.ends lowpass

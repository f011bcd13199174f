.subckt bias en vbp vcm vdda vss

* ENABLE INVERTER
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* CONSTANT-GM CORE
* The reference diode is the bias line itself, so vbp needs no extra branch.
xpref vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA reference of every mirror
xpk1 na vbp src vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, four copies of the reference
xpk2 na vbp src vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xpk3 na vbp src vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xpk4 na vbp src vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4
xrcore vdda src vss sky130_fd_pr__res_high_po_0p35 l=25.5 $ sets gm = 1/R of the pfets
xnmir vbp na vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a 1:1 mirror over 0.4 V of drain difference
xndio na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xnmir

* START-UP
* While na is low the sense node rises and the kick device pulls vbp down.
* Once the core runs, na holds the sense node low and the weak pull-up idles
* below threshold.
xsuen sen enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, off in power-down
xsuup sense na sen vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, tens of nA when running
xsudn sense na vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the pull-up at na of 0.5 V
xsupd sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds sense low in power-down
xkick vbp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA into the vbp load

* POWER-DOWN
xpdvbp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the bias line to vdda
xpdna na enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the core off

* COMMON-MODE DIVIDER
* 6 of 23 equal units give 0.261 vdda. The bottom string pulls vcm to vss
* while the switch is open.
xvcmsw vtop enb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kOhm, well below the 590 kOhm string
xrtop1 vtop dtop1 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop2 dtop1 dtop2 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop3 dtop2 dtop3 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop4 dtop3 dtop4 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop5 dtop4 dtop5 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop6 dtop5 dtop6 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop7 dtop6 dtop7 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop8 dtop7 dtop8 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop9 dtop8 dtop9 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop10 dtop9 dtop10 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop11 dtop10 dtop11 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop12 dtop11 dtop12 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop13 dtop12 dtop13 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop14 dtop13 dtop14 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop15 dtop14 dtop15 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop16 dtop15 dtop16 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrtop17 dtop16 vcm vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrbot1 vcm dbot1 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrbot2 dbot1 dbot2 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrbot3 dbot2 dbot3 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrbot4 dbot3 dbot4 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrbot5 dbot4 dbot5 vss sky130_fd_pr__res_high_po_0p35 l=22.5
xrbot6 dbot5 vss vss sky130_fd_pr__res_high_po_0p35 l=22.5

* WIRE LOADS
cwire_vcm vcm vss 5f
.ends bias

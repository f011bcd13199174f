.subckt biquad inp inn outp outn clp cln vcm vbp en t0 t1 t2 t3 t4 cal clr hp hn vdda vss

* INPUT TRANSCONDUCTOR, K = 10
* Ten unit cells, so that k is a ratio of identical cells.
xgm1a inp inn outp outn vcm vbp en vdda vss gm
xgm1b inp inn outp outn vcm vbp en vdda vss gm
xgm1c inp inn outp outn vcm vbp en vdda vss gm
xgm1d inp inn outp outn vcm vbp en vdda vss gm
xgm1e inp inn outp outn vcm vbp en vdda vss gm
xgm1f inp inn outp outn vcm vbp en vdda vss gm
xgm1g inp inn outp outn vcm vbp en vdda vss gm
xgm1h inp inn outp outn vcm vbp en vdda vss gm
xgm1i inp inn outp outn vcm vbp en vdda vss gm
xgm1j inp inn outp outn vcm vbp en vdda vss gm

* DAMPING
* Two wide cells carry the full output swing with little compression.
xgm2a outp outn outn outp vcm vbp en vdda vss gm_wide
xgm2b outp outn outn outp vcm vbp en vdda vss gm_wide

* GYRATOR
* CL = 2C with gm3 = 2 gm4 keeps f0 and Q and halves the swing and the DC
* on the CL node. gm4 takes the full output swing, so it is wide.
xgm4a outp outn clp cln vcm vbp en vdda vss gm_wide
xgm4b outp outn clp cln vcm vbp en vdda vss gm_wide
xgm3a clp cln outn outp vcm vbp en vdda vss gm
xgm3b clp cln outn outp vcm vbp en vdda vss gm

* SECTION CAPACITORS
* pfet_01v8_lvt with its gate on the node, as in section A. The fixed part
* has its channel on vdda. Each bank has its channel on its own terminal,
* which turns it on (inverted) at vdda and off (depleted, about 18% left) at
* vss. The wake-up tuning sets the code t4..t0. Each node's banks are sized
* for its own untrimmed part, so both nodes scale alike and the code spans
* 0.71 to 1.36 of the C that gives 200 kHz at tt in steps of 2.1% of it.

* OUTPUT NODE
xcp vdda outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=69.2 l=20 ad=20.068 as=20.068 pd=138.98 ps=138.98 $ with the node's gates, wires and load, code 16 gives about 192 kHz at tt
xcp0 t0 outp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=4.3 l=20 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ steps of 2.0% of C at code 16, about 0.52 pF between on and off
xcp1 t1 outp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=8.6 l=20 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ binary
xcp2 t2 outp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=17.2 l=20 ad=4.988 as=4.988 pd=34.98 ps=34.98 $ binary
xcp3 t3 outp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=34.4 l=20 ad=9.976 as=9.976 pd=69.38 ps=69.38 $ binary
xcp4 t4 outp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=68.8 l=20 ad=19.952 as=19.952 pd=138.18 ps=138.18 $ binary
xcn vdda outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=69.2 l=20 ad=20.068 as=20.068 pd=138.98 ps=138.98 $ matches xcp
xcn0 t0 outn t0 vdda sky130_fd_pr__pfet_01v8_lvt w=4.3 l=20 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ matches xcp0
xcn1 t1 outn t1 vdda sky130_fd_pr__pfet_01v8_lvt w=8.6 l=20 ad=2.494 as=2.494 pd=17.78 ps=17.78 $ matches xcp1
xcn2 t2 outn t2 vdda sky130_fd_pr__pfet_01v8_lvt w=17.2 l=20 ad=4.988 as=4.988 pd=34.98 ps=34.98 $ matches xcp2
xcn3 t3 outn t3 vdda sky130_fd_pr__pfet_01v8_lvt w=34.4 l=20 ad=9.976 as=9.976 pd=69.38 ps=69.38 $ matches xcp3
xcn4 t4 outn t4 vdda sky130_fd_pr__pfet_01v8_lvt w=68.8 l=20 ad=19.952 as=19.952 pd=138.18 ps=138.18 $ matches xcp4

* CL NODE
xclp vdda clp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=164.4 l=20 ad=47.676 as=47.676 pd=329.38 ps=329.38 $ over twice xcp, since the gm3 gates and wires are a smaller share of this node
xclp0 t0 clp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=7.9 l=20 ad=2.291 as=2.291 pd=16.38 ps=16.38 $ 2.0% of CL at code 16, as on the output node, so that Q holds over the code
xclp1 t1 clp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=15.8 l=20 ad=4.582 as=4.582 pd=32.18 ps=32.18 $ binary
xclp2 t2 clp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=31.6 l=20 ad=9.164 as=9.164 pd=63.78 ps=63.78 $ binary
xclp3 t3 clp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=63.2 l=20 ad=18.328 as=18.328 pd=126.98 ps=126.98 $ binary
xclp4 t4 clp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=126.4 l=20 ad=36.656 as=36.656 pd=253.38 ps=253.38 $ binary
xcln vdda cln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=164.4 l=20 ad=47.676 as=47.676 pd=329.38 ps=329.38 $ matches xclp
xcln0 t0 cln t0 vdda sky130_fd_pr__pfet_01v8_lvt w=7.9 l=20 ad=2.291 as=2.291 pd=16.38 ps=16.38 $ matches xclp0
xcln1 t1 cln t1 vdda sky130_fd_pr__pfet_01v8_lvt w=15.8 l=20 ad=4.582 as=4.582 pd=32.18 ps=32.18 $ matches xclp1
xcln2 t2 cln t2 vdda sky130_fd_pr__pfet_01v8_lvt w=31.6 l=20 ad=9.164 as=9.164 pd=63.78 ps=63.78 $ matches xclp2
xcln3 t3 cln t3 vdda sky130_fd_pr__pfet_01v8_lvt w=63.2 l=20 ad=18.328 as=18.328 pd=126.98 ps=126.98 $ matches xclp3
xcln4 t4 cln t4 vdda sky130_fd_pr__pfet_01v8_lvt w=126.4 l=20 ad=36.656 as=36.656 pd=253.38 ps=253.38 $ matches xclp4

* CALIBRATION SWITCHES
* The holds set the output nodes to the tuner's levels while cal is high,
* and clr shorts the CL pair between integrations.
xholdp outp cal hp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 61 Ohm at vcm at tt, so the node droops by about 1% of dV at 9.4 uA as gm3 ramps
xholdn outn cal hn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xholdp
xclr clp clr cln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equalises the CL node only, so small
.ends biquad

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
* which turns it on (inverted) at vdda and off (depleted) at vss. The wake-up
* tuning sets the code t4..t0, and code 16 is the middle of the range.

* OUTPUT NODE
xcp vdda outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=88 l=20 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ code 0 to 31 then spans about 0.78 to 1.30 of the C that gives 200 kHz at tt
xcp0 t0 outp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ binary steps of about 1.7% of that C, off banks at about 18% of their on C
xcp1 t1 outp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ binary
xcp2 t2 outp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ binary
xcp3 t3 outp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ binary
xcp4 t4 outp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18 $ binary
xcn vdda outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=88 l=20 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ matches xcp
xcn0 t0 outn t0 vdda sky130_fd_pr__pfet_01v8_lvt w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ matches xcp0
xcn1 t1 outn t1 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ matches xcp1
xcn2 t2 outn t2 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ matches xcp2
xcn3 t3 outn t3 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ matches xcp3
xcn4 t4 outn t4 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18 $ matches xcp4

* CL NODE
xclp vdda clp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=189 l=20 ad=54.81 as=54.81 pd=378.58 ps=378.58 $ CL = 2C, twice the area
xclp0 t0 clp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ CL = 2C in every bank
xclp1 t1 clp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ binary
xclp2 t2 clp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ binary
xclp3 t3 clp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18 $ binary
xclp4 t4 clp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=105.6 l=20 ad=30.624 as=30.624 pd=211.78 ps=211.78 $ binary
xcln vdda cln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=189 l=20 ad=54.81 as=54.81 pd=378.58 ps=378.58 $ matches xclp
xcln0 t0 cln t0 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ matches xclp0
xcln1 t1 cln t1 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ matches xclp1
xcln2 t2 cln t2 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38 $ matches xclp2
xcln3 t3 cln t3 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18 $ matches xclp3
xcln4 t4 cln t4 vdda sky130_fd_pr__pfet_01v8_lvt w=105.6 l=20 ad=30.624 as=30.624 pd=211.78 ps=211.78 $ matches xclp4

* CALIBRATION SWITCHES
* The holds set the output nodes to the tuner's levels while cal is high,
* and clr shorts the CL pair between integrations.
xholdp outp cal hp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 61 Ohm at vcm at tt, so the node droops by about 1% of dV at 9.4 uA as gm3 ramps
xholdn outn cal hn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xholdp
xclr clp clr cln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equalises the CL node only, so small
.ends biquad

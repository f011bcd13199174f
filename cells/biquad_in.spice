.subckt biquad_in inp inn outp outn clp cln vcm vbp en t0 t1 t2 t3 t4 cal clr hp hn vdda vss

* INPUT TRANSCONDUCTOR, K = 10
xgm1 inp inn outp outn vcm vbp en vdda vss gm_in

* DAMPING
* Output fed back to its own node, a resistor of 1/Gm that sets Q and k.
xgm2 outp outn outn outp vcm vbp en vdda vss gm

* GYRATOR
xgm4 outp outn clp cln vcm vbp en vdda vss gm
xgm3 clp cln outn outp vcm vbp en vdda vss gm

* SECTION CAPACITORS
* pfet_01v8_lvt in inversion, gate on the node, so that C holds over process.
* Each node has a fixed part on vdda and five binary banks whose channel
* terminal t0..t4 turns them on (vdda, inverted) or off (vss, depletion only,
* about 18% left). The code then spans 0.78 to 1.30 of the capacitance that
* gives 200 kHz at tt in steps of 1.7% of it, and both nodes scale alike.
xcp vdda outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=27.5 l=20 ad=7.975 as=7.975 pd=55.58 ps=55.58 $ small, section B's ten gm1 gates and the tuner's Cr already sit on this node
xcn vdda outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=27.5 l=20 ad=7.975 as=7.975 pd=55.58 ps=55.58 $ matches xcp
xclp vdda clp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=97.6 l=20 ad=28.304 as=28.304 pd=195.78 ps=195.78 $ C = CL at every code with the gates on each node
xcln vdda cln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=97.6 l=20 ad=28.304 as=28.304 pd=195.78 ps=195.78 $ matches xclp

* BANKS
xbp0 t0 outp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ 0.41 pF a step when on
xbn0 t0 outn t0 vdda sky130_fd_pr__pfet_01v8_lvt w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xblp0 t0 clp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xbln0 t0 cln t0 vdda sky130_fd_pr__pfet_01v8_lvt w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18
xbp1 t1 outp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78
xbn1 t1 outn t1 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78
xblp1 t1 clp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78
xbln1 t1 cln t1 vdda sky130_fd_pr__pfet_01v8_lvt w=6.6 l=20 ad=1.914 as=1.914 pd=13.78 ps=13.78
xbp2 t2 outp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98
xbn2 t2 outn t2 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98
xblp2 t2 clp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98
xbln2 t2 cln t2 vdda sky130_fd_pr__pfet_01v8_lvt w=13.2 l=20 ad=3.828 as=3.828 pd=26.98 ps=26.98
xbp3 t3 outp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38
xbn3 t3 outn t3 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38
xblp3 t3 clp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38
xbln3 t3 cln t3 vdda sky130_fd_pr__pfet_01v8_lvt w=26.4 l=20 ad=7.656 as=7.656 pd=53.38 ps=53.38
xbp4 t4 outp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18
xbn4 t4 outn t4 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18
xblp4 t4 clp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18
xbln4 t4 cln t4 vdda sky130_fd_pr__pfet_01v8_lvt w=52.8 l=20 ad=15.312 as=15.312 pd=106.18 ps=106.18

* CALIBRATION SWITCHES
* The output pair is held at the tuner's levels and the CL pair is shorted
* between integrations. Shunt switches only, so nothing sits in series with a
* signal node.
xholdp outp cal hp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 20 Ohm, so the node droops by under 0.5% of dV as gm3 ramps
xholdn outn cal hn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xholdp
xclr clp clr cln vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ns into CL/2

* WIRE LOADS
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_clp clp vss 10f
cwire_cln cln vss 10f
cwire_t0 t0 vss 10f
cwire_t1 t1 vss 10f
cwire_t2 t2 vss 15f
cwire_t3 t3 vss 20f
cwire_t4 t4 vss 30f
.ends biquad_in

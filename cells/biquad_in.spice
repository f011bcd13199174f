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
* about 18% left). The code then spans 0.71 to 1.34 of the capacitance that
* gives 200 kHz at tt in steps of 2.0% of it, and both nodes scale alike.
* The span takes the crossings' 150 to 241 kHz at code 16, and the ac bench
* there ends its search between codes 3 and 27.
xcp vdda outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.6 l=20 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ small, section B's ten gm1 gates and the tuner's Cr already sit on this node
xcn vdda outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12.6 l=20 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ matches xcp
xclp vdda clp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=82.7 l=20 ad=23.983 as=23.983 pd=165.98 ps=165.98 $ C = CL at every code with the gates on each node
xcln vdda cln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=82.7 l=20 ad=23.983 as=23.983 pd=165.98 ps=165.98 $ matches xclp

* BANKS
xbp0 t0 outp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.50 pF a step when on
xbn0 t0 outn t0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xblp0 t0 clp t0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbln0 t0 cln t0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1 t1 outp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn1 t1 outn t1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xblp1 t1 clp t1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbln1 t1 cln t1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2 t2 outp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbn2 t2 outn t2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xblp2 t2 clp t2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbln2 t2 cln t2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbp3 t3 outp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbn3 t3 outn t3 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58
xblp3 t3 clp t3 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbln3 t3 cln t3 vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbp4 t4 outp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58
xbn4 t4 outn t4 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58
xblp4 t4 clp t4 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58
xbln4 t4 cln t4 vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58

* CALIBRATION SWITCHES
* The output pair is held at the tuner's levels and the CL pair is shorted
* between integrations. Shunt switches only, so nothing sits in series with a
* signal node.
xholdp outp cal hp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 61 Ohm at vcm at tt, so the node droops by about 1% of dV at 9.4 uA as gm3 ramps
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

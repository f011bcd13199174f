.subckt modulator inp inn outp outn ph1 ph1b ph2 ph2b vddd vss

* The pfets never conduct, since the detector keeps both inputs within 0.1 V
* of ground. They stay in the gates because their overlap capacitance, driven
* by the complementary phase, takes 5% to 10% off the chopped residual.

* STRAIGHT ON PH1
xn1p outp ph1 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp1p outp ph1b inp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, its overlap opposes the nfet's feedthrough
xn1n outn ph1 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp1n outn ph1b inn vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, its overlap opposes the nfet's feedthrough

* CROSSED ON PH2
xn2p outn ph2 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp2p outn ph2b inp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, its overlap opposes the nfet's feedthrough
xn2n outp ph2 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp2n outp ph2b inn vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, its overlap opposes the nfet's feedthrough
.ends modulator

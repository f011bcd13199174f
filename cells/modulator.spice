.subckt modulator inp inn outp outn ph1 ph1b ph2 ph2b vddd vss

* STRAIGHT ON PH1
xn1p outp ph1 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp1p outp ph1b inp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cancels part of the nfet charge
xn1n outn ph1 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp1n outn ph1b inn vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cancels part of the nfet charge

* CROSSED ON PH2
xn2p outn ph2 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp2p outn ph2b inp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cancels part of the nfet charge
xn2n outp ph2 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp2n outp ph2b inn vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cancels part of the nfet charge
.ends modulator

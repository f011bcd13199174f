.subckt modulator inp inn outp outn ph1 ph1b ph2 ph2b vddd vss

* The pfets have no channel. With the detector at 0 V their gate-source
* voltage is 0 against a threshold of 0.7 V to 1.05 V, so they carry no
* current and inject no channel charge, and none of the nfets' channel charge
* is cancelled. Only their gate overlap, switched by the complementary phase,
* couples charge opposite to the nfets' overlap feedthrough. That takes 5% to
* 10% off the chopped residual, which is why they stay.

* STRAIGHT ON PH1
xn1p outp ph1 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp1p outp ph1b inp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, only its overlap couples charge
xn1n outn ph1 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp1n outn ph1b inn vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, only its overlap couples charge

* CROSSED ON PH2
xn2p outn ph2 inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp2p outn ph2b inp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, only its overlap couples charge
xn2n outp ph2 inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least charge injection
xp2n outp ph2b inn vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; no channel at 0 V to 0.1 V, only its overlap couples charge
.ends modulator

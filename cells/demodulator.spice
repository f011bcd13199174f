.subckt demodulator inp inn outp outn ph1 ph1b ph2 ph2b vddd vss

* STRAIGHT ON PH1
xn1p outp ph1 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kOhm at vcm (tt), small beside the 2 MOhm low-pass input
xp1p outp ph1b inp vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no channel at vcm, kept as in the modulator for its opposing overlap charge
xn1n outn ph1 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kOhm at vcm (tt)
xp1n outn ph1b inn vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no channel at vcm, kept as in the modulator for its opposing overlap charge

* CROSSED ON PH2
xn2p outn ph2 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kOhm at vcm (tt)
xp2p outn ph2b inp vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no channel at vcm, kept as in the modulator for its opposing overlap charge
xn2n outp ph2 inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kOhm at vcm (tt)
xp2n outp ph2b inn vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no channel at vcm, kept as in the modulator for its opposing overlap charge
.ends demodulator

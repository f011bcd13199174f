.subckt lpf_ota inp inn out vbp en vdda vss

* ENABLE
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
xswtail stail enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops about 10 mV at 2 uA
xswout sout enb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops about 20 mV at 8 uA
* Power-down holds the second-stage gate and the output at vss. Pulling the
* gate to vdda instead forward-biases the drain of xinp into its well, which
* is the floating tail, and turns the pair on.
xpdgate gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage on the high-impedance node
xpdout out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds out at vss when off

* INPUT STAGE
xtail tail vbp stail vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA from vbp
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion, area for 1.5 mV of offset with the loads
xinp gate inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches xinn
xload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA/sq, same density as xdrive
xloadout gate mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xload

* OUTPUT STAGE
* xdrive runs at the load density, so that its gate sits at the mirror
* voltage and the first stage is balanced at zero input.
xsource out vbp sout vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA from vbp
xdrive out gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ eight loads wide

* COMPENSATION
xrzero gate zero vss sky130_fd_pr__res_high_po_0p35 l=13 $ 15 kOhm, about 2/gm of xdrive, zero in the left half-plane
xcmiller zero out sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, 70 deg of margin at 20 pF and fast_cold
.ends lpf_ota

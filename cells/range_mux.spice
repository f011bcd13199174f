.subckt range_mux ina_p ina_n inb_p inb_n outp outn range vdda vss

* The switches are nfets alone. A pfet would have no channel at vcm, and the
* range changes only on the clock edge that raises lpf_rst, so there is no
* clock feedthrough to cancel.

* RANGE INVERTER
xinvp rangeb range vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, static control line
xinvn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* SECTION A IN THE LOW RANGE
xnap outp rangeb ina_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.4 kOhm at vcm (tt) into the demodulator
xnan outn rangeb ina_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* SECTION B IN THE HIGH RANGE
xnbp outp range inb_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xnbn outn range inb_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
.ends range_mux

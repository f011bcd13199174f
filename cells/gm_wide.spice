.subckt gm_wide inp inn outp outn vcm vbp en vdda vss

* ENABLE
* The bias cell pulls vbp to vdda in power-down, which turns every mirror
* here off. The nfet gates below are held low so that nothing floats.
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
xpdref nref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loads off in power-down
xpdcm ncm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ common-mode sinks off in power-down
xpdcas ncas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascodes off in power-down

* TAILS
* One tail on each source of the pair, as the triode degeneration needs.
xtailp sp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7.2 uA, more current per side over Gm for linearity
xtailn sn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtailp

* INPUT PAIR
* Wells on the sources keep the tails saturated at slow_cold with the inputs
* at vcm + 0.1 V. The drains cross so that the cell is non-inverting.
xinp outn inp sp sp sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ near weak inversion, area for offset
xinn outp inn sn sn sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xinp

* TRIODE DEGENERATION
* Gates on the inputs, so each side's degeneration follows the gate drive of
* its own input device and offsets part of the pair's compression.
xdegp sp inp mid sp sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ about six times the unit's resistance, Gm = 7.8 uS at tt
xdegn sn inn mid sn sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches xdegp

* CASCODED LOADS
* The fixed part carries most of the tail current, and the common-mode loop
* trims the rest through small sinks, so its gate node stays fast.
xcasp outp ncas xp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm ro of 100 over the loads
xcasn outn ncas xn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xcasp
xloadp xp nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ large area at high overdrive for offset
xloadn xn nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xloadp
xsinkp xp ncm vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ common-mode share, 3.2 uA at tt of 0 to 6 uA
xsinkn xn ncm vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xsinkp

* LOAD REFERENCE
* A cascoded diode, so that the reference sits at the loads' drain voltage
* and the loads copy it at their own drain voltage.
xrefp nref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA, wide enough to track the tails over corners
xrefc nref ncas nrx vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ scaled cascode
xrefn nrx nref vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=8 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ scaled load, 1 uA gives 4.0 uA in each load at tt

* CASCODE GATE
* The lower device sits in triode under the same gate, so the loads keep
* about their saturation voltage over the corners.
xcbp ncas vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA
xcbt ncas ncas cbx vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ denser than the cascodes, sets their gate at 0.84 V to 0.88 V over the corners
xcbb cbx ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the loads' drain voltage

* COMMON-MODE FEEDBACK
* Two pairs compare each output with vcm. The vcm sides feed the diode of the
* sinks, so a high output common mode draws more current.
xcmtp cmsp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA
xcmtn cmsn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 uA
xcmop vss outp cmsp cmsp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and short, near weak inversion for gain
xcmrp ncm vcm cmsp cmsp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side
xcmon vss outn cmsn cmsn sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ senses outn
xcmrn ncm vcm cmsn cmsn sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side
xcmd ncm ncm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:3 with each sink
.ends gm_wide

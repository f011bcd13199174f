.subckt biquad inp inn outp outn vcm vbp en vdda vss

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
* pfet_01v8_lvt in inversion, gate on the node and channel on vdda, as in
* section A.
xcp vdda outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=156 l=20 ad=45.24 as=45.24 pd=312.58 ps=312.58 $ 3,120 um2, with the node's gates gives f0 = 196 kHz at tt on the schematic, 190.5 kHz extracted
xcn vdda outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=156 l=20 ad=45.24 as=45.24 pd=312.58 ps=312.58 $ matches xcp
xclp vdda clp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=312 l=20 ad=90.48 as=90.48 pd=624.58 ps=624.58 $ CL = 2C, twice the area
xcln vdda cln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=312 l=20 ad=90.48 as=90.48 pd=624.58 ps=624.58 $ matches xclp
.ends biquad

.subckt biquad_in inp inn outp outn vcm vbp en vdda vss

* INPUT TRANSCONDUCTOR, K = 10
xgm1 inp inn outp outn vcm vbp en vdda vss gm_in

* DAMPING
* Output fed back to its own node, a resistor of 1/Gm that sets Q and k.
xgm2 outp outn outn outp vcm vbp en vdda vss gm

* GYRATOR
xgm4 outp outn clp cln vcm vbp en vdda vss gm
xgm3 clp cln outn outp vcm vbp en vdda vss gm

* SECTION CAPACITORS
* pfet_01v8_lvt in inversion, gate on the node and channel on vdda, so that
* C holds over process and f0 follows the bias resistor alone. Each node's
* device is trimmed for the gate load that the node already carries.
xcp vdda outp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=94 l=20 ad=27.26 as=27.26 pd=188.58 ps=188.58 $ smaller than CL by about section B's ten gm1 gates on this node
xcn vdda outn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=94 l=20 ad=27.26 as=27.26 pd=188.58 ps=188.58 $ matches xcp
xclp vdda clp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=158.8 l=20 ad=46.052 as=46.052 pd=318.18 ps=318.18 $ 3,180 um2, f0 = 194 kHz and Q = 0.99 at tt with C
xcln vdda cln vdda vdda sky130_fd_pr__pfet_01v8_lvt w=158.8 l=20 ad=46.052 as=46.052 pd=318.18 ps=318.18 $ matches xclp

* WIRE LOADS
cwire_outp outp vss 20f
cwire_outn outn vss 20f
cwire_clp clp vss 10f
cwire_cln cln vss 10f
.ends biquad_in

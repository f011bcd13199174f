.subckt tuner cal_en pol store strobe clpa clna outpa outna clpb clnb outpb outnb hpa hna hpb hnb dout_a dout_b vdda vddd vss

* CONTROL
xinven enb cal_en vddd vss tuner_inv
xinvenb en enb vddd vss tuner_inv
xinvpol polb pol vddd vss tuner_inv
xinvpolb poli polb vddd vss tuner_inv

* STORE SEQUENCE
* The ties open in signal order, Np and Nn first, then the second stage's
* inputs, then the latch's, so that each switch's charge is stored by the
* stage behind it. The later ties stay closed from power-down until the
* first store has been armed, so that their nodes do not wake up far from
* vl and dump their charge on it at the first store.
xnstore s1b store en vddd vss tuner_nand2
xinvs1 s1 s1b vddd vss tuner_inv
xdly1a d1a s1 vddd vss tuner_slow
xdly1b d1b d1a vddd vss tuner_slow
xnorarm armed enb armedb vddd vss tuner_nor2
xnorarmb armedb s1 armed vddd vss tuner_nor2
xnor2 s2b d1b armedb vddd vss tuner_nor2
xinvs2 s2 s2b vddd vss tuner_inv
xdly2a d2a s2 vddd vss tuner_slow
xdly2b d2b d2a vddd vss tuner_slow
xnor3 s3b d2b armedb vddd vss tuner_nor2
xinvs3 s3 s3b vddd vss tuner_inv

* SAMPLE AND OUTPUT CLOCK
* Each comparator samples Np and Nn at the rise of strobe, the end of the
* second integration, and tracks again when store rises. lclk releases dout
* after the preamplifier has settled on the held input, a fixed charge time
* of the delay capacitor from the preamplifier's own bias.
xinvstore storeb store vddd vss tuner_inv
xntrack track strobe en storeb vddd vss tuner_nand3
xnstrobe strobeb strobe en vddd vss tuner_nand2
xdlysw dlysrc strobeb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge switch
xdlysrc dly pbias dlysrc vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA, half the bias diode
xdlyrst dly strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the delay capacitor while strobe is low
xcdly1 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 12 units, 0.52 pF, 1.0 us at tt and 1.4 us at slow_hot to the sense threshold
xcdly2 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly3 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly4 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly5 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly6 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly7 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly8 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly9 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly10 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly11 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcdly12 dly vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xdlysp dlyb dly vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the input ramps slowly
xdlysn dlyb dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the input ramps slowly
xnorclk lclk dlyb strobeb vddd vss tuner_nor2

* BIAS
* A Vgs over a resistor. The loop holds node a at the Vgs of xref1, so the
* current is Vgs / R and does not take vdda - Vgs. xref1's long channel
* lowers its Vgs at ff roughly as far as res_high_po falls there, which keeps
* the current within +16% and -12% of tt over the locked corners, where the
* resistor from vdda gave +41% at fast_hot.
xcorep pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core diode, 0.5 uA
xcoreb b pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 uA into xref1
xref1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its Vgs falls at the fast corners as the resistor does
xref2 pc b a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower, low Vt for headroom at 1.62 V
xrref1 a r1 vss sky130_fd_pr__res_high_po_0p35 l=300 $ 1.8 MOhm in six, 0.47 uA at tt
xrref2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=300
xrref3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=300
xrref4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=300
xrref5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=300
xrref6 r5 vss vss sky130_fd_pr__res_high_po_0p35 l=300

* START-UP
* The core also rests with no current. xsu1 conducts while pc sits near vdda
* and a near vss, and is below threshold once the core runs. Any current it
* keeps there only passes beside xref2 into the resistor, so the solution
* does not move.
xsu1 pc pc su vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long
xsu2 su en a vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ open in power-down, where pc is at vdda

* MIRRORS
* Every mirror gate is pulled to its off rail in power-down.
xcoren nbias pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 uA into the nfet diode
xndio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, 0.5 uA
xnpmir pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the pfet diode
xpdio pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet reference diode, 0.5 uA
xpdpc pc en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down
xpdb b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down
xpdnb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down
xpdpb pbias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down

* INPUT LEVELS
* A second divider, so that the charge which the comparators' ties take at
* each store never reaches the held levels. Np and Nn draw the charge of Cs
* and Cr at wake-up, so their level vb comes from a follower, which sources
* fast. The later stages' ties take only their coupling capacitors' charge
* and sit on vl directly. The string is res_high_po, because the kit's
* res_xhigh_po model overflows in ngspice at slow_hot at this length.
* Np and Nn leave vb in opposite directions over a decision and share their
* charge through the ties at the next store, so the follower's sink can be
* small. The smaller sink raises vb by about 50 mV, which also gives the
* first stage's tail more room at slow_cold.
xlvlsw l10 enb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xrlvl10 l10 l9 vss sky130_fd_pr__res_high_po_0p35 l=600 $ 0.6 MOhm, 0.3 uA for the string at tt
xrlvl9 l9 l8 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl8 l8 l7 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl7 l7 l6 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl6 l6 l5 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl5 l5 l4 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl4 l4 l3 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl3 l3 l2 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl2 l2 l1 vss sky130_fd_pr__res_high_po_0p35 l=600
xrlvl1 l1 vss vss sky130_fd_pr__res_high_po_0p35 l=600
xcvl l5 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16 $ 0.5 pF, holds vl = vdda / 2 against the ties
xcvg l7 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=16 $ 0.5 pF, holds the follower's gate
xvbfol vdda l7 vb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, vb = 0.7 vdda less one low-Vt drop, 0.59 V to 0.93 V over the corners
xvbsnk vb nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.12 uA, a quarter of the bias diode

* HELD-LEVEL DIVIDER
* 69 equal units, the bias cell's 6 of 23 taken three times, so that vc is
* tap 18 and the two levels sit one unit either side (dV = vdda / 34.5).
xdivsw t69 enb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kOhm, 0.07% of the string
xrdiv69 t69 t68 vss sky130_fd_pr__res_high_po_0p35 l=45 $ 46 kOhm, 3.2 MOhm and 0.57 uA for the string at tt
xrdiv68 t68 t67 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv67 t67 t66 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv66 t66 t65 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv65 t65 t64 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv64 t64 t63 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv63 t63 t62 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv62 t62 t61 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv61 t61 t60 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv60 t60 t59 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv59 t59 t58 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv58 t58 t57 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv57 t57 t56 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv56 t56 t55 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv55 t55 t54 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv54 t54 t53 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv53 t53 t52 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv52 t52 t51 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv51 t51 t50 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv50 t50 t49 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv49 t49 t48 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv48 t48 t47 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv47 t47 t46 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv46 t46 t45 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv45 t45 t44 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv44 t44 t43 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv43 t43 t42 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv42 t42 t41 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv41 t41 t40 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv40 t40 t39 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv39 t39 t38 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv38 t38 t37 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv37 t37 t36 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv36 t36 t35 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv35 t35 t34 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv34 t34 t33 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv33 t33 t32 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv32 t32 t31 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv31 t31 t30 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv30 t30 t29 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv29 t29 t28 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv28 t28 t27 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv27 t27 t26 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv26 t26 t25 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv25 t25 t24 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv24 t24 t23 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv23 t23 t22 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv22 t22 t21 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv21 t21 t20 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv20 t20 t19 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv19 t19 t18 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv18 t18 t17 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv17 t17 t16 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv16 t16 t15 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv15 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv14 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv13 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv12 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv11 t11 t10 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv10 t10 t9 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv9 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv8 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv7 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv6 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv5 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv4 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv3 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv2 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=45
xrdiv1 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=45

* POLARITY
* The levels swap ahead of the buffers, so that each buffer's offset stays
* on its own output.
xpolpa bufinp poli t19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pol = 1, hpa and hpb high
xpolpb bufinp polb t17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pol = 0, hpa and hpb low
xpolna bufinn poli t17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pol = 1, hna and hnb low
xpolnb bufinn polb t19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pol = 0, hna and hnb high

* BUFFERS
* One pair for each section, both from the same polarity switches. On a
* shared pair, section B's gm1 returned the held difference onto section
* A's held node and both sections' gm3 currents sagged the same outputs.
xbufpa bufinp hpa pbias nbias pc vbn vbp en enb vdda vss tuner_buf
xbufna bufinn hna pbias nbias pc vbn vbp en enb vdda vss tuner_buf
xbufpb bufinp hpb pbias nbias pc vbn vbp en enb vdda vss tuner_buf
xbufnb bufinn hnb pbias nbias pc vbn vbp en enb vdda vss tuner_buf

* CLASS-AB BIAS
* One pair of chains sets the idle current of all four output stages. Their
* gates load vbn and vbp only, as the tails already load pbias and nbias.
* Each source is two 2/4 copies of its bias diode in series, because a
* single 1/4 device copied 0.35 uA from pbias and 0.21 uA from nbias. The
* output replicas are series pairs as well, since single narrow replicas
* moved the idle current by up to 17% at the slow and fast corners.
xcnsrc1 vbn pbias cnsrc vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.23 uA with xcnsrc2
xcnsrc2 cnsrc pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn2 vbn vbn cn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xfn, same size and current
xcn1a cn cn cnb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xoutn at 1:8 with xcn1b, 2.4 uA idle at tt
xcn1b cnb cn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpsnk1 vbp nbias cpsnk vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.23 uA with xcpsnk2
xcpsnk2 cpsnk nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 vbp vbp cp vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xfp, same size and current
xcp1a cp cp cpb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of xoutp at 1:8 with xcp1b
xcp1b cpb cp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chain off
xpdvbp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chain off

* SECTION A CS, 9 UNITS A SIDE
* c0 is the top plate, on the comparator node.
xcsap1 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit, 43 fF
xcsap2 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap3 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap4 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap5 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap6 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap7 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap8 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsap9 npa clpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan1 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit, 43 fF
xcsan2 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan3 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan4 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan5 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan6 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan7 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan8 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsan9 nna clna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* SECTION A CR, 55 UNITS A SIDE
* Half of Cr on each side of the section's hold switch, so that the
* switch's drop, which ramps with the load current, enters the threshold
* at its mean over the integration, as it enters gm4. The buffer's own sag
* settles within a few percent of the period and enters almost whole.
* 55:9 rather than 56:9, because section A's f0 in the channel runs about
* 1.6% above the one its CL swing gives over the corners.
xcraon1 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcraon2 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon3 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon4 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon5 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon6 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon7 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon8 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon9 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon10 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon11 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon12 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon13 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon14 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon15 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon16 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon17 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon18 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon19 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon20 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon21 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon22 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon23 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon24 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon25 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon26 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraon27 npa outna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop1 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcraop2 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop3 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop4 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop5 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop6 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop7 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop8 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop9 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop10 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop11 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop12 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop13 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop14 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop15 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop16 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop17 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop18 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop19 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop20 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop21 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop22 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop23 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop24 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop25 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop26 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcraop27 nna outpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn1 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcrahn2 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn3 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn4 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn5 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn6 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn7 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn8 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn9 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn10 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn11 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn12 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn13 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn14 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn15 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn16 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn17 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn18 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn19 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn20 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn21 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn22 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn23 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn24 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn25 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn26 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn27 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahn28 npa hna sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp1 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcrahp2 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp3 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp4 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp5 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp6 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp7 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp8 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp9 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp10 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp11 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp12 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp13 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp14 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp15 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp16 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp17 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp18 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp19 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp20 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp21 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp22 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp23 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp24 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp25 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp26 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp27 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrahp28 nna hpa sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* SECTION A COMPARATOR
xcmpa npa nna vb l5 s1 s2 s3 track lclk dout_a nbias en enb vdda vddd vss tuner_cmp

* SECTION B CS, 18 UNITS A SIDE
* c0 is the top plate, on the comparator node.
xcsbp1 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit, 43 fF
xcsbp2 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp3 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp4 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp5 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp6 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp7 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp8 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp9 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp10 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp11 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp12 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp13 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp14 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp15 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp16 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp17 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbp18 npb clpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn1 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit, 43 fF
xcsbn2 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn3 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn4 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn5 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn6 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn7 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn8 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn9 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn10 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn11 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn12 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn13 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn14 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn15 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn16 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn17 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsbn18 nnb clnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* SECTION B CR, 62 UNITS A SIDE
* Half of Cr on each side of the section's hold switch, so that the
* switch's drop, which ramps with the load current, enters the threshold
* at its mean over the integration, as it enters gm4. Section B's CL swing
* runs about 11% above the one its own f0 gives, because gm3 is not quite
* 2 gm4 and its nodes carry unequal gate loads, so Cr:Cs is 62:18 rather
* than section A's ratio over two.
xcrbon1 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcrbon2 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon3 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon4 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon5 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon6 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon7 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon8 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon9 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon10 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon11 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon12 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon13 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon14 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon15 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon16 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon17 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon18 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon19 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon20 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon21 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon22 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon23 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon24 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon25 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon26 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon27 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon28 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon29 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon30 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbon31 npb outnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop1 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcrbop2 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop3 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop4 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop5 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop6 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop7 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop8 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop9 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop10 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop11 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop12 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop13 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop14 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop15 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop16 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop17 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop18 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop19 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop20 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop21 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop22 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop23 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop24 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop25 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop26 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop27 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop28 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop29 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop30 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbop31 nnb outpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn1 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcrbhn2 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn3 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn4 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn5 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn6 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn7 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn8 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn9 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn10 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn11 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn12 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn13 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn14 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn15 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn16 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn17 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn18 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn19 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn20 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn21 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn22 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn23 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn24 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn25 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn26 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn27 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn28 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn29 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn30 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhn31 npb hnb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp1 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
xcrbhp2 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp3 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp4 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp5 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp6 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp7 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp8 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp9 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp10 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp11 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp12 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp13 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp14 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp15 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp16 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp17 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp18 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp19 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp20 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp21 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp22 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp23 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp24 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp25 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp26 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp27 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp28 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp29 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp30 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcrbhp31 nnb hpb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* SECTION B COMPARATOR
xcmpb npb nnb vb l5 s1 s2 s3 track lclk dout_b nbias en enb vdda vddd vss tuner_cmp

* WIRE LOADS
cwire_hpa hpa vss 30f
cwire_hna hna vss 30f
cwire_hpb hpb vss 30f
cwire_hnb hnb vss 30f
cwire_track track vss 10f
cwire_lclk lclk vss 10f
.ends tuner

.subckt tuner_buf inp out pbias nbias pc vbn vbp en enb vdda vss

* INPUT STAGE
* Mirrors are repeated copies of the 2/4 bias diodes, whose ratio does not
* move with width. The tail is two instances rather than m=2, because the
* copies of one instance share a single mismatch draw.
xtail1 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA each, 1 uA in all
xtail2 tail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinm dm out tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feedback side, weak inversion at 0.5 uA
xinp x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xinm
xmird dm dm vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, 0.5 uA
xmiro x dm vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmird

* CLASS-AB CONTROL
* The floating pair carries 0.5 uA from y to x. Its gates sit one output
* device and one floating device from each rail, so the output devices idle
* at their scaled chain current whatever the supply. Low-Vt devices leave
* the pfet chain room at 1.62 V. The floating devices and their replicas are
* long, because at l = 1 the drain of xfn sat about 1 V above its replica's
* and the idle current rose 1.8 times at fast_hot.
*
* y idles only a few hundred mV below vdda at ff. The source into y is a
* low-Vt copy of the core's diode, which stays saturated there. A regular
* device from pbias went into triode while the buffer sank the load, and its
* current then moved with y and cut the first stage's gain.
xabsrc y pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.5 uA into y, low Vt from the core's diode
xabsnk x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA out of x
xfn y vbn x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA, same density as xcn2
xfp x vbp y vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA, same density as xcp2

* OUTPUT
* The resistor moves the Miller zero into the left half-plane, which buys
* back the margin that the low idle current costs into 50 pF. Keep it near
* 70 kOhm, because 120 kOhm with 1.5 pF left 17 degrees into 20 pF at
* slow_hot with 9.4 uA of load, and 76 kOhm with 2 pF left 37 degrees into
* 50 pF at fast_cold with 9.4 uA.
xoutn out x vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.4 uA idle at tt, sinks the held node's current
xoutp out y vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so that its Vsg keeps y clear of vdda, sources the held node's current
xrz out ccz vss sky130_fd_pr__res_high_po_0p35 l=70 $ 70 kOhm
xcc ccz x sky130_fd_pr__cap_mim_m3_1 w=36 l=26 $ 2 pF Miller capacitor

* POWER-DOWN
xpdx x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink off
xpdy y en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source off
.ends tuner_buf

.subckt tuner_cmp np nn vb vl s1 s2 s3 track lclk dout nbias en enb vdda vddd vss

* INPUT TIES
xtienp np s1 vb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ store
xtienn nn s1 vb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xtienp
xoffnp np enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Cs and Cr to vss in normal operation
xoffnn nn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xoffnp

* SAMPLE AND HOLD
* Np and Nn are within a few mV of each other near the threshold, so the
* two switches inject the same charge.
xshp npi track np vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens at the rise of strobe
xshn nni track nn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xshp
xchp1 npi vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ four units, 0.17 pF against 0.25 fC of switch charge
xchp2 npi vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xchp3 npi vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xchp4 npi vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xchn1 nni vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xchn2 nni vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xchn3 nni vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xchn4 nni vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* PREAMPLIFIER STAGE 1
* Gain of about 8 into poly loads, so that the output level needs no
* common-mode loop. The tail runs at 0.2 uA, so each load is 3.4 MOhm to
* keep that gain. The added part is res_high_po rather than a longer
* res_xhigh_po, whose model overflowed in ngspice at slow_hot in the
* input-level string. It sits on the supply side, where its own capacitance
* slows the stage least.
xtail1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA, half the diode's width
xinp1 o1n npi t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near weak inversion
xinn1 o1p nni t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches
xrlp1top vdda mid1p vss sky130_fd_pr__res_high_po_0p35 l=1900 $ 1.9 MOhm
xrlp1 mid1p o1p vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ 1.5 MOhm, 0.34 V across both at 0.1 uA
xrln1top vdda mid1n vss sky130_fd_pr__res_high_po_0p35 l=1900 $ matches
xrln1 mid1n o1n vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ matches

* COUPLING TO STAGE 2
* The output offset of stage 1 is stored here while s2 is high.
xcc1p1 i2p o1p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ two units, 86 fF against 17 fF of gate
xcc1p2 i2p o1p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcc1n1 i2n o1n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcc1n2 i2n o1n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xtie2p i2p s2 vl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ store
xtie2n i2n s2 vl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches

* PREAMPLIFIER STAGE 2
* Gain of about 8 into poly loads, so that the output level needs no
* common-mode loop. Sized as stage 1.
xtail2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA, half the diode's width
xinp2 o2n i2p t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near weak inversion
xinn2 o2p i2n t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches
xrlp2top vdda mid2p vss sky130_fd_pr__res_high_po_0p35 l=1900 $ 1.9 MOhm
xrlp2 mid2p o2p vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ 1.5 MOhm, 0.34 V across both at 0.1 uA
xrln2top vdda mid2n vss sky130_fd_pr__res_high_po_0p35 l=1900 $ matches
xrln2 mid2n o2n vss sky130_fd_pr__res_xhigh_po_0p35 l=200 $ matches

* COUPLING TO THE LATCH
xcc2p1 lp o2p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ two units
xcc2p2 lp o2p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcc2n1 ln o2n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcc2n2 ln o2n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xtie3p lp s3 vl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ store
xtie3n ln s3 vl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches

* DECISION
* A static third stage and a current-limited inverting stage in place of a
* clocked latch, so that the decision is the one DC solution of its input.
* A StrongARM here was resolved either way by the channel benches' 50 ns
* steps, whatever its input. o4 is low when lp is above ln, which is dout = 1.
xtail3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 uA, half the diode's width
xin3p d3 lp t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stages 1 and 2
xin3n o3 ln t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches
xmir3d d3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, 0.1 uA
xmir3o o3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmir3d
xcs4 o4 o3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the mirror's W/L on a quarter of its gate, which is most of o3's load, so o3 slews fast enough at 0.1 uA
xsink4 o4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.13 uA, a quarter of the bias diode
xpdo3 o3 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds xcs4 off in power-down

* OUTPUT
* dout follows the decision only while lclk is high and is low otherwise.
xinvclk lclkb lclk vddd vss tuner_inv
xnorout dout o4 lclkb vddd vss tuner_nor2
.ends tuner_cmp

.subckt tuner_inv y a vddd vss
xp y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high Vt, low leakage
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
.ends tuner_inv

.subckt tuner_slow y a vddd vss
xp y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few ns a stage
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few ns a stage
.ends tuner_slow

.subckt tuner_nand2 y a b vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpb y b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, doubled
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, doubled
.ends tuner_nand2

.subckt tuner_nand3 y a b c vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpb y b vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpc y c vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, tripled
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, tripled
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, tripled
.ends tuner_nand3

.subckt tuner_nor2 y a b vddd vss
xpa mid a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, doubled
xpb y b mid vddd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, doubled
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic
.ends tuner_nor2

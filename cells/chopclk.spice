.subckt chopclk clk en ph1 ph1b ph2 ph2b vddd vss

* PHASE GATES
* Each phase needs its clock level, en and the other phase's complement after
* the delay line, so en low holds both phases off with every switch open.
* en must rise while clk is high, as it does from the sequencer's flop. clkb
* is therefore held low while en is low, so that phase 2's gate does not race
* clkb's fall when en rises. An en edge just before a clock edge can still
* leave a runt pulse that the delay line does not see.
xenb en enb vddd vss chopclk_inv
xclkb clk enb clkb vddd vss chopclk_nor2
xgate1 clk en ph2bd n1 vddd vss chopclk_nand3
xgate2 clkb en ph1bd n2 vddd vss chopclk_nand3

* PHASE 1 DRIVERS
* The pfets of the drivers and of their inverters are high-Vt devices. While
* en is low, those on ph1 and ph2 are off, and as regular devices they leaked
* 0.27 uA at fast_hot.
xbuf1 n1 n1b vddd vss chopclk_inv
xdrv1 n1 ph1 vddd vss chopclk_drv
xdrv1b n1b ph1b vddd vss chopclk_drv

* PHASE 2 DRIVERS
xbuf2 n2 n2b vddd vss chopclk_inv
xdrv2 n2 ph2 vddd vss chopclk_drv
xdrv2b n2b ph2b vddd vss chopclk_drv

* NON-OVERLAP DELAYS
* The delay starts at the driven complement, so the gap also covers the edge
* on the loaded phase line.
xdly1a ph1b d1a vddd vss chopclk_dly
xdly1b d1a d1b vddd vss chopclk_dly
xdly1c d1b d1c vddd vss chopclk_dly
xdly1d d1c ph1bd vddd vss chopclk_dly
xdly2a ph2b d2a vddd vss chopclk_dly
xdly2b d2a d2b vddd vss chopclk_dly
xdly2c d2b d2c vddd vss chopclk_dly
xdly2d d2c ph2bd vddd vss chopclk_dly
.ends chopclk

.subckt chopclk_inv a y vddd vss
xp y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high Vt, off while en is low
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one driver
.ends chopclk_inv

.subckt chopclk_drv a y vddd vss
xp y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high Vt, off while en is low; 45 fF of wire and gates in 0.5 ns
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
.ends chopclk_drv

.subckt chopclk_dly a y vddd vss
xp y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the stage delay
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the stage delay
.ends chopclk_dly

.subckt chopclk_nor2 a b y vddd vss
xpa mid a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, doubled
xpb y b mid vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, doubled
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the inverter
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the inverter
.ends chopclk_nor2

.subckt chopclk_nand3 a b c y vddd vss
xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter
xpb y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter
xpc y c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, tripled
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, tripled
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, tripled
.ends chopclk_nand3

cuechop tuner: threshold of both section comparators, held-level buffers and current

.include cells/tuner.spice

* DECISION PARAMETERS
* ka and kb set each section's CL swing against its ideal threshold, the
* section's a times the nominal dV (vdd / 34.5). offset is a common term added
* to both integrations. gload scales the sections' gm3 currents into the held
* nodes (1 is each section's own gm3, 0 none, negative reversed). Each a
* follows its section's Cr:Cs. Section A's is 2 pi (1 - 0.009) scaled from
* 56:9 to 55:9, and section B's is 7% above pi (1 - 0.009) scaled from
* 60:18 to 62:18, since each section's f0 in the channel sits that far from
* the one its CL swing gives.
.param ka=0 kb=0 offset=0 gload=1 tick_at=26u
.param dvnom={vdd/34.5} aa={6.283185307*(1-0.009)*55/56} ab={3.141592654*(1-0.009)*1.07*62/60}
.param xa={aa*dvnom*(1+ka)} xb={ab*dvnom*(1+kb)} vcl={0.26*vdd}
.param gm3a={15u*gload} gm3b={30u*gload}

* SUPPLIES
* The tuner has its own supplies, so that its current is read alone.
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vbench vbench 0 {vddd}

* CONTROLS THROUGH KIT BUFFERS
* One decision on a 5 us clock from E1 = 5 us: pol = 0 and store at F1, first
* integration from E2, store falls at E3, pol = 1 at F3, second integration
* from E4, strobe at the next E1 until the next E2, and store rises again at
* the next F1 as the following decision would have it.
vcal_src cal_src 0 pwl(0 0 1u 0 1.001u {vddd})
vpol_src pol_src 0 pwl(0 {vddd} 7.5u {vddd} 7.501u 0 17.5u 0 17.501u {vddd})
vstore_src store_src 0 pwl(0 0 7.5u 0 7.501u {vddd} 15u {vddd} 15.001u 0 27.5u 0 27.501u {vddd})
vstrobe_src strobe_src 0 pwl(0 0 25u 0 25.001u {vddd})
xbuf_cal cal_src 0 0 vbench vbench cal_en sky130_fd_sc_hd__buf_2
xbuf_pol pol_src 0 0 vbench vbench pol sky130_fd_sc_hd__buf_2
xbuf_store store_src 0 0 vbench vbench store sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_src 0 0 vbench vbench strobe sky130_fd_sc_hd__buf_2

* INTEGRATION SHAPES
* Each rises over exactly one clock period, holds 0.3 us for the comparator
* and falls as the section's clear would pull the CL nodes together.
vshape1 shape1 0 pwl(0 0 10u 0 15u 1 15.3u 1 15.5u 0)
vshape2 shape2 0 pwl(0 0 20u 0 25u 1 25.3u 1 25.5u 0)

* TIME STEPS AT THE LATCH
* The latch regenerates in tens of ps from a held input. With the long steps
* that suit the rest of the decision, the implicit integration holds it at its
* unstable middle point, so a pulse source forces steps of 0.5 ns for 40 ns
* from just before the latch clock, whose time the control script finds.
vtick tick 0 pulse(0 1 {tick_at} 0.05n 0.05n 0.2n 0.5n 80)
rtick tick 0 1meg

* SECTION A
* CL nodes from bench sources, output nodes on their capacitors held from
* hpa and hna through the section's switches, and gm3's current into them.
bclpa clpa 0 v = {vcl} + 0.5 * (({offset} - {xa}) * v(shape1) + ({offset} + {xa}) * v(shape2))
bclna clna 0 v = {vcl} - 0.5 * (({offset} - {xa}) * v(shape1) + ({offset} + {xa}) * v(shape2))
xholdpa outpa cal_en hpa 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xholdna outna cal_en hna 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
coutpa outpa 0 25p
coutna outna 0 25p
bgm3pa outpa 0 i = {gm3a} * (v(clpa) - v(clna))
bgm3na outna 0 i = -{gm3a} * (v(clpa) - v(clna))

* SECTION B
bclpb clpb 0 v = {vcl} + 0.5 * (({offset} - {xb}) * v(shape1) + ({offset} + {xb}) * v(shape2))
bclnb clnb 0 v = {vcl} - 0.5 * (({offset} - {xb}) * v(shape1) + ({offset} + {xb}) * v(shape2))
xholdpb outpb cal_en hpb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xholdnb outnb cal_en hnb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
coutpb outpb 0 20p
coutnb outnb 0 20p
bgm3pb outpb 0 i = {gm3b} * (v(clpb) - v(clnb))
bgm3nb outnb 0 i = -{gm3b} * (v(clpb) - v(clnb))

* TUNER UNDER TEST
xdut cal_en pol store strobe clpa clna outpa outna clpb clnb outpb outnb hpa hna hpb hnb dout_a dout_b vdda vddd 0 tuner
cdout_a dout_a 0 5f
cdout_b dout_b 0 5f

* STATIC TUNER FOR THE OUTPUT IMPEDANCE
* Enabled with pol = 1 and store high, each section's output nodes on its
* own held levels, and a DC load current with an AC probe on hpa, whose
* section has the larger output capacitors.
vzdda zdda 0 {vdd}
vzddd zddd 0 {vddd}
vzen zen 0 {vddd}
vzpol zpol 0 {vddd}
vzstore zstore 0 {vddd}
vzstrobe zstrobe 0 0
vzcl zcl 0 {vcl}
xzout zen zpol zstore zstrobe zcl zcl zpa zna zcl zcl zpb znb zhpa zhna zhpb zhnb zda zdb zdda zddd 0 tuner
xzholdpa zpa zen zhpa 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzholdna zna zen zhna 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzholdpb zpb zen zhpb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xzholdnb znb zen zhnb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
czpa zpa 0 25p
czna zna 0 25p
czpb zpb 0 20p
cznb znb 0 20p
izload zhpa 0 dc 6u ac 1

.control
set noaskquit
option numdgt=7
option method=gear

* IDLE CURRENT
* At time zero cal_en is low, so the operating point is power-down. Each
* figure is kept in a variable, because vectors stay behind in their plot.
op
let idle_ua = -(i(vvdda) + i(vvddd)) * 1e6
print idle_ua
let vdd_now = v(vdda)
let vddd_now = v(vddd)
set vdd_text = "$&vdd_now"
set vddd_text = "$&vddd_now"

* OUTPUT IMPEDANCE
* The largest impedance of hpa from 1 Hz to 100 kHz, the buffer sinking and
* then sourcing 6 uA.
ac dec 20 1 100k
let zmag = abs(v(zhpa))
meas ac zsink max zmag
set zsink_text = "$&zsink"
alter @izload[dc] = -6u
ac dec 20 1 100k
let zmag = abs(v(zhpa))
meas ac zsource max zmag
let buffer_rout_ohm = zsource
if $zsink_text gt zsource
  let buffer_rout_ohm = $zsink_text
end
print buffer_rout_ohm

* THRESHOLD SEARCH
* One decision a run, and a bisection on both sections' swings at once, from
* -35% to +8% of the nominal threshold in steps of 0.01%, since the held
* difference sags under the load current. The
* threshold is taken against a times the held difference that the section's
* output node carried on average over the two integrations, which is what gm4
* integrates. Cases: gm3's load with no offset, +20 mV and -20 mV on both
* integrations, then no load current, and a tenth of it reversed, which
* raises the held level by 1% to 3% over an integration.
* LATCH TIME
tran 50n 30u
meas tran tlclk when v(xdut.lclk)=$vddd_text/2 rise=1 from=25u
let latch_after_strobe_us = (tlclk - 25u) * 1e6
print latch_after_strobe_us
let tick_now = tlclk - 5n
set tick_text = "$&tick_now"
alterparam tick_at = $tick_text

set worst_a = 0
set worst_b = 0
foreach case 0 1 2 3 4
  alterparam offset = 0
  alterparam gload = 1
  if $case eq 1
    alterparam offset = 0.02
  end
  if $case eq 2
    alterparam offset = -0.02
  end
  if $case eq 3
    alterparam gload = 0
  end
  if $case eq 4
    alterparam gload = -0.1
  end
  set lo_a = -0.35
  set hi_a = 0.08
  set lo_b = -0.35
  set hi_b = 0.08
  repeat 12
    let ka_now = ($lo_a + $hi_a) / 2
    let kb_now = ($lo_b + $hi_b) / 2
    set ka_text = "$&ka_now"
    set kb_text = "$&kb_now"
    alterparam ka = $ka_text
    alterparam kb = $kb_text
    reset
    tran 50n 30u

    * dout is read before store rises again at 27.5 us. The static decision
    * stage follows its tied inputs from then on, so a later read gives the
    * comparator's offset and not the decision.
    meas tran da find v(dout_a) at=27.4u
    meas tran db find v(dout_b) at=27.4u
    if da gt $vddd_text / 2
      set hi_a = $ka_text
    else
      set lo_a = $ka_text
    end
    if db gt $vddd_text / 2
      set hi_b = $kb_text
    else
      set lo_b = $kb_text
    end
  end

  * THRESHOLD AGAINST THE MEAN HELD DIFFERENCE
  let vda = v(outpa) - v(outna)
  let vdb = v(outpb) - v(outnb)
  meas tran a1 avg vda from=10u to=15u
  meas tran a2 avg vda from=20u to=25u
  meas tran b1 avg vdb from=10u to=15u
  meas tran b2 avg vdb from=20u to=25u
  meas tran a1end find vda at=14.99u
  meas tran a2end find vda at=24.99u
  meas tran a1start find vda at=10.01u
  meas tran a2start find vda at=20.01u
  let dvnom = $vdd_text / 34.5
  let dva = (a2 - a1) / 2
  let dvb = (b2 - b1) / 2
  let drift_pct = 100 * ((a2end - a1end) - (a2start - a1start)) / (2 * dva)
  let kth_a = ($lo_a + $hi_a) / 2
  let kth_b = ($lo_b + $hi_b) / 2
  let err_a = 100 * ((1 + kth_a) * dvnom / dva - 1)
  let err_b = 100 * ((1 + kth_b) * dvnom / dvb - 1)
  echo case $case
  print kth_a kth_b dva dvb drift_pct err_a err_b
  if kth_a lt -0.349 or kth_a gt 0.079
    echo threshold of section A outside the search
    let err_a = 1000
  end
  if kth_b lt -0.349 or kth_b gt 0.079
    echo threshold of section B outside the search
    let err_b = 1000
  end
  if abs(err_a) gt abs($worst_a)
    set worst_a = "$&err_a"
  end
  if abs(err_b) gt abs($worst_b)
    set worst_b = "$&err_b"
  end

  * CURRENT AND POLARITY SETTLING ON THE FIRST CASE
  if $case eq 0
    meas tran cal_vdda avg i(vvdda) from=5u to=30u
    meas tran cal_vddd avg i(vvddd) from=5u to=30u
    let cal_ua = -(cal_vdda + cal_vddd) * 1e6
    print cal_ua
    let pol_err = abs(vda - a2start)
    let pol_band = 0.001 * dva
    meas tran pol_last when pol_err=pol_band cross=last from=17.5u to=20u
    let pol_settle_us = (pol_last - 17.5u) * 1e6
    print pol_settle_us
  end
end
let threshold_err_a_pct = $worst_a
let threshold_err_b_pct = $worst_b
print threshold_err_a_pct threshold_err_b_pct
.endc
.end

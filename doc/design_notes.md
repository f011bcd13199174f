# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs of the named bench at the named corner.

## Transconductors

- **Tails short by a third.** A pfet switch in series with the tail sources (4/0.5) dropped 30 mV at 15 uA, and the tails, which run near weak inversion, lost a third of their current (4.0 uA for 6 uA). We removed the series switch. The bias cell pulls vbp to vdda in power-down, which turns every mirror off, and the nfet gates are held low by small pull-downs.
- **Narrow mirrors copy the wrong current.** A pfet_01v8 of W = 1 um, L = 2 um under vbp carried 1.5 uA against 1.0 uA scaled from the 4/2 diode, and the ratio moved by 8% over the corners. The fixed part of each load then exceeded the tail and the output common mode fell to 0.06 V. References now use W/L = 3/6 devices, whose ratio to the tails moves by 3% over the corners, and the load reference is a cascoded diode at the loads' own drain voltage.
- **Common-mode loop out of range.** With the common-mode sinks at a tenth of the load current, the loop could not absorb the spread between the fixed load and the tail, and the output common mode sat 70 mV to 90 mV low at slow_cold. The sinks now carry about half of each side's current (2.7 uA at tt, of 0 to 6 uA) from a 1:3 mirror, and the sensing pairs are wide and short (8/1), which brought the error within 23 mV for the unit, 36 mV for gm_wide and 45 mV for gm_in over the five corners (gm bench).
- **The unit compresses too much for section B's full swing.** The triode-degenerated pair runs near weak inversion at 5.6 uA a side, where the triode devices have little gate drive too. The unit's Gm falls by 2.4% at 127 mV at tt and by 4.6% at slow_cold (gm bench). gm_wide has about six times the degeneration and 7.2 uA a side, and gives 0.93% at tt but 2.1% at slow_cold. Only gm_wide takes section B's full swing.
- **Compression of gm_wide at slow_cold, first attempt.** gm_wide (7.2 uA a side, 24/8 pair, 1.3/1 triode devices) gives 0.78% at tt but 2.13% at slow_cold in the section bench. In the gm bench at slow_cold we tried tails of W = 10 um (1.73%, tail margin 0.035 V), a 12/8 pair (1.40%, tail margin -0.023 V) and W = 10 um tails with a 16/8 pair (1.08%, tail margin -0.013 V). The loads were not re-trimmed for these variants, which does not enter the Gm read with the outputs held, but moves the output common mode. Every variant that comes near 1% takes the tail out of saturation with the inputs at vcm + 0.1 V, so none was taken. The row stays open.
- **Compression of gm_wide at slow_cold, second attempt.** With the triode devices' gates crossed (each driven from the other side's input) the wide cell gave 2.21% at slow_cold and 1.05% at tt in the gm bench, worse than the direct drive (2.14% and 0.93%). In near-weak inversion neither drive linearises the pair enough. The direct drive stays.
- **Compression of gm_wide at slow_cold, third attempt.** With a 40 kOhm to 80 kOhm poly resistor in place of the triode devices, the pair alone compresses by 0.2% or less at slow_cold, so the triode devices are the cause. They share the pair's source-gate voltage, sat near their own threshold at 1/1.3 um and saw about 60 mV of drain swing each. More current per side at the same Gm helped little while they stayed there. We made them 0.42/0.44 um, whose short-channel threshold leaves them more gate drive, raised the tails to 11/2 (9.8 uA a side at tt) and set the pair to 27.5/8, which is 19 mV denser and leaves the tail 0.041 V of margin at vcm + 0.1 V at slow_cold (0.059 V before). The loads (22/8 under 22/1 cascodes, 5.8 uA fixed part) keep the unit's current density. In the section bench gm_compression_pct went from 0.78% to 0.18% at tt and from 2.13% to 1.53% at slow_cold, so the row still misses there. Part of the rest is not compression: section B's output sits 17 mV below vcm at slow_cold, the new cell's Gm falls by about 0.4% per 20 mV of lower input common mode (the tail nears triode at high common mode), and the bench's small-signal replica sits at vcm. Against a replica at the section's own common mode the figure is 1.18%. The cell costs about 20 uA more at tt, and its Gm moves more over the corners (-19% at slow_hot and +23% at fast_cold from tt in the gm bench, against -11% and +14%), which moves section B's Q to 0.933 at fast_hot in the ac bench. We did not take this variant. It still misses, it leaves 5.9 uA of the 400 uA budget and 0.042 V of tail margin at slow_cold, its minimum-size triode devices match poorly, and its wider Gm spread would widen the f0 misses at the crossings. gm_wide keeps its earlier sizes, which give 2.13% at slow_cold. The freeing of tail headroom by a bias line with less overdrive, which touches every mirror, was not tried.
- **gm_in at its weak-inversion limit.** Tails of W = 15 um gave at most 110 uS, because Gm here is half the per-side gm and the pair was already in weak inversion. gm_in now has 21 uA a side at tt (24/2 tails), a 400/2 pair and light degeneration (149 uS at tt, ten times the unit within 1%). Its ratio to the unit moves from 8.9 at slow_cold to 11.3 at fast_hot, because gm_in is a regular-Vt pair in deep weak inversion and the unit is an lvt pair nearer moderate inversion.

## Sections

- **Section B's gyrator was wired the wrong way round.** The two units first took the output node and the two wide cells the CL node, which gives the same f0 and Q but leaves the full swing on the units and does not halve the CL node's swing. The wide cells now take the output node into CL (gm4), and the units feed CL back (gm3 = 2 gm4).
- **Section A's Q of 1.19.** Section B's ten gm1 inputs add about 10 pF to section A's output node, which raised C over CL. Section A's output capacitor is smaller than its CL capacitor to make up for the gate load (ac bench: Q of 0.99 at tt).

- **Section bench replicas pulled vcm.** The wide-cell replicas that read the Gm at the section's own swing had their outputs held at the bias cell's vcm. Their common-mode current flowed into the divider and moved vcm from 0.47 V to 0.59 V at tt and to 0.28 V at slow_cold, which made the first compression figures wrong (1.73% at slow_cold). The holds now sit on a separate copy of vcm.
- **f0 outside its own row at the crossings.** At a fixed bias resistor the sections' f0 moves with process the other way from the resistor's corners: ss gives about 13% more than ff, and -20 C about 4% more than 85 C. The locked corners pair ss with res high and ff with res low, so the two partly cancel there (177.6 kHz to 217.6 kHz). The crossings add them, from 157.0 kHz (ff, res and cap high, 1.98 V, 85 C) to 247.7 kHz (ss, res and cap low, 1.62 V, -20 C) against 165 kHz to 233 kHz (ac bench). f0 follows the units' Gm within 1.5% over these corners (gm bench), so the cause is that the unit's triode-degenerated lvt pair does not hold its Gm to 1/R of the constant-gm core's regular pfets. A core that regulates a replica of the unit's Gm would fix it. Not mended, the row stays open at the crossings.
- **High-range gain low at ff with res high.** At 157 kHz each section is about 26 degrees off at 200 kHz, and the demodulator keeps only the in-phase part of the fundamental, which costs about 4 dB beside the 1.7 dB of magnitude. The offset bench gives 31.0 dB without mismatch at ff, res and cap high, 1.98 V and 85 C, and 26.7 dB and 29.3 dB over two mismatch samples (27.1 dB and 30.7 dB at -20 C), against 30 dB. It has the same cause as the f0 spread and stays open with it.

- **Section bench margins tied to device names.** The tail margins read the tails' operating-point values by instance name, which an extracted flat netlist of section B renames. The bench now takes each tail's drain voltage from section B's own source nodes and its saturation voltage from a gm_wide and two unit replicas outside the section, whose inputs are set to the DC of gm2 and gm4, gm1 and gm3 after a first operating point. The replicas' source nodes agree with the section's within 0.23 mV at the five corners. The same bench prints the margin of every tail mirror (pair tails and common-mode tails of the unit, gm_wide and gm_in) with the inputs at vcm + 0.1 V, and gm_in's at 0.1 V. At slow_cold the least is gm_wide's pair tail at 0.042 V, and every common-mode tail has 0.43 V or more.

## Calibration

- **Section B's integration reads f0 high.** The search measures gm4 against CL, which gives f0 only where gm3/C equals gm4/CL. In section B gm3 is two units and gm4 two gm_wide cells, whose ratio is about 1.85 rather than 2 at tt, and the CL and output nodes carry unequal gate loads. A scratch run of the ac deck with ideal held levels and the comparison done in the control script (not kept) read section B at 206.6 kHz at code 16 where the .ac gave 195.2 kHz, 5.5% apart, against 0.7% for section A. Section B's reference ratio is set higher than section A's by that factor, so that the search centres section B's own f0.
- **Held level droops as gm3 ramps.** With 30 Ohm of source and 40 Ohm switches the held difference fell by 1.2% across an integration (49.44 mV mean against 48.84 mV at its end, same scratch run), because gm3 drives up to 4 uA into the output node as the CL node rises. The hold switches are now 20/0.15 (about 20 Ohm), and the comparator senses the held node itself, so only the droop within an integration is an error.
- **Figures printed under plot names.** ngspice prefixes each vector with its plot's name when one print line mixes plots, and the codes of the search live in the constant plot, so the ac bench printed const.code_a and ac5.f0_khz. The search now echoes its codes on lines of their own.
- **The clock duty of the search was not seen by signoff.** signoff requires a bench that is run at several values of a parameter to use it in the deck itself, and the duty entered only the included stimuli. The ac deck now sets the search's high time from {duty}.
- **Longer steps broke the search.** To cut the search's time, scratch copies of the ac deck ran one decision with steps of up to 250 ns in place of 50 ns. At codes 7 and 11 (tt) section A's dout stayed low although the comparator had sampled 13 mV, with steps of 125 ns and 150 ns across the latch clock. A grid source with a breakpoint every 50 ns from the strobe to the reading point, with steps of up to 100 ns before it, still read both sections high at code 16, where the 50 ns run reads both low, and the ac bench at tt found codes 18 and 24 in place of 7 and 11. Which event of the decision the longer steps miss was not traced. The search keeps its 50 ns step and gains its time from the KLU solver alone, which gave the same decisions and the same 708 timepoints.
- **Search too slow for CI.** One decision of the ac deck at tt took 36 s of CPU with the default solver. The operating point, reached by dynamic gmin stepping in about 930 iterations with the tuner in power-down, took 7 s of it and the transient 24 s for 708 timepoints, of which the 50 ns step limit alone sets 550. Loading the devices took two thirds of the analysis time. The KLU solver gave the same 708 timepoints and the same decisions in 30 s, and it now runs the search's transients (ac deck at tt, 193 s against 166 s of CPU for the whole run, the same codes and centres to all printed digits). A deck that only finds the operating point took 11 s of CPU, 18 s with source stepping in place of gmin stepping and 14 s with a longer iteration limit, and setting the codes with alter so that the deck is parsed once for the search made the calsamples deck 10 s slower. Device bypass made one decision slower (38 s) and moved section B's CL difference at the strobe by 0.85%.
- **calsamples found another code without the modulator.** The first calsamples deck fed section A from the detector's 10 kOhm on each input and left the modulator out. At tt it found code 6 for section A where the ac bench finds 7 (f0_a 222.6 kHz against 218.3 kHz), which shows how close to the threshold that decision lies. The modulator is back on its held straight phase, and the deck now finds codes 7 and 11 with f0_a at 218.33 kHz and f0_b at 202.86 kHz, against 218.34 kHz and 202.70 kHz in the ac bench, whose demodulator and low-pass also load section B. A calsamples run takes about 2.4 CPU-minutes at tt.

- **Chain bench past CI's time.** The chain took 50 minutes of CPU at tt and the whole CI of f57e72b did not finish in two hours. ngspice lowers trtol from 7 to 1 for the whole deck as soon as it holds an XSPICE device, here d_cosim and its bridges, so the chain alone ran with a seven times tighter truncation limit than every other bench (28,326 timepoints for 600 us with a 250 ns step limit, against 2,564 for the first 120 us at trtol 7). A scratch copy with xtrtol set to 7, on KLU and with a 100 ns step limit took 14.5 minutes and gave 36.49 dB, 339 us of settling and 373.7 uA. The whole sign-off run of 38b9da6 then voided the chain at fast_cold, because ngspice rejected a step across a clock edge after the Icarus image had passed it, and the shim printed 'time reversal' errors (twelve at 67.5 us and 87.5 us). The image can't step back, so the chain keeps trtol at 1 and gains its time from KLU and the 100 ns step limit alone. The same change took the offset bench from 12.2 to 4.3 minutes a sample (100 ns step and KLU, 1.070 uV and 36.933 dB against 1.074 uV and 36.941 dB at tt), and the section bench from 11 to 8 minutes with KLU alone and equal figures.
- **Chain bench with trtol at 3.** With xtrtol=3 the chain took 20,489 accepted timepoints at tt and 11 CPU-minutes, against 31,447 and 16 CPU-minutes with trtol at 1, and every figure held at the five corners (the same codes, gain within 0.001 dB, settling within 0.02 us, held error within 0.13 points). Over the five corners it took 1.44 to 1.54 times fewer accepted timepoints and 1.2 to 1.8 times less CPU, short of the factor of two that CI needs. At xtrtol=5 the tt run printed time reversal errors at 67.5 us, and so did an xtrtol=3 run without the 100 ns step limit (67.5 us and 137.5 us), so both stay as they are. xtrtol=4 was clean over the first 150 us at tt but took only 11% fewer timepoints than 3 there. Over the first 150 us, gear integration took 38% more timepoints than the trapezoidal rule and moved code B from 13 to 14. Stopping at 500 us moved settling at slow_hot from 384.1 us to 376.6 us, because the output still drifts there, so the run keeps its 600 us. Most of the time goes to the clock edges, where the median step is 0.2 ns, and device loading takes three quarters of it.
- **Section bench stalled on KLU at slow_hot.** On KLU the section bench ran 8 minutes at the other corners but passed its 60-minute limit at slow_hot in the sign-off run of a05996f, which voided gm_compression there. With the default solver the same deck at slow_hot finished in about 11 minutes on a loaded machine and gave 0.446%. The bench is back on the default solver.
- **Decisions follow the solver's rounding.** The same chain deck at tt gave code B's first decision one way with the default solver and the other way with KLU (8 in place of 24 after the first bit), and codes 13/18, 9/19 and 17/18 with steps of 20 ns, 250 ns and 100 ns with KLU. A decision that turns on the solver's rounding is taken on no input at all, so the comparator's latch, not the sections, set these codes.

- **Centres over the mismatch samples run high.** `make calsamples` on 38b9da6 gave f0_a from 168.7 to 208.0 kHz and f0_b from 169.1 to 209.0 kHz at tt, with 12 of the 30 samples outside 190 to 210 kHz (sample 13 worst). In every miss both sections' codes climb together (23 and 23 in samples 2, 4 and 19), so the shared held levels, not the sections, decide those searches, as at slow_hot. With one buffer pair a section, `make calsamples` on the circuits of 57aa210 kept all 30 samples within range: f0_a 198.6 to 204.9 kHz, f0_b 197.0 to 201.6 kHz, codes 7 to 16 and 8 to 18. After the buffers' current cut, the same target on 4610769 gave f0_a 199.4 to 206.1 kHz and f0_b 194.2 to 201.6 kHz, codes 7 to 16 and 9 to 18.
- **Crossings after calibration.** The ac and offset benches at the six crossings (mk/crossings.py --bench ac --bench offset on 059494d) kept f0 within 192.4 to 202.4 kHz, but f0_b fell to 189.2 kHz at fast_hot_low_vdd and section A's search ended on code 0 at fast_hot_rc_high, where high capacitance and fast devices need less capacitance than the banks' floor gives. The high-range gain over two samples fell to 26.2 to 29.3 dB at fast_cold_rc_high and fast_hot_rc_high, where the offset bench still runs at the mid code without a search and the sections sit at their untrimmed centres. Not mended.
- **Centres apart, and section A's banks short at the high-capacitance end.** On bc4f4fe the ac bench put section A's calibrated centre above section B's at every locked corner (203.0 and 195.7 kHz at tt, 209.0 and 198.7 kHz at slow_cold, 196.3 and 193.6 kHz at fast_hot), and at the crossings (059494d) f0_b fell to 189.2 kHz at fast_hot_low_vdd and section A's code reached 0 at fast_hot_rc_high. The search reads gm4 against CL alone, and each section's f0 in the channel also depends on a part that the search does not see. In section B, gm3 over gm4 is a ratio of unit cells to gm_wide cells (about 1.85 rather than 2 at tt, and moving over the corners), so section B lands low by 1% to 5%, most at the fast, hot corners. Section A's output node carries section B's ten gm1 input pairs, whose gate capacitance near weak inversion does not follow the MOS capacitors over the corners. Its q_a of 0.985 at slow_cold against 1.000 at tt puts f0_a about 1.5% higher there from that alone. The part common to every corner, about 1.5% in section A and 2.5% in section B, was not traced further. Each section's ratio now takes its own mean offset over the five corners and the six crossings: section A's Cr:Cs is 55:9 in place of 56:9 (1.8% lower) and section B's 62:18 in place of 60:18 (3.3% higher). With the old banks, the ac bench with the mid-code figures at the two outer crossings gave f0_a at code 16 of 148.3 kHz (fast_hot_rc_high) and 238.8 kHz (slow_cold_rc_low). Since f0 goes as 1/C when both nodes scale, 200 kHz needs codes -0.1 and 28.1 of the old banks there, more than 1 to 30 leaves once the search's own spread is added. Section A's banks are now 21% larger (4 um to 64 um) and its fixed parts 14.9 um narrower on both nodes, so that codes 0 to 31 span 0.71 to 1.34 of the capacitance that gives 200 kHz at tt in steps of 2.0%, and both nodes still scale alike. The ac bench on eba8528 (signoff sim at each corner, one run each) gives the figures below (section B extracted, no mismatch samples; the 45% and 55% clocks gave the same codes except section B's at slow_hot with 55%, code 5 and 199.6 kHz).

  | Corner | code_a | code_b | f0 (kHz) | f0_a (kHz) | f0_b (kHz) | q_a | q_b | f0 at code 16 (kHz) | f0_a at code 16 (kHz) | f0_b at code 16 (kHz) |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt | 13 | 11 | 201.1 | 200.7 | 202.2 | 1.003 | 0.988 | 187.3 | 188.8 | 186.4 |
  | slow_hot | 8 | 4 | 202.7 | 202.8 | 203.3 | 1.003 | 1.012 | 168.4 | 171.4 | 166.0 |
  | slow_cold | 10 | 6 | 203.1 | 205.0 | 202.0 | 0.987 | 1.015 | 175.8 | 181.0 | 171.4 |
  | fast_cold | 19 | 19 | 200.6 | 199.2 | 202.7 | 1.004 | 0.968 | 211.4 | 211.2 | 212.3 |
  | fast_hot | 18 | 18 | 196.4 | 194.1 | 199.5 | 0.998 | 0.951 | 203.4 | 201.9 | 205.8 |
  | slow_cold_rc_typ | 17 | 13 | 203.1 | 201.8 | 204.9 | 0.995 | 1.008 | 200.3 | 205.8 | 195.6 |
  | fast_hot_low_vdd | 9 | 8 | 194.0 | 193.1 | 195.8 | 1.007 | 0.953 | 168.7 | 166.7 | 171.5 |
  | fast_cold_rc_high | 5 | 3 | 200.7 | 202.2 | 199.9 | 0.996 | 0.976 | 158.0 | 157.5 | 159.1 |
  | fast_hot_rc_high | 4 | 2 | 197.2 | 197.6 | 197.7 | 1.001 | 0.962 | 151.8 | 150.2 | 154.0 |
  | slow_cold_rc_low | 26 | 26 | 201.9 | 202.1 | 202.1 | 0.998 | 0.986 | 236.7 | 241.3 | 232.9 |
  | slow_hot_rc_low | 23 | 25 | 199.8 | 200.2 | 199.8 | 0.999 | 0.957 | 227.0 | 227.2 | 227.4 |

  At slow_cold, where q_a is lowest, scratch copies of the ac deck without the search gave q_a of 0.963 at code 0, 0.984 at code 16 and 0.998 at code 31, since section B's gates are the largest share of the output node at code 0. The tuner bench at tt on fe0ecb8, with each section's a scaled to its new ratio, gives threshold errors of -0.28% in section A and +0.30% in section B, as with the old ratios.
- **Search lost its codes after a first analysis.** With the centres at the mid code taken by an .ac ahead of the search, the ac deck stopped at every corner with "Wrong format in line 'alterparam trim_a='". The search's vectors were made in the plot of that .ac, where the transients' plots can't see them. The deck now returns to the constant plot before the search.
- **Offset samples at the mid code.** The offset bench ran its mismatch samples at code 16 with the tuner off, because the search would have added about 2 CPU-minutes a sample, so gain_samples did not see each section's own calibration. Two changes make the search cheaper without moving a code. The trial codes are set with alter on the code sources, so the deck is parsed once for the search and once after it (a reset takes about 0.75 s at slow_hot, one decision about 11 s). Since the static decision stage replaced the latch, the search's transients also take steps of up to 250 ns in place of 50 ns. In a scratch copy of the ac deck at tt the five transients then took 8,408 iterations against 13,603, the held differences at the comparators moved by 0.08 mV at most, and the smallest, section B's last bit, went from +83 uV to +80 uV. A 500 ns limit gave no further gain (8,936 iterations), as the truncation error then sets the step. The ac bench on cb1f6e5 found the same codes and centres at the five corners. The offset bench now runs the search in every sample, with the low-pass held during it as in the lowrange bench. Over the 30 samples at tt (cb1f6e5) the codes came to 7 to 14 and 8 to 15, the high-range gain to 37.08 to 37.80 dB against 34.61 to 37.62 dB at the mid code in the CI of 4610769, and the offset to -46.5 to 40.2 uV. In the first three samples alone the gain rose from 36.07 to 36.78 dB at the mid code to 37.44 to 37.70 dB.
- **Search still costly in the channel benches.** In the offset deck one decision takes about 6,900 iterations. The operating point takes 2,900 of them, because dynamic gmin stepping fails there and true gmin stepping completes it, and the transient 4,000, for 855 timepoints set mostly by the chopper clock's edges. The five decisions take about 34,200 iterations against 16,100 for the rest of a sample (scratch copy of the offset deck at tt, sample 1), so a sample takes about three times as long as at the mid code. The 30 samples took 135 CPU-minutes on a shared machine (166 to 364 s each), against 54 to 83 s a sample for the first three at the mid code. The lowrange bench at tt took 272 CPU-s before these changes and 273 CPU-s after, run side by side (the same codes 11 and 13 and 18.285 dB), so in the channel benches the longer step limit gains nothing. A gmin factor of 100 let dynamic gmin stepping complete the offset deck's operating point in 1,822 iterations, and the ac deck's in 1,354 against 1,528, but it has not been run at the five corners. Spice3 gmin stepping (gminsteps=10) failed, and the source stepping after it failed in three of the five decisions of the ac deck. A search in one transient, with the decisions read and the codes moved between stop and resume as the sequencer does at its falling edges, would need one operating point instead of five and 107.5 us of transient in place of 137.5 us. Not mended. In the offset deck the chopper clock now stands still during the search, as the ac bench's phases do. Two samples at tt ran in 230 s and 260 s against 310 s and 331 s with the clock running, with the same codes, gain and offset to every printed digit (signoff sim, --samples 2, runs side by side). The offset bench also takes each sample's centres from an .ac after its search, which replaces the calsamples bench.
- **Offset samples with their search over CI's time.** With each of the 30 offset samples running its own search (0abae19), the fresh-clone CI took 3391 s, its spec phase 2767 s, and the offset samples alone 132 minutes of wall time summed over their runs against 36 at the mid code (two crossing runs shared the cores). CI's 35 minutes do not hold that, so the bench takes a parameter search, 0 in CI, and `make offsetsearch` runs the samples with search = 1. The figures of that run are in the datasheet and in signoff/pending (offset_search, f0_samples).
- **A new operating point for every decision.** Each of the five decisions ran its own transient from the power-down operating point, so a sample solved six operating points, and the offset samples did not fit in CI with their search. The search now runs the five decisions back to back in one transient, as the sequencer does, with a stop just before each falling edge after a strobe, where the next trial code is set with alter and the transient resumes. The control sources repeat every four periods. At tt the ac bench found the same codes (13 and 12) at 45%, 50% and 55% duty in 137 s of CPU for its three runs against 200 s, and an offset sample took about 2 CPU-minutes against 4 with the old search and 1.3 at the mid code (signoff sim with --samples 2 on 3abdfc7: codes 13/10 and 11/10, f0 199.7 and 200.8 kHz, gain 37.72 and 37.47 dB against 37.7 and 37.5 dB with the old search on d43a2ce). The offset samples now run their own search in CI, with f0, f0_a, f0_b and both codes as rows over the 30 samples. The first cut read every decision at 27.4 us plus whole bit times, which at 45% duty fell after the falling edge that starts the next store. The read times now come from the stimuli's parameters through .csparam, and the ac bench at tt on the fix found codes 13 and 12 at all three duties.
- **Section bench's own search too slow, and another code.** A scratch change on 3abdfc7 (not kept) gave the section bench the search on its small-signal instance through the tuner's section B side, with the signals resting during it. At tt the search alone took 8,600 timepoints against 1,400 in the ac bench, and the bench 15 minutes of CPU on KLU and 22 minutes on the default solver, against about 6.5 at the mid code, so CI's 35 minutes do not hold it at five corners. It found code 9 where the ac bench finds 12. In the channel section B's gm1 carries section A's held difference onto section B's held node during the search (about 150 uS on 52 mV), which the buffers see as load, and section B's Cr of 62 units a side was set in the channel with that load. An isolated section B with its input on vcm therefore calibrates about three steps lower. The section and section-alone benches stay at the mid code (signoff/pending). Not mended.

## Low-pass

- **The stability bench measured the wrong loop.** Opening the loop at the OTA's inverting input left the positive path through C1 closed. That path has a gain of about 16 near fc, so the opened circuit had right-half-plane poles and the phase climbed about 250 degrees before crossover; the 72 degrees first reported came only from a wrapping formula. The loop is now opened between the OTA output and the section output, and measured with voltage and current injection, T = (Tv Ti - 1)/(Tv + Ti + 2). Voltage injection alone read 94 degrees at fast_cold against the true 70 degrees, because the OTA's output impedance is comparable to the 20 pF load at 400 kHz.
- **106 uA in power-down.** A pfet pulled the OTA's second-stage gate to vdda, which forward-biased the drain junction of the input device into its floating well. The pair then conducted into the mirror. An nfet now holds the gate at vss, which turns the output device off, and a second nfet holds the output at vss (37 nA for both OTAs at fast_hot).
- **Margins read from a phase of uncertain turn.** The bench took its margins from ngspice's continuous phase, which guesses a whole turn wherever two points differ by more than 180 degrees, and printed a margin of 0 as a plain miss when the sweep did not start near zero lag. The common-mode sweep started at 100 Hz. Each margin is now 180 degrees less the lag summed from DC, point by point, from the phase of each point's ratio to the one before. The common-mode loops are now swept from 10 mHz like the low-pass loops. A loop that is not real and positive at the first point, moves more than 30 degrees between points or never crosses 0 dB stops the run with an error. At tt the margins are unchanged (72.6 degrees loaded, 92.1 unloaded, 68.3 for the worst common-mode loop), with at most 1.7 degrees between points.

## Bias

- **Start-up bench against the wrong load.** The first bench loaded vbp with 80 copies of an 8/2 device (640 uA, twice the channel) on a separate supply, took the ramp time against the cell's own final current with the 90% point fixed, and took power-down current right after the operating point. It now loads vbp with 90 copies of the 4/2 device on the cell's own supply, measures the ramp against the current found after an enable edge from the measured 90% point, and takes power-down after the core has run and been shut down.
- **Units' Gm off 1/R over process, and the resistor's own spread.** The crossings put f0 at 157.0 kHz to 247.7 kHz (Sections). Two causes were found with a scratch deck of the bias with one unit and one gm_wide (.op and .ac), which the project does not keep. The core's gm device is the regular 4/2 pfet of the bias line, while the units' pair is an lvt 24/8 pfet with its well on its source, and their gm/Id part over process (7.5 against 7.1 at ss, 8.1 against 6.8 at ff), so the unit's Gm times the core's R is 8.2% higher at ss than at ff. Beside that, the kit widens res_high_po with the poly CD of the fet corner, so the core's resistor spans 21.3 kOhm (ss, res low, -20 C) to 32.0 kOhm (ff, res high, 85 C) at the crossings, -19% and +22% from tt, against the f0 row's -15% and +20%. A Gm that followed 1/R exactly would still give about 161 kHz and 244 kHz there.
- **Bias core with lvt replicas, tried and not yet taken.** A core whose gm devices are lvt 12/8 pfets with their wells on their sources, at half the pair's current density and K = 2, with vbp made by the 4/2 diode on a third branch, matched the pair's gm/Id within 0.5% at thirteen corners. In block runs on the schematic section B (ac, startup, stability at the five corners; chain and offset with 30 samples at tt) every binding row held, f0 came to 166.2 kHz to 231.3 kHz at the six crossings and the high-range gain to 31.6 dB and 35.5 dB over two samples at ff with res and cap high. It holds the crossings only because Gm R also rises 4.5% from 1.62 V to 1.98 V and the crossings pair ss with 1.62 V and ff with 1.98 V. With the supply crossed the other way f0 is 237.7 kHz (ss, 1.98 V, res low, -20 C) and 162.2 kHz (ff, 1.62 V, res high, 85 C). A K = 4 first cut left 164.1 kHz and 233.5 kHz. The core costs 1.6 uA and raised the noise at slow_hot from 32.3 to 33.3 nV/rtHz. It is kept on the branch bias-lvt-core, because it has not been through the whole sign-off with the extracted section. Since the resistor alone spans more than the row, a tuning of the sections against the 200 kHz clock would be the lasting fix.

## Clock driver and switches

- **A runt on ph2 overlapping ph1.** When en rose 0.7 ns before a clock edge, ph2 gave a 1.3 ns runt that overlapped the start of ph1, because a pulse shorter than the delay line never reaches the other phase's interlock. clkb is now a NOR of clk and the inverted en, so it is held low while en is low. en must rise while clk is high, which the sequencer's flop does by construction, and the cell says so.
- **Clock driver leakage at fast_hot.** With en low the driver drew 0.32 uA, from the regular-Vt pfets of the phase drivers (95 nA each). High-Vt pfets brought it to 53 nA (switches bench).
- **Phase gap measured coarsely.** With a fixed maximum step the gap was off by up to 1 ns. The switch benches use trtol=1 with a 10 ns step, which matches a 0.1 ns step within 0.02 ns.
- **Switch pfets with no channel.** With the detector at 0 V to 0.1 V and the demodulator at vcm, the pfets of the transmission gates carry at most 0.1% of the current. The range mux lost its pfets. The modulator and demodulator keep theirs for their opposing overlap charge, which lowers the modulator's residual by 5% to 10% (switches bench).
- **Modulator pfet said to cancel the nfet's charge.** At the detector's 0 V the pfet's gate-source voltage is 0 against a threshold of 0.73 V to 1.05 V over the five corners, its current is below 0.04 pA and its intrinsic gate capacitance to source and drain below 0.01 fF (0.15 fF to 0.21 fF for the nfet). It has no channel charge to cancel the nfet's with. Only its overlap, switched by ph1b, opposes the nfet's overlap feedthrough, and the residual falls from 1.06 uV to 1.01 uV at slow_cold and from 1.90 uV to 1.71 uV at fast_hot (switches bench, pfet gates driven against held high). The cell's comment now says so.
- **Light loads in the first logic probe.** It loaded the modulator with 50 fF and each phase line with 30 fF, against 0.5 pF of gm_in's gates and about 300 um of wire with the demodulator. The probe now carries the real loads.

## Layout of section B

- **Diffusion too far from a tap.** Magic flagged LU.2 and LU.3 where the rows had taps only at their ends. Every row now has a tap strip along its top, joined to the end taps, and the capacitor fingers are 13 um wide.
- **Ports shorted to the substrate.** Some pin drops of the mirrored upper row of cells landed on drops of the lower row in the shared met2 channel. The script shifts the upper row until no drop meets another.
- **Extracted Gm 8.5% high.** Each tail had been drawn as two fingers of half the width, which fall in another model bin and carry 15% more current, so the extracted unit's Gm was 8.5% above the schematic (11% for gm_wide) and f0 4.6% high. Each tail is now one finger of its full width, and the extracted Gm is within 0.3% (unit) and 0.9% (gm_wide) of the schematic. The other split devices were compared only through Gm, not through their own operating points.
- **Wire load underestimated.** The extraction gives about 1.1 pF on each of outp and outn, where the schematic carried an estimate of 40 fF, because sixteen cells hang on a bus nearly 0.9 mm long. clp and cln carry about 0.66 pF each. The extracted section's f0 is 3% under the schematic's (190.5 kHz against 196.3 kHz at tt, biquad_alone bench), which brings it within 0.1 kHz of section A's in the ac bench.
- **Section bench blind on the extracted section.** Its tail margins read the drain voltage of each tail inside section B (v(xdc.xgm2a.sp) and the like). The extracted netlist keeps only the nets labelled in the top cell, so in the first CI run with the drawn section every run of the bench stopped and gm_compression was not measured. The margins now come wholly from the replica cells outside the section, whose tail voltages matched the section's within 0.23 mV on the schematic.
- **Benches three times slower on the extracted section.** The drawn section holds 1,322 devices against the schematic's 484, because wide devices are split into fingers for common centroid and every row carries a dummy at each end (370 dummies). ngspice evaluates each of them as its own BSIM4 instance, so every bench that holds section B ran about three times longer, and the CI of ad8251e took 80 minutes. KLU and a coarser maximum step did not help (no gain and 19%). We now simulate a merged netlist. layout/merge.py reads the netlist that `signoff extract` writes, drops the dummies (all four terminals on one net) and merges the fingers that share model, W, L, gate, bulk and source/drain nets into one device with m and mult equal to their count. m scales current, charge and noise, and mult scales the kit's mismatch sigma as for independent fingers. Every capacitor is kept. The m sits only on the kit's device subcircuits, never on one of ours, and ngspice gave equal drain current and transconductance for one nfet with m=3 and three repeated ones (a small deck at tt, mismatch off). Both configurations name the merged netlist as section B's extracted view, while lvs still compares Magic's own extraction of the GDS with the schematic. The merged netlist has 484 devices. signoff/biquad.toml gave f0_b 177.058 kHz and q_b 0.95127 with it, against 177.062 kHz and 0.95127 with Magic's netlist. The clean CI of ae9112a took 42 minutes, with three other jobs on the machine, and every figure without mismatch came out as in the CI of ad8251e. The 30 mismatch samples drew anew, because a merged device takes one draw where its fingers took one each (offset -42.3 to 43.0 uV against -54.4 to 36.3 uV).
- **No model for the widest capacitors.** The kit's pfet_01v8_lvt bins end at W = 100 um, so ngspice stops with "could not find a valid modelname" on the schematic's single devices of 189 um (the CL node's fixed part) and 105.6 um (its t4 bank), as it did on the 312 um device before. Section B is simulated from its extraction only, and the drawing keeps every finger in a bin. The banks are split so that each finger stays in the bin of its schematic device where the kit has one: single fingers of 3.3 um and 6.6 um for the smallest banks and 13.2 um fingers for the rest. The fixed parts are 8 fingers of 11 um (output node) and 14 fingers of 13.5 um (CL node) on each side.
- **Block widened by the output node's capacitor.** The first plan stacked the output node's fixed part and banks in three tiers of twelve fingers, 55 um tall beside the 81 um cells of the same row, and the block came to 978 um by 191 um. Four tiers of at most ten fingers fill the row's height, and the block is now 965 um by 191 um (184,127 um2, 7.5% over the section without tuning). The upper row, with the CL node's capacitor in five tiers of twelve fingers, now sets the width.
- **No step to spare at the high-capacitance end.** With banks of 3.3 um to 52.8 um on the output node, twice that on the CL node, and fixed parts of 88 um and 189 um, section B's code spanned 0.77 to 1.29 of the capacitance that gives 200 kHz at tt (biquad_alone bench at tt, extracted, codes 0, 16 and 31, on 045786d), and the search reached code 2 at fast_hot_rc_high in the ac bench and code 1 in both offset samples there. Q also fell from 0.981 at code 0 to 0.959 at code 31, so the two nodes did not scale alike. Q/f0 follows the output node's capacitance and 1/(Q f0) the CL node's, and over the three codes they put the untrimmed part of each node at 48.8 of its own steps on the output node and 43.5 on the CL node. The gates, wires and channel load are a larger share of the output node, so twice its banks on the CL node made that node move more. Each node's banks now take 2.0% of its own capacitance at code 16 a step (a 4.3 um LSB on the output node, 7.9 um on the CL node), and the fixed parts (69.2 um and 164.4 um) keep code 16 where it was. An off bank keeps 18% to 20% of its on capacitance for gate voltages of 0.4 V to 0.7 V (one 10/20 device at tt), and the sizes hardly move within that spread. On 9a41808 the extracted biquad_alone bench gives 282.3, 191.8 and 147.4 kHz at codes 0, 16 and 31 at tt, a span of 0.71 to 1.36 in steps of 2.1%, and Q moves by 0.3% or less over the code at tt, slow_cold and fast_hot (0.964 to 0.966, 0.981 to 0.985 and 0.934). The ac bench on 9a41808 (signoff sim at each corner, one run each, section B extracted, no mismatch samples) gives:

  | Corner | code_a | code_b | f0 (kHz) | f0_a (kHz) | f0_b (kHz) | q_b | f0_b at code 16 (kHz) |
  |---|---|---|---|---|---|---|---|
  | tt | 13 | 12 | 200.6 | 200.7 | 201.1 | 0.983 | 185.5 |
  | slow_hot | 8 | 6 | 202.9 | 202.8 | 203.8 | 1.001 | 165.1 |
  | fast_hot | 17 | 16 | 201.0 | 197.9 | 205.0 | 0.951 | 205.0 |
  | fast_hot_rc_high | 3 | 4 | 201.4 | 202.9 | 200.7 | 0.949 | 153.4 |
  | slow_cold_rc_low | 27 | 23 | 201.4 | 198.9 | 204.4 | 0.991 | 231.5 |

  Section B's code now stays two steps or more from each end at both outer crossings. Section B's devices take 39,326 um2 (`make area`), of which the banks and calibration switches take 15,134 um2, against 38,210 um2 and 12,282 um2 before.
- **Diffusion too far from a tap, with wider bank fingers.** The first drawing of the new CL banks had 15.8 um fingers for t1 to t4, and Magic flagged 76 LU.3 errors (P-diffusion 15 um or more from an N-tap) in that array, because each row has its tap strip along its top only. The CL node's banks are now 7.9 um unit fingers, 1 to 16 a side, and its fixed part 16 fingers of 10.275 um a side, in six tiers of at most 16 fingers, so no finger is wider than 14 um. The output node's banks are 8.6 um fingers beside one 4.3 um LSB, and its fixed part 8 fingers of 8.65 um a side, in five tiers. The CL array is 377 um by 88 um and still sets the block's width, which is now 1045.8 um by 185.4 um (193,878 um2, 5.3% more than before). signoff/biquad.toml then passed on 9a41808 with DRC in KLayout and Magic, LVS, the planted fault, f0_b of 177.1 to 210.9 kHz and q_b of 0.934 to 0.984 at code 16.

## Sequencer

- **High-range wake-up restarted the count.** A low enable cleared range, so a wake-up with the high range requested loaded range through the range-change path one edge after en and restarted the count. lpf_rst and ready then came 5 us later than in the low range (logic probe bench at tt, range2_us 13 and ready2_us 333), and the range mux switched while the channel was starting. While en is low, range now loads from the first synchronizer stage, so it takes the requested value on the edge that raises en (range2_us 8.0, ready2_us 328.0). A change of range while awake still drops ready at once, clears the ready register first, raises lpf_rst for 8 cycles and restarts the count.
- **Outputs unknown in Icarus with the clear low from time zero.** With rst_n or enable set low at time zero, the asynchronous clear never sees an edge in Icarus, so every flop and output stays x. The gates clear on the level, so this is a simulation effect. A second asynchronous input in the RTL would avoid it, but Yosys with slang refuses two asynchronous loads. Both benches therefore hold every input unknown for the first nanosecond, as before power-up.
- **$isunknown misread in Icarus.** Inside an automatic function, $isunknown({en, lpf_rst, range, ready}) returned true for the known value 1001 in Icarus 13. The reset test compares the reduction XOR with 1'bx instead.
- **Ungated ready passed the search bench.** A sequencer that raised ready without waiting for the end of the search passed every case, because ready comes at 80 cycles and the search ends at 22. The gate only acts when READY_CYCLES is shorter than the search. The high-end fixture of the sequencer bench now runs with READY_CYCLES of 10 and must raise ready on the first edge after its search. With the gate removed, that case fails 36 checks.
- **Icarus crash on a string concatenation.** vvp stopped with a segmentation fault in of_CONCAT_VEC4 the first time the bench cleared a fixture unit. The message was built as `u == CHANNEL ? when : {unit_name(u), " ", when}`, and Icarus 13 compiled the string concatenation inside the conditional as a vector one. The message is now built with $sformatf. A conditional between two string literals of different length also pads the shorter one with spaces, so such labels are chosen with if and else.
- **Sequencer bench three times slower with the fixtures.** The three search fixtures added three models stepping at 10 ns, and the bench ran for 2 min 22 s against 48 s. Only their comparators are read, so the fixtures now take a 500 ns step. Its ticks still fall half a step away from every clock edge. The bench takes 84 s.
- **Planted search fault.** The patch tests/faults/sequencer_search_inverted.patch keeps each bit from the inverted comparator answer. The sequencer bench then fails 5570 checks, the first at the channel's bit 3 (codes 24 and 24 under test where 8 and 8 are due).

## Sequencer flow

- **Range request bound swamped by port budgets.** With 1000 ns input and output delays on range_request and ready, the 5 ns max delay between them read -1996 ns of slack, because OpenSTA adds the input delay and subtracts the output delay inside a max-delay check. The two ports now take zero budget against clk, so the max delay alone bounds the path.
- **False alarms on unconnected pins.** The check for loaded nets without parasitics flagged unconnected pins (the clock load cell's output, the tie cell's LO), whose net OpenSTA returns as NULL. These pins are skipped. With one net cut from the SPEF, the check still fails.
- **Half-period paths hidden behind the ports.** The search adds 14 falling-edge flops. The first listings of paths from one edge of clk to the other, taken between the clock's edges, showed only port paths (enable's recovery at a code flop, dout_b into trim_b), because the 1000 ns port budgets leave less slack than any path inside. The listings now run between the rising-edge and the falling-edge flops (step to trim_b at 2495.0 ns of setup slack, armed to count at 2497.2 ns), and the flow figures fail when either listing holds no path or a path on one edge.

## Model

- **Front-end pole left out.** The first model fed the chopped detector level straight into section A and gave 37.236 dB at tt. The 10 kOhm source and the closed modulator switch into gm_in's gates form a pole at about 7 MHz (6.4 MHz at slow_hot), only 1.6 degrees at 200 kHz, but the sections already lag there by 11 degrees, so it costs 0.6% of the demodulated gain. The model bench now reads the pole and the flat gain from the phase of the modulator's output at 200 kHz, and the model carries them as gain_front and fc_front_hz.
- **Front pole with no filtering.** A default corner of 1 GHz gave the model NaN, because the pole was prewarped at its own corner, far above the step's Nyquist frequency. It is now prewarped at the chopping frequency.
- **Section figures lost between analyses.** The section deck printed its figures after its third .ac run, when the first run's vectors were no longer in the current plot, and the bench stopped on the missing figures as it should. Each group is now printed right after its own analysis.
- **Model 0.27 dB low at fast_cold.** The model gives 37.69 dB and the transistors 37.97 dB (model bench). The sum over the odd harmonics of the transistors' own small-signal responses (front end and both sections from the .ac run, up to 10 MHz) gives 37.74 dB, so about 0.23 dB comes from the transistors' large-signal behaviour at 1 mV and not from the band-pass shape. Section B's measured excess phase at 200 kHz (0.9 degrees beyond the ideal band-pass, 0.2 degrees for section A) accounts for about 0.04 dB and is not modelled. The row holds at every corner, so the rest is not chased further.
- **Clipping swings not from a bench.** The model's clipping swings (1.0 V for section A and 1.2 V for section B, differential peak) come from two 30 us transistor transients at tt with 40 mV and 150 mV at the detector, run by hand outside the committed benches. No bench measures them, so the model's clipping, which the linearity record shows only beyond five times full scale, is an estimate.
- **Planted capacitor fault.** The patch tests/faults/section_a_cap_width.patch puts w=9.4 for 94 on section A's output capacitors. signoff run --only faults gave q_a from 0.649 (slow_cold) to 0.684 against 0.9 at the five corners, and the unpatched ac bench gives 0.982 to 1.008.

## Tuner

- **Capacitor ratio off the rounding point.** Cr:Cs of 25:4 gives 6.25, which is 0.38% above section A's a of 2 pi (1 - 0.009), more than the whole threshold budget. 56:9 and 56:18 of identical 43 fF units give 6.222 and 3.111, 0.07% under a for both sections, with Cs_B = 2 Cs_A.
- **Held levels pulled down by the comparator ties.** The first cut tied Np and Nn to a tap of the held-level divider. At the first store after wake-up the ties drew about 5 pC from a 3.2 MOhm string, and every tap fell, so hp and hn sat near 0.05 V through the first integration (tuner bench at tt). The ties now take their levels from a second divider, vb for Np and Nn through an nfet follower, which sources fast, and vl for the later stages. The held-level string feeds only the buffers' gates.
- **Tie switches off at the input level.** A low-Vt pfet diode put vb at 1.32 V, which an nfet tie with its gate at vddd barely passes, so Np and Nn were not tied during store and stored 23 mV of the first integration. vb is now 0.7 vdda less one low-Vt drop (0.70 V at tt), and the ties are low-Vt nfets.
- **Later ties woke up far from vl.** The stage 2 and latch ties were closed in power-down, where vl is 0 V, and open from wake-up to the first store, so their nodes stayed near 0 V and pulled vl to 0.36 V at the first store. A set-reset latch now keeps them closed from power-down until the first store has begun.
- **Latch biased by its output load.** The output inverter on qn without a load on qp gave the StrongARM latch an offset above 20 mV at its input, which made the decision depend on the side. A matched inverter now loads qp.
- **Preamplifier lag at the strobe.** The CL nodes ramp up to the end of the second integration, and a preamplifier with a time constant of 0.1 us to 0.2 us would read them that much early, an error of 2% to 4% of the swing. The comparator therefore samples Np and Nn onto 0.17 pF at the rise of strobe and fires the latch 1.0 us later at tt and 1.4 us later at slow_hot, from a delay capacitor charged by the preamplifier's own bias current. dout is valid from then until strobe falls.
- **Floating plates took the switch charge.** Sampling with switches between the section nodes and the capacitor plates left an island of Np and six floating plates with about 25 fF to ground, so the switches' charge moved Np by 130 mV in common mode and by 0.7 mV differentially in section A (0.8% of the threshold). The plates now stay on their nodes and the sampling switches sit at Np and Nn, which are within a few mV of each other near the threshold.
- **Latch held at its middle point in simulation.** With the long steps of the decision transient, gear integration kept the latch at its unstable middle point (qn and qp at 0.87 V) for small inputs, and the bisection read that as a decision. The tuner bench now forces 0.5 ns steps for 40 ns from just before the latch clock, which it finds from a first run.
- **580 nA in power-down at fast_hot.** The buffers' output pull-down let the low-Vt output pfets leak 250 nA each, and the comparators' output inverters leaked 37 nA each through regular pfets. The pull-down is gone, so the off output floats between two off devices, and the output inverters use high-Vt pfets (13.6 nA for the tuner at ff, 1.98 V, 85 C, in a scratch deck).
- **Class-AB chains out of headroom.** With regular pfets the pfet chain of the buffer needs two gate drops of about 1 V and left vbp at 0 V at 1.8 V. The output devices, the floating pair and their replicas are low-Vt.
- **Held level sags under the sections' load.** gm3's current ramps with the CL nodes, up to 4.7 uA per section and side at the threshold, so each buffer carries a ramp of up to 9.4 uA. The buffer's output impedance is 1.0 kOhm at 100 kHz at tt and 2.1 kOhm at slow_hot, far from 60 Ohm, and the held difference sags by 12.6% at tt and 27% at slow_hot over an integration. A Miller buffer holds 50 pF only up to about gm_out / 2 CL, so 60 Ohm at 100 kHz would take about 1 mS of output transconductance, some 30 uA in each buffer. Because gm4 integrates the sagged level, the bench takes the threshold against the mean held difference, and half of Cr sits on each side of the section's hold switch, which takes the switch's linear drop at its mean. The buffer's own sag settles within about 3% of the period but still enters Cr at its end value, which leaves -0.42% at tt, -0.79% at slow_hot and -0.56% at fast_cold with gm3's load (tuner bench, within 0.05% for +-20 mV of offset). Without the load the error is -0.08% at tt, the ratio's own -0.07%, -0.10% at fast_cold and -0.24% at slow_hot, where the pol flip has not quite settled when the second integration starts (pol_settle_us 2.48 against 2.5 us to the edge). Not mended. The threshold rows would hold without gm3's ramp on the held nodes during calibration.
- **Part of Cr on the buffer input.** To take out the buffer's settling lag, two of each 28 units on the held level were moved to the buffer's input, which does not sag. Np ramps through the second integration, and through those units it drew about 1.5 nA from the divider tap's 600 kOhm, so the held level itself moved by 0.84% with no load current and the error without load went from -0.08% to -0.20% (tuner bench at tt). All of Cr is back on the output node and the held level.
- **Comparator offset under mismatch.** In the first of the fixed-seed samples at tt the threshold without load moved from -0.07% to +0.04% in section A and to +0.29% in section B, and the worst case of section B reached +0.51%. Two stages of gain 8 leave the latch's offset at about a sixtieth, and the sample switches' charge on 0.17 pF is not stored, so a third stage or larger hold capacitors would be needed for the 0.5% row. Only one sample was run.
- **Calibration current over budget at the fast corners.** The tuner draws 24.9 uA at tt, 18.5 uA at slow_hot and 33.5 uA at fast_cold, against 25 uA. Two thirds of it is the buffers' 6.6 uA idle at tt, which follows a resistor reference and rises with vdda and low resistance. Not mended.
- **Latch resolved by the time step in the channel.** The channel benches found codes up to 12 apart at tt, and the codes of section A moved from 4 to 20 with the clock's duty in the ac bench. In a one-decision deck made from the ac bench at tt, section A at code 8 carried +4.9 mV from Np to Nn between E3 and E5 (176 mV at the latch's inputs), which keeps the bit, and dout still came out low. The search runs `tran 50n` with no forced steps, so one 50 ns step crossed the latch clock and the implicit integration settled the StrongARM latch in either stable state, whatever its input. The tuner bench forces 0.5 ns steps there and never showed it. The latch is replaced by a static third stage and a current-limited inverting stage, whose output is the only DC solution for its input, and lclk gates that onto dout. With it, dout followed the sign of Np and Nn at codes 8, 13, 16 and 20 in both sections, and the ac bench at tt found 11 and 12 at 50% duty (10 to 12 and 11 to 13 over 45% to 55%).
- **Section B's threshold 8% off.** With the decisions right, section A's comparator crossed between codes 12 and 13, close to the 12.1 where its f0 reaches 200 kHz, but section B's crossed near code 20, where f0_b is about 175 kHz. The comparator itself held its ratio (Cr:Cs of 3.118 at the crossing against 56:18 = 3.111), so the error lies in the section, whose CL swing runs about 7.8% above the swing its own f0 gives (gm3 against 2 gm4 and the unequal gate loads, as under Calibration). Section B's Cr is now 60 units a side, a ratio of 3.333, and the tuner bench takes section B's a 7% above pi (1 - 0.009). The ac bench at tt then gave f0_a of 203.0 kHz, f0_b of 199.0 kHz and f0 of 200.7 kHz.
- **Held difference rings after each clear.** In the same deck the held difference swung from 57 mV to 42 mV and back within 2 us after the clear opened, and it was still 3% from its mean at E3 and E5. Both sections' output nodes and section B's ten gm1 inputs sit on the two buffers, and section B's gm1 returns the held difference onto its own held node, a negative load of about -8 kOhm against the buffers' 0.5 kOhm to 2.1 kOhm. This is why the code still moves by one with the clock's duty. Not mended.
- **Held difference lost at slow_hot.** The ac bench at slow_hot found codes 12 and 12 (f0 178.7 kHz), and 9 to 16 over 45% to 55% duty. In a one-decision deck at slow_hot the held difference of section A averaged 37 mV over the second integration, against 46.9 mV nominal, but stood at -17 mV at E5 at code 6 and at +15 mV at code 12. Np and Nn were then 24 mV and 16 mV apart, and both decisions kept the bit. The buffers do not hold the output nodes at the end of the second integration at this corner. Not mended.
- **Own buffer pair for each section.** With one pair on both sections, both sections' gm3 currents sagged the same two outputs, and section B's gm1 returned the held difference onto section A's held node. At slow_hot the held difference was gone before the strobe and the ac bench found codes 12 and 12 (f0 178.7 kHz). Each section now has its own pair (hpa and hna for section A, hpb and hnb for section B), and both pairs take their inputs from the same polarity switches. The buffer is also stiffer. Its tail is 4 uA from eight separate copies of the 2/4 bias device, because the copies of one instance with m share a single mismatch draw, and the input pair is 16/2 with an 8/4 mirror. With the 3 pF Miller capacitor the larger input gm left 46 to 49 degrees of margin into 25 pF (a scratch deck with the loop broken at the feedback gate, tt, slow_hot and fast_cold, with 0 and +-6 uA of load). The capacitor is now 5 pF, which gives 57 to 60 degrees into 25 pF and 61 to 63 degrees into 20 pF. The ac bench then gives the figures below, with the same codes at 45%, 50% and 55% duty at every corner.

  | Corner | code_a | code_b | f0 (kHz) | f0_a (kHz) | f0_b (kHz) | q_a | q_b |
  |---|---|---|---|---|---|---|---|
  | tt | 11 | 12 | 200.7 | 203.0 | 199.0 | 1.001 | 0.986 |
  | slow_hot | 6 | 5 | 200.2 | 201.3 | 199.8 | 1.003 | 1.009 |
  | slow_cold | 8 | 6 | 203.3 | 205.2 | 202.2 | 0.988 | 1.014 |
  | fast_cold | 18 | 20 | 200.7 | 202.1 | 199.8 | 1.003 | 0.966 |
  | fast_hot | 16 | 19 | 197.7 | 199.5 | 196.6 | 0.997 | 0.949 |

  On the tuner bench at tt the threshold error with gm3's load is -0.40% in section A and -0.26% in section B (within 0.01% for +-20 mV of offset), and without the load -0.06% and +0.07%. The held difference now sags by 4.9% over an integration, the buffer's output impedance is 413 Ohm, and the pol flip settles in 1.63 us.
- **Calibration current more than doubled.** The four buffers raise the tuner's current during cal_en from 24.9 uA to 58.6 uA at tt (tuner bench), against 25 uA. Each buffer draws about 12.9 uA at tt, of which 6.6 uA is the output's idle current and 4 uA the tail. Not mended.
- **Input-level string overflowed at slow_hot.** The kit's res_xhigh_po model stopped ngspice at slow_hot in this string (Error: 3.5e173 out of range for ^ in xtune.xrlvl4, in the ac, noise and model decks), and the error voids the run. The string is now ten res_high_po_0p35 units on the same taps, which moved vb and vl by under 3 mV (0.706 V and 0.897 V at tt). They are l=600, about 6 MOhm and 0.3 uA at tt. The ac and stability runs at slow_hot hold no Error line, so the tuner's other res_xhigh_po devices (the reference resistor and the preamplifier loads) do not overflow there.
- **Tuner bench read dout after the ties closed.** Since the static decision stage replaced the latch, dout follows the comparator for as long as lclk is high. Store rises again at 27.5 us and ties Np and Nn to vb, and the bench read dout at 29.9 us, so every decision gave the comparator's offset and both thresholds ran to the top of the search (+8%). dout is now read at 27.4 us.
- **Buffers cut to about 5 uA each.** The tuner drew 58.6 uA during calibration at tt (tuner bench) against 30 uA, because each of the four buffers idled its output at 6.6 uA and ran a 4 uA tail. The tail is now two copies of the bias device (1 uA), the outputs idle at 3.3 uA from replicas at 3:8, and one pair of class-AB chains sets all four buffers. The lower idle current pulls the output pole down, so the Miller capacitor is 2 pF with 70 kOhm in series. In a scratch deck of one buffer with the loop broken at the feedback gate, the margin is at least 50 degrees into 20 pF and 50 pF at all five corners with 0, +-6 uA and +-9.4 uA of load, and into 35 pF at tt, slow_hot and fast_cold. The old buffer had 44 degrees into 50 pF at fast_cold. The tuner bench at tt now gives 28.2 uA, an output impedance of 793 Ohm against 413 Ohm, a sag of 9.1% over an integration and a pol flip settled in 1.65 us. Its threshold error is -0.27% in section A and +0.29% in section B at worst over the five cases. In a DC scratch deck of the tuner alone with cal_en high, the current is 19.3 uA at slow_hot, 16.6 uA at slow_cold, 38.5 uA at fast_cold and 43.0 uA at fast_hot, so the fast corners remain over 30 uA. The ac bench gives the figures below, with the same codes at 45%, 50% and 55% duty except at slow_cold, where section B takes code 8 at 55% (f0 201.5 kHz). Section A's code at slow_cold fell from 8 to 7, which leaves f0_a 1 kHz inside the limit. A 1.5 pF capacitor with 90 kOhm, which lowers the output impedance by a fifth, gave the same codes at slow_cold and fast_hot and was not kept.

  | Corner | code_a | code_b | f0 (kHz) | f0_a (kHz) | f0_b (kHz) | q_a | q_b |
  |---|---|---|---|---|---|---|---|
  | tt | 11 | 13 | 199.0 | 203.0 | 195.7 | 1.000 | 0.985 |
  | slow_hot | 5 | 6 | 200.2 | 205.2 | 196.2 | 1.000 | 1.008 |
  | slow_cold | 7 | 7 | 203.3 | 209.0 | 198.7 | 0.985 | 1.013 |
  | fast_cold | 18 | 21 | 199.3 | 202.2 | 196.9 | 1.002 | 0.965 |
  | fast_hot | 17 | 20 | 194.7 | 196.3 | 193.6 | 0.997 | 0.948 |
- **Calibration current over 30 uA at the fast corners.** The reference was a resistor from vdda into a diode, so its current (vdda - Vgs) / R rose by 41% at fast_hot, where vdda is high and both Vgs and the resistor are low. The buffers' idle current rose 1.8 times there, because the floating devices were l = 1 and the drain of xfn sits about 1 V above that of its replica, so DIBL moved the class-AB loop with vdda. A DC scratch deck of the tuner alone with cal_en high gave 38.5 uA at fast_cold and 43.0 uA at fast_hot. The reference now holds the Vgs of a long nfet (0.42/8) across 1.8 MOhm of res_high_po in a loop with a low-Vt follower, with a start-up branch that sits below threshold once the core runs. Its current spans -12% (slow_hot) to +16% (fast_cold) of tt. The floating devices and their replicas are l = 4. The same scratch deck on cc1d4b6 gives the figures below (schematic), with 0.24 nA at tt and 11 nA at fast_hot in power-down. The tuner bench, which adds the switching and the load current that the buffers source, gives 24.6 uA at tt, 29.1 uA at fast_cold and 28.7 uA at fast_hot on the same commit.

  | Corner | tt | slow_hot | slow_cold | fast_cold | fast_hot |
  |---|---|---|---|---|---|
  | Tuner current, cal_en high (uA) | 23.4 | 20.5 | 20.3 | 27.2 | 26.7 |
  | Buffer idle current (uA) | 2.45 | 2.18 | 1.99 | 2.82 | 3.00 |

- **Held levels lost at fast_hot while a buffer sank.** With the new reference and the class-AB chains at half current (2c1ede5), the ac bench at fast_hot found codes 19 and 23 and f0_b of 185.3 kHz. In a scratch deck of one buffer sinking a 9.4 uA ramp into 50 pF, the output moved by 12 mV at fast_hot against 5 mV at tt, and its DC output impedance while sinking 9.4 uA was 960 Ohm. The low-Vt output pfet needs so little Vsg at ff that y sat 0.17 V below vdda at idle and 0.12 V below it while sinking. The regular source into y, a copy of the pbias device, then left saturation, its current followed y, and the conductance this put on x cut the first stage's gain to about 6. The source is now a low-Vt copy of the core's diode, the output pfet is 4/0.5 in place of 16/0.5, which keeps y 0.26 V below vdda at idle and 0.21 V while sinking, and the chains are back at 0.5 uA. The DC output impedance while sinking is then 226 Ohm. On cc1d4b6 the ac bench gives codes 16 and 19 at fast_hot (f0_a 199.5 kHz, f0_b 196.6 kHz).
- **T network in place of the Miller capacitor.** To add loop gain below the integration's frequencies, two 4 pF capacitors in series with 250 kOhm from their middle to vss replaced the 2 pF. In the scratch deck of one buffer with the new reference and the long floating devices, at tt into 50 pF, the loop gain rose from 37 dB to 51 dB at 10 kHz but only from 22.7 dB to 24.6 dB at 50 kHz, the margin fell from 46 to 43 degrees, and the sag over the 9.4 uA ramp grew from 2.6 mV and 4.6 mV to 3.5 mV and 6.9 mV. Most of the sag comes in the first microsecond of the ramp and settles with the loop's own ringing, which the lower margin slows. Not kept.
- **Held level still soft (R19).** The calibration current leaves the buffers about 2.5 uA of idle at tt, against 3.3 uA before, so their output impedance is 969 Ohm against 793 Ohm, and the held difference sags by 10.0% over an integration against 9.1% (tuner bench at tt). About 4.5 points of that sag are the drop across the bench's 10/0.15 hold switch (1.1 mV a side at 9.4 uA), which the buffer cannot remove. The tuner bench on cc1d4b6 gives the figures below (schematic, threshold errors at worst over the five cases). The pol flip at slow_hot settles 50 ns before the second integration starts.

  | Corner | cal_ua (uA) | buffer_rout_ohm | drift_pct | threshold_err_a_pct | threshold_err_b_pct | pol_settle_us |
  |---|---|---|---|---|---|---|
  | tt | 24.6 | 969 | -10.0 | +0.24 | +0.53 | 2.35 |
  | slow_hot | 21.6 | 1500 | -15.7 | +0.84 | +1.20 | 2.45 |
  | fast_cold | 29.1 | 613 | -6.3 | -0.20 | +0.27 | 1.84 |
  | fast_hot | 28.7 | 950 | -11.3 | -0.64 | +0.46 | 2.35 |

  In the scratch deck of one buffer the margin is at least 53.6 degrees into 35 pF and 65.9 degrees into 20 pF at all five corners with 0, +-6 uA and +-9.4 uA of load, but 46.7 degrees at fast_hot and 48.8 degrees at fast_cold into 50 pF with no load. A Rz of 76 kOhm raises those two by about 1.3 degrees but leaves 37 degrees with 9.4 uA of load at fast_cold. The ac bench on cc1d4b6 gives the figures below, with the same codes at 45%, 50% and 55% duty except at tt, where section B takes code 14 at 55% (f0_b 192.6 kHz). Not mended.

  | Corner | code_a | code_b | f0 (kHz) | f0_a (kHz) | f0_b (kHz) | q_a | q_b |
  |---|---|---|---|---|---|---|---|
  | tt | 11 | 13 | 199.0 | 203.0 | 195.7 | 1.000 | 0.985 |
  | slow_hot | 5 | 7 | 198.4 | 205.2 | 192.7 | 0.998 | 1.006 |
  | slow_cold | 8 | 7 | 201.5 | 205.2 | 198.7 | 0.986 | 1.013 |
  | fast_cold | 18 | 22 | 197.9 | 202.2 | 194.0 | 1.001 | 0.965 |
  | fast_hot | 16 | 19 | 197.7 | 199.5 | 196.6 | 0.997 | 0.949 |
- **Hold switch taken as 20 Ohm.** The sections' hold switches (nfet 20/0.15, gate at vddd) were sized as about 20 Ohm, for a droop under 0.5% of dV. An operating point of the device alone at tt with 9.4 uA through it and its source at 0.5 V gave 61 Ohm, so the node droops by about 1% of dV (0.57 mV against 52 mV) at the end of gm3's ramp. The split Cr takes this drop at its mean, as it does the bench's own switch. The comments now give the measured figure.
- **Supply current over the search above 400 uA at tt.** The chain bench gave a mean of 400.99 uA over the whole clock periods from en's rise to cal_en's fall, against 373.7 uA settled. The tuner drew 24.7 uA on its own bench, and each trial bit charges its bank terminals from vdda, which is the banks' own C V. The comparators' three tails and the vb follower's sink ran at 0.5 uA each, the class-AB chains at 0.48 uA and the input-level string at 0.6 uA. The preamplifier tails and the decision stage now run at 0.2 uA, each preamplifier load carries 1.9 MOhm more of res_high_po so that the stage gain stays near 8, and the follower sinks 0.12 uA. The chains (0.23 uA, with the buffers' idle kept) and the string (0.3 uA) run at half current. The chain bench at tt then gives 397.58 uA (signoff run of e01a82f) with the same codes, gain and settling, and the tuner bench 21.4 uA. The added resistors take the tuner's device area from 15,818 um2 to 22,153 um2 (`make area`).

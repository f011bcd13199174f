# cuechop

cuechop is a chopper readout channel for NMOS plasma-wave THz detectors, on SKY130 1.8 V devices. The detector's DC response is chopped at 200 kHz, amplified by two Gm-C band-pass sections tuned to the chopping frequency, demodulated, and smoothed and buffered by a differential Sallen-Key low-pass. The band-pass sections pass the chopping frequency and little else, so the wideband noise and interference of the amplifier stay out of the demodulated output. A constant-gm bias feeds every block, and a SystemVerilog sequencer wakes the channel up.

```
 detector      modulator      section A          section B          range    demodulator    low-pass
 10 kOhm  ---> crossed   ---> gm_in + 3 gm  ---> 10 gm + 2 gm  ---> mux ---> crossed   ---> 2 x Sallen-Key ---> outp, outn
 0 V CM        min. TGs       C = CL              + 4 gm_wide        A or B   TGs            Miller OTA, reset to vcm
                  ^                                CL = 2C                      ^
 clk 200 kHz --> chopclk: ph1, ph1b, ph2, ph2b, non-overlapping, held while en is low
 bias: constant-gm core on res_high_po, start-up, power-down, vcm = 0.26 vdda, bias line vbp
 tuner: held levels vcm +/- dV, one buffer pair and one comparator a section --> dout_a, dout_b
 sequencer (rtl/sequencer.sv): enable, range_request, clk, dout_a, dout_b --> en, lpf_rst, range, ready,
                               calibration phases, trim_a[4:0], trim_b[4:0]
```

Each section is a gyrator band-pass with a peak gain of gm1/gm2 = 10 and a Q near 1. Its capacitors are pfet_01v8_lvt devices in inversion, each a fixed part and five binary banks switched by the banks' channel terminal, so that, by the banks' sizes, a five-bit code moves f0 from about 1.4 times its typical value (1.3 in section B) at code 0 to 0.75 times at code 31, in steps of about 2%. At every wake-up the sequencer tunes both sections to the clock by a binary search while the low-pass is held. Each section's output is held at vcm plus or minus dV from the tuner, its own gm4 integrates onto its CL node for one clock period with each sign, and a comparator with stored offset compares the difference with a multiple of dV, so that f0 = 200 kHz is set by ratios of resistors and capacitors. The range pin takes section B out of the path for the low range.

## Results

The table was made by `bash .ci/run` in a fresh clone of commit e01a82f with an empty HOME on 2026-12-25, on 8 cores with nothing else running, in 2187 s. Its `signoff run` covers the five corners, each bench with the codes of its own search, and 30 fixed-seed mismatch samples for the offset rows, each with its own search. In every bench that holds section B, the section is its extracted layout (Magic, capacitance only, with its fingers merged and its dummies dropped by layout/merge.py) and every other block is its schematic with estimated wire loads; signoff's own table calls these rows "met on the schematic" because the other blocks are. Benches without section B run on schematics alone.

| Figure | Limit | Least | Greatest | Worst corner | View | Status |
|---|---|---|---|---|---|---|
| Gm compression of section B's wide cells at 127 mV (%) | at most 1 (own) | 0.11 | 1.89 | slow_cold | B extracted | missed, listed |
| High-range DC gain, whole channel with the sequencer (dB) | 30 to 40 | 37.08 | 38.21 | fast_cold | B extracted | met |
| High-range DC gain at typical (dB) | 30 to 40 | 37.67 | 37.67 | tt | B extracted | met |
| Low-range DC gain at 5 mV (dB) | 15 to 21 (own) | 17.28 | 19.14 | fast_hot | B extracted | met |
| Calibrated centre of the AC amplifier (kHz) | 190 to 210 (own) | 199.2 | 202.4 | slow_cold | B extracted | met |
| Calibrated centres of section A, section B (kHz) | 190 to 210 (own) | 197.9, 199.1 | 202.8, 205.1 | slow_hot, slow_cold | B extracted | met |
| Calibrated centre with a 45% and a 55% clock (kHz) | 190 to 210 at tt (own) | 200.6 | 200.6 | tt | B extracted | met |
| Calibrated centres over 30 samples, f0, f0_a, f0_b (kHz) | 190 to 210 | 197.8, 195.9, 198.8 | 203.3, 203.5, 205.4 | tt sample 5 | B extracted | met |
| Codes of sections A and B, every bench that searches | 1 to 30 (own) | 8, 6 | 19, 19 | slow_hot | B extracted | met |
| 200 kHz over 2 MHz response of the AC amplifier (dB) | at least 32 | 39.14 | 39.64 | fast_hot | B extracted | met |
| Q of section A, section B | at least 0.9 (own) | 0.990, 0.951 | 1.003, 1.007 | slow_cold, fast_hot | B extracted | met |
| Input noise at 200 kHz, estimate from .noise (nV/rtHz) | at most 40 (stretch 25) | 26.6 | 32.8 | slow_hot | B extracted | met, stretch missed |
| Input offset over 30 samples, own codes (uV) | within 250 | -56.0 | 63.6 | tt sample 6 | B extracted | met |
| High-range gain over 30 samples, own codes (dB) | 30 to 40 (own) | 37.19 | 37.96 | tt sample 21 | B extracted | met |
| Settling to 1% after enable (us) | at most 400 (stretch 200) | 268.8 | 358.9 | slow_cold | B extracted | met, stretch missed |
| Active supply current (uA) | at most 400 at tt | 373.7 | 373.7 | tt | B extracted | met |
| Mean supply current over the search (uA) | at most 400 at tt (own) | 397.6 | 397.6 | tt | B extracted | met |
| Power-down supply current (uA) | at most 2 | 0.0082 | 1.33 | fast_hot | B extracted | met |
| Low-pass phase margin, loaded and unloaded (deg) | at least 45 | 70.4 | 92.1 | fast_cold | schematic | met |
| Common-mode loop phase margin, worst node (deg) | at least 45 | 67.4 | 86.8 | slow_cold | schematic | met |
| Bias start-up (us) | at most 20 | 0.20 | 0.87 | slow_cold | schematic | met |
| Section B alone at the mid code, f0 (kHz) and Q | 165 to 233, at least 0.9 (own) | 177.1, 0.934 | 210.9, 0.984 | slow_cold, fast_hot | extracted | met |
| Section B's layout | zero DRC errors, LVS match | 193,878 um2 | | | drawn | DRC, LVS and fault passed |
| Model gain minus transistors' gain (dB) | within 0.5 | -0.22 | -0.10 | slow_cold | model, B extracted | met |
| Sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL | met |
| Sequencer flow: setup slack, hold slack (ns), route violations | at least 0, 0; 0 | 3.30, 0.120; 0 | | slow, fast | routed | met |

The five planted faults (the bias start-up, a section A capacitor, a wrong line in the tuner and two in the sequencer) and the layout fault were caught in the same run. The tuner draws 21.4 uA during calibration at tt and at most 25.4 uA (fast_hot) at the five corners (tuner bench on 8240190, outside the sign-off run), within the 30 uA allowed, and the calibration adds 47,220 um2 of device area (`make area`). doc/datasheet.md gives the electrical characteristics with their minimum, typical and maximum and the codes and centres before and after calibration at every corner, and doc/crossings.md the benches at the six crossings of the specification's ranges.

Section B is drawn by layout/biquad.py: two rows of eight transconductors each, in common centroid with dummies, beside the four capacitor arrays with their banks and the calibration switches (193,878 um2, about 1046 um by 185 um). `make layout-plot` makes the plot below from the drawn GDS.

![Section B's layout](doc/biquad_layout.png)

signoff/pending lists every row that is not met and every part that is not built yet, with its reason.

## Set-up

    bash .ci/run      # installs what the tests use, builds, runs the unit tests and signoff run on both configurations
    make chain        # the main job: the whole channel with the sequencer at typical

`signoff` is a tool the project needs; it is installed on our machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice decks, one a bench, and the chain's measurement script |
| rtl/ | the wake-up sequencer |
| model/ | the real-number model of the channel (`make model-records` writes doc/model_records.md) |
| flow/ | the sequencer's stock OpenROAD flow script, its constraints and its report reader (`make flow`) |
| layout/ | the klayout.db script that draws section B (`make layout` writes build/gds/biquad.gds) and its plot script |
| mk/ | make fragments, and the crossings' configuration and generator |
| signoff/ | the channel's configuration with its locked limits, section B's layout configuration, and the pending list |
| tests/ | unit tests of the measurement code, and planted faults |
| doc/ | the datasheet, design notes, the records of attempts at unmet rows, the design review, the crossings table, the model's records and the plots |

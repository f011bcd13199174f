# cuechop

cuechop is a chopper readout channel for NMOS plasma-wave THz detectors, on SKY130 1.8 V devices. The detector's DC response is chopped at 200 kHz, amplified by two Gm-C band-pass sections tuned to the chopping frequency, demodulated, and smoothed and buffered by a differential Sallen-Key low-pass. The band-pass sections pass the chopping frequency and little else, so the wideband noise and interference of the amplifier stay out of the demodulated output. A constant-gm bias feeds every block, and a SystemVerilog sequencer wakes the channel up.

```
 detector      modulator      section A          section B          range    demodulator    low-pass
 10 kOhm  ---> crossed   ---> gm_in + 3 gm  ---> 10 gm + 2 gm  ---> mux ---> crossed   ---> 2 x Sallen-Key ---> outp, outn
 0 V CM        min. TGs       C = CL              + 4 gm_wide        A or B   TGs            Miller OTA, reset to vcm
                  ^                                CL = 2C                      ^
 clk 200 kHz --> chopclk: ph1, ph1b, ph2, ph2b, non-overlapping, held while en is low
 bias: constant-gm core on res_high_po, start-up, power-down, vcm = 0.26 vdda, bias line vbp
 sequencer (rtl/sequencer.sv): enable, range_request, clk --> en, lpf_rst, range, ready
```

Each section is a gyrator band-pass with a peak gain of gm1/gm2 = 10 and a Q near 1. Its capacitors are pfet_01v8_lvt devices in inversion, so f0 follows the bias resistor alone. The range pin takes section B out of the path for the low range.

## Results

Every figure below comes from the schematic with estimated wire loads; no layout is drawn yet. They were made by `bash .ci/run` in a fresh clone of commit 0734346 on 2026-12-22, whose `signoff run` covers the five corners and 30 fixed-seed mismatch samples for the offset rows (15.5 minutes on 8 cores).

| Figure | Limit | Least | Greatest | Worst corner | Status |
|---|---|---|---|---|---|
| High-range DC gain, whole channel with the sequencer (dB) | 30 to 40 | 35.52 | 38.24 | slow_hot | met |
| High-range DC gain at typical (dB) | 30 to 40 | 37.68 | 37.68 | tt | met |
| Low-range DC gain at 5 mV (dB) | 15 to 21 (own) | 17.15 | 19.26 | slow_cold | met |
| 200 kHz over 2 MHz response of the AC amplifier (dB) | at least 32 | 37.81 | 41.11 | fast_cold | met |
| Centre frequency of the AC amplifier (kHz) | 165 to 233 (own) | 177.6 | 217.6 | slow_hot | met |
| Q of section A, section B | at least 0.9 (own) | 0.971, 0.957 | 0.995, 0.991 | slow_cold, fast_hot | met |
| Input noise at 200 kHz, estimate from .noise (nV/rtHz) | at most 40 (stretch 25) | 26.4 | 32.3 | slow_hot | met, stretch missed |
| Input offset over 30 samples (uV) | within 250 | -42.0 | 40.3 | tt sample 10 | met |
| High-range gain over 30 samples (dB) | 30 to 40 (own) | 36.26 | 38.07 | tt | met |
| Settling to 1% after enable (us) | at most 400 (stretch 200) | 193.6 | 311.6 | slow_hot | met, stretch missed |
| Active supply current (uA) | at most 400 at tt | 373.8 | 373.8 | tt | met |
| Power-down supply current (uA) | at most 2 | 0.0033 | 0.083 | fast_hot | met |
| Low-pass phase margin, loaded and unloaded (deg) | at least 45 | 70.4 | 92.1 | fast_cold | met |
| Common-mode loop phase margin, worst node (deg) | at least 45 | 66.4 | 75.7 | slow_cold | met |
| Bias start-up (us) | at most 20 | 0.20 | 0.87 | slow_cold | met |
| Gm compression of section B's wide cells at 127 mV (%) | at most 1 (own) | 0.15 | 2.13 | slow_cold | missed, listed |
| Model agreement, sequencer bench and flow | | | | | not built |

signoff/pending lists every row that is not met and every part that is not built yet, with its reason.

## Set-up

    bash .ci/run      # installs what the tests use, builds, runs the unit tests and signoff run
    make chain        # the main job: the whole channel with the sequencer at typical

`signoff` is a tool the project needs; it is installed on our machines and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice decks, one a bench, and the chain's measurement script |
| rtl/ | the wake-up sequencer |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, and planted faults |
| doc/ | design notes and the design review |

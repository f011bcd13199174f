# cuechop

cuechop is a chopper readout channel for NMOS plasma-wave THz detectors on SKY130 1.8 V devices. The detector's DC level is chopped at 200 kHz, amplified by two Gm-C band-pass sections tuned to the chopping frequency, demodulated and smoothed by a differential Sallen-Key low-pass.

No figure has been measured yet: the leaf cells are not built, and signoff/pending lists every row and part still open.

## Set-up

    bash .ci/run      # installs what the tests use, then runs make test
    make chain        # the main job: the chain bench at typical (needs the leaf cells)

`signoff` is a tool the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.

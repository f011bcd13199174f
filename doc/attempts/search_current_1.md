# search_current, attempt 1: comparators and vb follower at lower current

Row search_current (chain bench, mean supply current over the search, at most 400 uA at tt). Before: 400.99 uA at tt, with the tuner at 24.69 uA on its own bench.

Each comparator ran its three tails at 0.5 uA, and the vb follower sank 0.5 uA. The preamplifier tails and the static decision stage now run at 0.2 uA, each preamplifier load has 1.9 MOhm of res_high_po in series with its res_xhigh_po so that the stage gain stays near 8, the decision stage's output pfet is 1/2 so that o3 still slews, and the output stage and the follower sink about 0.12 uA each. The core, the mirrors, both dividers and the buffers are unchanged.

Before is 3a4b8af and after is ec319ac (tuner bench) or its merge 90f94eb (chain bench), which changes no device. The tuner is its schematic and section B its extracted layout.

| Figure | Before | After |
|---|---|---|
| search_ua, chain bench, tt (uA) | 400.99 | 398.97 |
| active_ua, chain bench, tt (uA) | 373.66 | 373.66 |
| Codes, gain and settling, chain bench, tt | 13, 12, 37.665 dB, 321.4 us | 13, 12, 37.665 dB, 321.4 us |
| cal_ua, tuner bench, tt / slow_hot (uA) | 24.69 / 21.58 | 22.58 / 19.69 |
| drift_pct, tuner bench, tt / slow_hot | -9.92 / -15.54 | -9.93 / -15.52 |
| threshold_err_a_pct, tt / slow_hot | +0.223 / +0.800 | +0.256 / +0.857 |
| threshold_err_b_pct, tt / slow_hot | +0.607 / +1.342 | +0.638 / +1.402 |
| pol_settle_us, tt / slow_hot | 2.350 / 2.450 | 2.326 / 2.414 |

The ac bench after the change (ec319ac at tt, 90f94eb elsewhere) gave codes 13 and 12 at tt (f0_a 200.69 kHz, f0_b 201.09 kHz, as before), 8 and 7 at slow_hot, 10 and 7 at slow_cold, 19 and 19 at fast_cold and 17 and 16 at fast_hot, with every centre between 197.9 kHz and 205.1 kHz. The row is met, with 1.03 uA to spare. This change was taken.

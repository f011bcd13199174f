# search_current, attempt 3: class-AB chains and input-level string at half current

Row search_current (chain bench, at most 400 uA at tt). Before: 398.97 uA at tt, after attempt 1.

The two class-AB chains ran at 0.48 uA and the input-level string at 0.6 uA. Each chain's source is now two 2/4 copies of its bias diode in series (0.23 uA), its floating replica is the size of xfn or xfp, and its output replica is a series pair at 1:8 of the output device, so that the buffers' idle current stays at 2.36 uA at tt (2.45 uA before) and within 9% of its old value at every corner. Single w=1 l=4 sources copied 0.35 uA from pbias and 0.21 uA from nbias, and with single 0.9 um and 0.45 um output replicas the idle rose to 3.97 uA at tt, so those sizes were dropped. The string's ten units are l=600 (0.3 uA), which moves vb and vl by under 2 mV.

Each cell gives the figure on ec319ac or 90f94eb before and on 8240190 after (tuner bench, schematic).

| Corner | cal_ua (uA) | drift_pct | buffer_rout_ohm | threshold_err a / b (%) | pol_settle_us |
|---|---|---|---|---|---|
| tt | 22.58 / 21.43 | -9.93 / -9.91 | 969 / 983 | +0.256 +0.638 / +0.245 +0.623 | 2.326 / 2.335 |
| slow_hot | 19.69 / 18.54 | -15.52 / -15.42 | 1499 / 1532 | +0.857 +1.402 / +0.818 +1.336 | 2.414 / 2.415 |
| slow_cold | 19.41 / 18.58 | -10.95 / -10.89 | 994 | +0.504 +0.894 / +0.425 +0.809 | 2.020 / 2.030 |
| fast_cold | 26.35 / 25.15 | -6.28 / -6.33 | 613 / 618 | -0.176 +0.306 / -0.155 +0.303 | 1.797 / 1.827 |
| fast_hot | 28.57 / 25.43 | -11.14 / -11.51 | 950 / 985 | -0.637 +0.485 / -0.705 +0.524 | 2.325 / 2.365 |

At slow_cold only the figure after was run on the tuner bench for the output impedance. The ac bench on 8240190 gave the same codes and centres as before at four corners. At slow_cold section A's code moved from 10 to 11, f0_a from 204.95 kHz to 200.48 kHz and f0 from 204.64 kHz to 202.43 kHz.

The chain bench at tt on 97fa945, and the sign-off run of e01a82f, then gave 397.58 uA, with codes 13 and 12, 37.665 dB, 321.4 us of settling and 373.66 uA settled, as before. This change was taken.

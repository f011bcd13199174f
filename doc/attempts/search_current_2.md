# search_current, attempt 2: buffer tail and floating pair at half current

Row search_current (chain bench, at most 400 uA at tt). Before: 400.99 uA at tt.

Each held-level buffer ran a 1 uA tail and 0.5 uA in its floating pair. In this variant the tail was one copy of the bias device (0.5 uA), the mirror 6/4, the floating pair and its sources at half width, the class-AB replica xcp1 at 12:40 (about 2.2 uA of idle at tt in place of 2.4 uA), and the Miller network 280 kOhm with 0.55 pF to x and 0.17 pF to y, since the lower tail slows the loop. The variant was an uncommitted change on 3a4b8af, and neither it nor its run folders were kept. On the tuner bench at slow_hot the tuner drew 18.10 uA against 21.58 uA, with a buffer output impedance of 947 Ohm and a drift of -15.65% against -15.54%.

The ac bench then moved section B's code to 11 at tt (f0_b 205.4 kHz against 201.1 kHz) and to 5 at slow_hot (f0_b 208.7 kHz), 1.3 kHz from the limit. The buffer's margin into 50 pF, the tuner bench at tt and the fast corners were not run. With the centres moved that far and the loop not checked, the variant was not taken, and attempt 1 met the row alone.

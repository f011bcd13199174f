# gm_compression, attempt 3: short triode devices and more current a side

Row gm_compression (section bench, at most 1%). Before: 2.13% at slow_cold and 0.78% at tt with the schematic section B.

With a poly resistor in place of the triode devices the pair alone compressed by 0.2% or less at slow_cold, so the triode devices are the cause. We made them 0.42/0.44 um, raised the tails to 11/2 (9.8 uA a side at tt), set the pair to 27.5/8 and the loads to 22/8 under 22/1 cascodes.

| Figure | Before | After |
|---|---|---|
| gm_compression_pct at slow_cold (section bench) | 2.13% | 1.53% |
| gm_compression_pct at tt (section bench) | 0.78% | 0.18% |
| Tail margin at vcm + 0.1 V, slow_cold | 0.059 V | 0.041 V |
| Active current at tt | 373.7 uA | about 394 uA |
| q_b at fast_hot (ac bench) | 0.955 | 0.933 |

The variant still misses at slow_cold, leaves 5.9 uA of the 400 uA budget and widens the Gm spread over the corners (-19% and +23% from tt against -11% and +14%), so it was not taken. A bias line with less overdrive, which would free tail headroom in every mirror, was not tried.

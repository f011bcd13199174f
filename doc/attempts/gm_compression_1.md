# gm_compression, attempt 1: tail width and pair size of gm_wide

Row gm_compression (section bench, at most 1%). Before: 2.13% at slow_cold and 0.78% at tt with the schematic section B.

| Variant of gm_wide | Compression at slow_cold (gm bench) | Tail margin at vcm + 0.1 V, slow_cold |
|---|---|---|
| kept: 8/2 tails, 24/8 pair | 2.14% | 0.059 V |
| 10/2 tails | 1.73% | 0.035 V |
| 12/8 pair | 1.40% | -0.023 V |
| 10/2 tails and 16/8 pair | 1.08% | -0.013 V |

Every variant near 1% takes the tail out of saturation with the input at vcm + 0.1 V, which the plan forbids. None was taken.

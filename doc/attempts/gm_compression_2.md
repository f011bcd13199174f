# gm_compression, attempt 2: triode gates crossed

Row gm_compression (section bench, at most 1%). Before: 2.14% at slow_cold and 0.93% at tt for gm_wide in the gm bench.

Each triode device was driven from the other side's input instead of its own. The gm bench then gave 2.21% at slow_cold and 1.05% at tt. With the pair near weak inversion neither drive linearises it enough, so the direct drive stays.

# Buffer folded noise from the first-stage mirror

## 1. Failure

The first sizing of hoonel_buffer had 40 nA in the tail, 80 nA in the second stage, a 10u/10u input pair and a 2u/8u NMOS mirror in weak inversion. Its folded in-band output noise at tt was 22.0 uVrms (15.9 uVrms in 0.5-250 Hz and 15.2 uVrms folded from the images), against about 15 uVrms.

## 2. Cause

The folded contributions at tt were as follows.

| source | folded noise (uVrms) |
|---|---|
| mirror flicker, each device | 9.5, 9.3 |
| pair thermal, each device | 6.8, 6.8 |
| pair flicker, each device | 6.1, 6.1 |
| rppd thermal | 5.7 |
| mirror thermal, each device | 4.9, 4.8 |

In weak inversion the mirror has the gm of the pair, so its gate noise reaches the input unattenuated. In this kit a 16 um2 lv NMOS showed 2.4 times the input-referred flicker power of a 100 um2 lv PMOS, which is roughly 15 times more per unit area.

## 3. Fix

The mirror was moved to moderate inversion (0.5u/40u, gm/Id near 14 at 35 nA), which lowers its gm and raises its area together. The pair became 20u/10u and the tail 70 nA, with 60 nA left for the second stage, so the total stays at 140 nA. The mirror pole then sits near 250 kHz, which costs a few degrees of phase margin.

The folded noise of the schematic (buffer_block.sp, 2 pF sampler attached) is now 14.2 uVrms at tt, 13.0 uVrms at slow_cold and 16.0 uVrms at fast_hot.

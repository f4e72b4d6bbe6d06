# Output noise above 50 uVrms, attempt 1

## 1. Failure

The noise bench at tt prints noise_50_uv = 74.5 and noise_60_uv = 74.8 against the limit of 50 uVrms (signoff sim noise at tt on the schematic). The part inside 0.5 to 250 Hz is 73.7 uVrms, so the sampler folding adds little.

## 2. Cause

The biquad alone gives 72 uVrms at n2 in 0.5 to 250 Hz (scratch .noise of hoonel_biquad with hoonel_bias at tt). With the mirror stacks replaced by single 0.5u/20u devices it gives 44 uVrms, so about 57 uVrms comes from the flicker noise of the four-device 0.3u/0.13u stacks, whose gate area is only 0.16 um2 a unit. The per-device listing ranks the input halves that feed the mirror diodes first, then the mirror diodes, then the PMOS load mirror. The 44 uVrms of the long-device version is still above the 36 uVrms that the plan expects for the loop with flicker.

## 3. Next attempts

A larger stack of wider short devices (eight or more 1u/0.13u in series) keeps the diode voltage and multiplies the gate area by 7 to 13. The input halves and the PMOS load need more area as well. The row stays in signoff/pending until then.

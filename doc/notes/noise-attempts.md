# Output noise against the 50 uVrms limit

## 1. Attempt 1: four-device mirror stacks

The noise bench at tt printed noise_50_uv = 74.5 and noise_60_uv = 74.8 against the limit of 50 uVrms (first whole sign-off run, schematic), and 81.5 at fast_hot. The part inside 0.5 to 250 Hz was 73.7 uVrms, so the sampler folding added little.

The biquad alone gave 72 uVrms at n2 in 0.5 to 250 Hz (scratch .noise of hoonel_biquad with hoonel_bias at tt). With the mirror stacks replaced by single 0.5u/20u devices it gave 44 uVrms, so about 57 uVrms came from the flicker noise of the four-device 0.3u/0.13u stacks, whose gate area was only 0.16 um2 a unit.

## 2. Attempt 2: twelve-device stacks

hoonel_nstack holds twelve 0.9u/0.13u devices in series. It has the same 0.58 squares as the old stack, so the diode voltages do not move, and 1.4 um2 of gate. The scratch .noise of the biquad gave 49 uVrms at n2 with eight 0.6u/0.13u devices and 43.7 uVrms with twelve 0.9u/0.13u, the same as the long-device version. Doubling the input-pair area as well (10u/20u halves) gave 43.0 uVrms, so the rest is shot noise of the loop and not flicker. The noise bench at tt then printed noise_50_uv = 46.6 and noise_60_uv = 46.6 (signoff sim noise at tt, schematic). The stacks cost a factor of 1.9 in transient CPU time and 2.6 in AC time. Cff was set again (1.1 pF) because the mirror pole moved down to 12 kHz.

## 3. Open

The loop's shot noise is about 1.3 times the 6n (2Q + 1) kT/C of the plan. At fast_hot, kT/C grows by 27 % (70 C and capacitance -10 %), so that corner is expected above the limit. The remaining terms are the PMOS load mirror and the mirror diodes, whose current noise the 1:3 ratio multiplies.

Sign-off run r11 (schematic, noise bench at the trimmed code) read noise_50 = 52.3 uVrms and noise_60 = 52.1 uVrms at fast_hot, 46.6 and 46.6 at tt, 44.7 and 44.6 at slow_cold. noise_50 and noise_60 stay in signoff/pending with two attempts recorded.

# Loop capacitors over the MIM area per chip

## 1. Failure

`signoff run signoff/hoonel_caps.toml` on the drawn array fails DRC on one rule of the kit's KLayout deck, MIM.gR. The rule caps the total MIM area of a chip at 174800 um2, and the drawn hoonel_caps holds 284997.5 um2 as the rule counts it in run r14 (284724 um2 in this note's earlier sum of the drawn units). Every other rule of the deck passes, LVS matches, and the C2/C1 row passes at 0.030 % (fast_hot, extracted).

## 2. Cause

C1 and C2 are 24 cap_cmim units of 74 x 74 um each, so the 48 active units alone cover 262848 um2, 1.5 times the allowance. Cff adds 1029.5 um2 as drawn (29 x 35.5 um) and the dummy ring 21120 um2. Without dummies the array would still fail, and so would the earlier 18 units a capacitor (197136 um2). Any array of more than 31 units of this size fails MIM.gR.

## 3. Fix

None in the layout, because the unit count and size are set by the capacitor values in cells/hoonel_caps.spice. A pass needs C1 + C2 below about 230 pF in total (174800 um2 less the dummy ring, at 1.5 fF/um2), or about 170 pF once the buffer's 60 pF low-pass (40328 um2) is counted too, so at most 12 units each against 24 now (section 4), which raises kT/C noise, or a second capacitor type for part of the loop capacitance. MIM.gR is a recommended rule, so accepting it with the foundry is the other way.

## 4. Why the capacitors cannot shrink to fit

The noise bench gives the folded output noise at fast_hot as 52.3 uVrms with 148 pF a capacitor (sign-off run r11) and 47.7 uVrms with 197 pF (`signoff sim signoff/hoonel.toml noise --corner fast_hot`, schematic, 24 units, before the bias chain was rebuilt). Fitting N^2 = a + b/C to the two points gives a = (29.6 uVrms)^2 for the parts that do not scale with C (buffer, low-pass, sampler folding, flicker) and b = 2.75e5 uV^2 pF, 1.5 times the 6n(2Q + 1)kT of the plan at 70 C.

The chip's recommended MIM area, less the buffer's 60 pF low-pass (40328 um2), leaves room for 12 units a capacitor (98.6 pF). The kT/C term alone then gives 52.8 uVrms at fast_hot, above the 50 uVrms limit even with every other source removed, and the fit gives about 60 uVrms. With the plan's ideal OTA noise (b = 1.85e5) and no other source it would be 43 uVrms, so meeting both needs an OTA at its theoretical noise and a noiseless buffer, which this design is not. The array keeps 24 units a capacitor, and MIM.gR stays open in signoff/pending until a waiver of the recommended rule is agreed.

## 5. Smaller array with the noise cut at its causes

The noise was then cut at its causes (load mirror, mirror stacks and buffer) on a scratch branch, and arrays of 24 and 20 units a capacitor were run again (doc/notes/noise-array.md). 20 units read 47.1 uVrms at fast_hot, and the fit of those runs needs about 23 units a capacitor for 45 uVrms, while the common-centroid array steps by four units. The cuts moved the trimmed notch at fast_hot by 1.6 % and were not adopted, so the array keeps 24 units and Cff stays 1.54 pF (1.504 pF by the cff bench at tt).

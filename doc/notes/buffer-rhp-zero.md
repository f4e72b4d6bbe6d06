# Buffer phase margin and the Miller zero

## 1. Failure

Moving current from the second stage to the input pair for noise (60 nA tail, 70 nA second stage) lowered gm2/gm1 to about 2.3. The right-half-plane zero of the Miller capacitor, at gm2/Cc, came down towards the unity-gain frequency and the phase margin at tt fell to 59 deg.

## 2. Cause

The op-amp output sees the 1 Mohm of the low-pass above 2.6 kHz, so the second stage has a gain of only about 2 near the crossover. It cannot be given more current inside the 150 nA budget, because the noise needs the current in the pair.

## 3. Fix

An rppd in series with Cc, near 1/gm2, cancels the zero. It raised the margin of the same sizing to 74 deg, which left room for the final split of 70 nA in the tail and 60 nA in the second stage with 570 kohm. The phase margin of the schematic (stab.sp) is now 72 deg at tt, 77 deg at slow_cold and 69 deg at fast_hot, with 0.2 pF or 2.2 pF at out. Because gm2 follows the bias current while the resistor does not, the zero moves into the left half-plane at high bias. Over 5 to 30 nA of bias current the margin stays between 70 and 106 deg.

# Buffer loop gain without a cut in the loop

## 1. Failure

The follower loop of hoonel_buffer is closed inside the cell, between the op-amp output (drive) and the gate of Xinn. A testbench cannot place an inductor or a Middlebrook source in that wire, because the sign-off run supplies its own copy of the cell.

## 2. Fix

stab.sp drives in with the AC source, reads H = v(xbuf.drive)/v(in) on the closed follower and takes the loop gain as T = H/(1 - H). The operating point is the real one. The result is exact while the common-mode gain of the pair stays far below its differential gain, and it keeps the gate load of Xinn on drive.

## 3. Check

A scratch copy of the cell with the gate of Xinn on a separate node was opened with 1 GH and driven through 1 F. The two methods compare as follows (2.2 pF at out).

| corner | phase margin, T = H/(1 - H) | phase margin, cut loop | unity-gain frequency, T = H/(1 - H) | unity-gain frequency, cut loop |
|---|---|---|---|---|
| tt | 72.3 deg | 72.6 deg | 86.8 kHz | 91.5 kHz |
| slow_cold | 76.6 deg | 76.8 deg | 85.0 kHz | 89.4 kHz |
| fast_hot | 69.5 deg | 69.8 deg | 90.8 kHz | 95.7 kHz |

The cut loop reads a higher crossover because it takes the gate of Xinn off drive. The deck reads the internal node xbuf.drive, so an extracted view of this cell must keep that net name.

# Buffer Miller node at fast_hot

## 1. Failure

With the moderate-inversion mirror and a 2u/2u second-stage NMOS, the loop gain at 50 Hz fell to 41 dB at fast_hot (64 dB at tt) and out sat 12 mV below in.

## 2. Cause

The first-stage output (miller) rests at the Vgs of the second-stage device Xdrive, while the mirror diode rests at its own, higher Vgs. The lv NMOS threshold at long and medium L collapses at ff 70 C, so miller dropped to 0.085 V and Xcopy left saturation. The Vgs values below were read at 60 nA (Xdrive) and 35 nA (mirror) with 0.45 V on the drain.

| device | tt 27 C | ss 0 C | ff 70 C |
|---|---|---|---|
| mirror, 0.5u/40u | 0.294 V | 0.342 V | 0.239 V |
| Xdrive, 2u/2u | 0.162 V | 0.230 V | 0.079 V |
| Xdrive, 0.5u/0.13u | 0.343 V | 0.441 V | 0.233 V |

## 3. Fix

Xdrive takes minimum length, where the NMOS threshold is highest, and stays in weak inversion (gm near 1.6 uS). Miller now rests at 0.24 V at fast_hot, the loop gain at 50 Hz is 65 dB at every corner and the offset is below 0.7 mV.

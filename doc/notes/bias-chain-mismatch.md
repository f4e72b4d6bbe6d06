# Mismatch of the new bias chain

## 1. Failure

Sign-off run r12 put tt mismatch sample 9 out of trim range: at code 0 the notch was still 10.4 % high (signoff/pending, f0_50).

## 2. Cause

The two NMOS mirrors of the chain are stacks of short devices with little gate area (1 um2 a finger, 8 fingers in N0 and its copy, 10 and 4 in the sum mirror), and they run in weak inversion, where a Vt offset moves the current by exp(dVt/(n UT)). Ten mismatch seeds of hoonel_bias alone (scratch operating points, tt mismatch models, 27 C, code 15, replica current irep with its drain at 0.65 V) give these spreads:

| ratio | standard deviation |
|---|---|
| irep at code 15 | 5.9 % |
| N0 copy over N0 (iref to P0) | 5.4 % |
| N1o over N1 (sum mirror) | 5.2 % |
| DAC unit over P0 unit (PMOS, 0.5u/20u) | 0.5 % |
| irep over a tail-diode unit (PMOS, 0.5u/40u) | 1.6 % |

The trim range covers 0.854 to 1.155, and about 2 % of it was budgeted for mismatch.

## 3. Open

Not fixed. The NMOS fingers need about thirty times their gate area for a 1 % spread at the same Vgs, for example longer stacks of wider minimum-length devices at a lower density per square, or the sum mirror replaced by an NMOS DAC so that only one NMOS mirror remains.

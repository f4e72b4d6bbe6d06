# Whole-circuit operating point lost with the old vcn nodeset

## 1. Failure

The first trim bench on the new bias chain (`signoff sim signoff/hoonel.toml trim --corner tt --samples 0 --schematic`) lost the starting operating point at code 17 (50 Hz): gmin stepping, source stepping and the transient operating point failed with NaN on every node, the retry with noopiter ran on, and the bench hit its 20 minute limit. Codes 15 and 18 had converged.

## 2. Cause

benches/nodeset.inc starts vcn at 0.33 V and iref at 0.42 V, the voltages of the first-cut bias. The new chain puts vcn at 0.58 V and iref at 0.55 V at tt 27 C, because the mirror stack diode now sits at 288 mV and the cascodes are stacks of short devices with Vgs above 4 UT at ff 70 C. Scratch operating points of the failing deck at code 17:

| nodesets | result |
|---|---|
| as in nodeset.inc | failed after 200 s |
| none | converged, 70 s |
| vcn = 0.58 V, iref = 0.55 V | converged, 32 s |
| vcn = 0.58 V only | converged |
| iref = 0.55 V only | failed |

## 3. Fix

vcn and iref now move by about 0.5 V between fast_hot and slow_cold, so no single nodeset suits every corner: with vcn = 0.58 V and iref = 0.55 V the bled start at slow_cold, 27 C, code 15 ran past 240 s, and without the two nodesets it converged at tt, ff and ss in 31, 23 and 149 s (scratch starting decks). benches/nodeset.inc has dropped its vcn and iref entries. The trim, ota_op, psrr and power runs of fast-hot-f0-attempt-3.md were made on a scratch copy of the tree that differs from the project tree in that line and in Cff, which was still 1.1 pF there (1.54 pF in the project tree since).

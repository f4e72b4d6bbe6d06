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

benches/nodeset.inc needs vcn = 0.58 V and iref = 0.55 V. That file is not changed here. The trim runs of the third attempt (fast-hot-f0-attempt-3.md) were made on a scratch copy of the tree that differs from it only in that line.

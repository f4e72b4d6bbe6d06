# Starting operating points of the new chain on mismatch samples

## 1. Failure

In sign-off run r12 (`.ci/run` of commit e9eaefc, extracted OTA and capacitors, new bias chain), the bled starting deck of the trim bench at code 15, 50 Hz, ran for about 9 minutes on tt mismatch samples 1, 3 and 6 before its plain attempt failed: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ('timestep too small'). The retry with noopiter then converged in about 40 s on sample 1. Samples 2 and 9 converged at the first attempt and took about 4 minutes for the whole trim bench.

## 2. Cause

Not found. On the nominal circuit the same plain deck converged in 20 to 40 s at 50 Hz, and noopiter first ran for over 7 minutes at code 15 (doc/notes/ota-replica-extraction.md), so neither order of the two attempts is safe on every sample. The extracted junction replica XMj, whose source, drain and gate are one net, is one suspect, because the schematic OTA converged where the extracted one stalled.

## 3. Fix

None yet. The failing path costs about 9 minutes of each affected bench run and pushes the sign-off past its 2 CPU-hour budget. The next attempt should bound the failing path by count (the gmin and source step counts, and the transient operating point's own settings through ngspice's optran command) so that the second attempt starts within seconds.

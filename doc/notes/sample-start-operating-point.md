# Starting operating points of the new chain on mismatch samples

## 1. Failure

In sign-off run r12 (`.ci/run` of commit e9eaefc, extracted OTA and capacitors, new bias chain), the bled starting deck of the trim bench at code 15, 50 Hz, ran for about 9 minutes on tt mismatch samples 1, 3 and 6 before its plain attempt failed: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ('timestep too small'). The retry with noopiter then converged in about 40 s on sample 1. Samples 2 and 9 converged at the first attempt and took about 4 minutes for the whole trim bench.

## 2. Cause

Not found. On the nominal circuit the same plain deck converged in 20 to 40 s at 50 Hz, and noopiter first ran for over 7 minutes at code 15 (doc/notes/ota-replica-extraction.md), so neither order of the two attempts is safe on every sample. The extracted junction replica XMj, whose source, drain and gate are one net, is one suspect, because the schematic OTA converged where the extracted one stalled.

## 3. Attempts

Scratch starting decks of the trim bench at code 15, 50 Hz (extracted OTA and capacitors, one ngspice run each, eight at a time on the machine) separated the nodesets from the attempt order:

| deck | nodesets | attempt | result |
|---|---|---|---|
| ss, 1.08 V, code 15 | as in nodeset.inc | plain | lost (gmin, source stepping and transient operating point failed) |
| ss, 1.08 V, code 15 | as in nodeset.inc | noopiter | lost |
| ss, 1.08 V, code 15 | none at all | plain | lost |
| ss, 1.08 V, code 15 | without vcn and iref | plain | converged, 124 s |
| ss, 1.08 V, code 15 | without vcn and iref | noopiter | converged, 31 s |
| tt samples 1, 3, 6 | without vcn and iref | plain | converged, 37 to 38 s on 3 and 6; sample 1 still running after 6 minutes |
| tt samples 1, 3, 6 | without vcn and iref | noopiter | converged, 33 to 44 s |
| ss, 1.08 V, code 25 | without vcn and iref | noopiter | lost |
| ss, 1.08 V, code 25 | without vcn and iref | noopiter, reltol 1e-3, abstol 1e-12, vntol 1e-5 | converged, 35 s |
| tt samples 3, 6 | without vcn and iref | the same | converged, 32 to 33 s |
| tt samples 1, 3 | without vcn and iref | plain, reltol 1e-3, abstol 1e-12, vntol 1e-5 | converged, 36 to 38 s |

Every converged deck went through about 2000 iterations of dynamic gmin stepping, so the looser tolerances cost nothing in time. From the full nodesets of a converged start, the measured deck converged in 5 to 6 Newton iterations. With itl2 = 200 (the iteration limit of each gmin step) the same loose decks took 3400 to 3650 iterations and 64 to 68 s, about twice as long, so the default stays. Dynamic gmin stepping starts from zero on every node, so no nodeset shortens it. From the full nodesets of another code (code 15 for code 26 at ss), plain Newton failed even with itl1 = 500 and the deck went through the same gmin stepping.

## 4. Fix

benches/nodeset.inc has no vcn and iref entries, and every starting deck runs noopiter first, plain second, at reltol 1e-3, abstol 1e-12 and vntol 1e-5; the measured deck keeps the sign-off's tolerances. With it, the psrr bench finished on all ten tt samples (3.5 minutes each, six at a time) and the trim bench at slow_cold ran through codes 15, 26, 25, 0 and 31 and both temperatures in 6 minutes (`signoff sim signoff/hoonel.toml psrr --corner tt --samples 10` and `trim --corner slow_cold --samples 0`, scratch runs).

# Whole-circuit start lost at slow_cold

## 1. Failure

The trim bench at slow_cold (`signoff sim signoff/hoonel.toml trim --corner slow_cold --samples 0 --schematic`, scratch copy of the tree without the vcn and iref nodesets) found code 15, moved to code 25, and its plain starting operating point at code 25 ran until the bench's 20 minute limit. With noopiter tried first (a second scratch copy, START_OPTIONS swapped in benches/hoonel_bench.py) code 25 converged and code 26 failed.

## 2. Runs made to find the cause

Scratch starting decks (the bled top of benches/hoonel_bench.py, fixture nodesets without vcn and iref, ss, 1.08 V, 27 C, code 15, plain Newton, 300 s limit):

| OTA and mirror unit | bias | result |
|---|---|---|
| first-cut OTA, 12-device hoonel_nstack | new chain | converged, 13 s |
| first-cut OTA, 24-device hoonel_nstack | new chain | converged, 298 s |
| new OTA, cascodes 0.3u/1u over three 0.3u/0.13u, 24 devices | new chain | time limit |
| the same with 12 devices | new chain | time limit |
| the same without XMj | new chain | time limit |
| new OTA with first-cut 0.5u/4u cascodes, 12 devices | new chain | converged, 15 s |
| new OTA, four 0.3u/0.13u cascodes, 24 devices | new chain, plain replica cascodes | converged, 144 s |
| the same | new chain with no 1u-long top devices | time limit |

With vcn 0.58 V and iref 0.55 V as nodesets, the new OTA with the 1u-top cascodes hit the time limit as well, and noopiter made it converge in 22 s.

## 3. Fix and what is open

The OTA cascodes and their replicas are four 0.3u/0.13u in series, which converged at code 15. The outcome moves with small changes and no single device was found to trip it. Code 25 and above at slow_cold still lost the start with those nodesets. Without the vcn and iref nodesets and with the looser starting tolerances of doc/notes/sample-start-operating-point.md, the trim bench at slow_cold converged at every code it visited (15, 26, 25, 0 and 31).

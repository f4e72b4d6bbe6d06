# Extracted junction replica stalling the 60 Hz operating point

## 1. Failure

The trim bench at tt on the drawn OTA (`signoff sim signoff/hoonel.toml trim --corner tt --samples 0`) lost the first attempt at the starting operating point at codes 15 and 16 with sel60 asserted. Each time Newton ran for about 7 minutes and stopped with "timestep too small" at trim4 and NaN on iref, vin and the trim lines. The retry with noopiter converged in about 23 s, and the 50 Hz starting points converged at the first attempt.

## 2. Cause

Source, drain and gate of XMj are one node (cs). Magic merges both diffusion sides of each finger into one terminal, and ext2spice gives the empty terminal the whole Metal1 area and perimeter of cs. One 8u finger is extracted with as = 35.94p and ps = 246.5u, against as = ad = 5.44p and ps = pd = 32.7u for the whole device in cells/hoonel_ota.spice.

The failed deck at code 15 was repeated in a scratch folder with three versions of the OTA, with these results:

| hoonel_ota in the deck                                   | first attempt        |
|----------------------------------------------------------|----------------------|
| extracted                                                | failed after 7 min   |
| schematic                                                | converged, 20 s      |
| extracted, XMj sources set to the drawn diffusion        | converged, 21 s      |

The drawn diffusion is 2.72p and 16.68u on the outer finger and 1.52p and 8.38u on the inner one. The three operating points agree within 30 uV on every node they share. The excess junction does not change what the replica gives back, because the gate-edge part of its leakage dominates. The body current of XMj at 0.45 V reverse bias (tt) is 0.302 pA with the schematic junctions and 0.304 pA with the extracted ones at 27 C, and 22.65 pA against 22.63 pA at 70 C.

## 3. Fix

A different drawing of XMj would not avoid it, because Magic merges the terminals of any device whose source and drain are one net. benches/hoonel_bench.py therefore tries noopiter first for a 60 Hz starting point and the plain deck first at 50 Hz, where noopiter first ran for over 7 minutes at code 15 (tt, extracted). The trim bench at tt then took 4 minutes instead of 19.

# Noise band-edge case that did not test its edge

## 1. Failure

The case meant to place the noise band below the grid start used FREQ[10:], a grid that starts at 0.126 Hz, so the 0.5 Hz band edge still lay on the grid and folded_noise_vrms rightly did not raise.

## 2. Fix

The case now uses FREQ[100:], which starts at 1 Hz, and folded_noise_vrms raises MeasurementError as intended.

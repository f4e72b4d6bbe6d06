# OTA transfer sweep of the model bench at slow_cold

## 1. Failure

The model bench's block deck stopped at slow_cold in its DC sweep of the unit OTA's differential input from -0.3 to +0.3 V (`signoff sim signoff/hoonel.toml model --corner slow_cold --samples 0 -j 1`, deck model_0c_ota_buffer.sp). The operating point at vd = 0 had converged in the same deck, but the sweep's first point failed gmin stepping, source stepping and the transient operating point with 'trouble with node "iref"', after about 60 s a try in a scratch copy of the deck and for over 2.5 minutes in the bench before the run was stopped.

## 2. Cause

ngspice solves the first point of a DC sweep from scratch. At ss, 1.08 V and 0 C the bias chain with one OTA whose inputs sit 300 mV apart has no starting path that its stepping methods find, while the same circuit at vd = 0 converges as the plain operating point does.

## 3. Fix

benches/model.py sweeps vd in two halves that both start at 0 V, 0 to -0.3 V and 0 to +0.3 V, and hoonel_tester.model.joined_transfer joins them into one ascending curve for the tanh fit. The output conductance is taken from the AC run with the output driven (real part at 1 Hz) instead of from a DC sweep of the output that started at 0.25 V. With both changes the bench ran at slow_cold in 3 min 59 s and gave sndr_db = 42.72 and f0_agree_pct = 0.12.

# Pass-band fixture with a wide notch

## 1. Failure

All eight cases of test_passband_worst_of_both_bands failed on the first run, reading 0.9038 dB where 0.9 dB was expected (and likewise for 0.7 dB), against a tolerance of 2 mdB. The fixture placed gain bumps at 20 Hz and 200 Hz on a 50 Hz notch with a pole Q of 8, and that notch alone takes about 15 mdB off the gain at 20 Hz, so the expected values did not hold for the fixture as built.

## 2. Fix

The fixture notch was narrowed to a pole Q of 50 (zero Q 10^4), which departs less than 1 mdB from the flat gain at both bumps. The function under test was not changed and every case now passes.

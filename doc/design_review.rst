.. ==============================================================================
.. design_review.rst    Hoonel plan review findings and their cover
.. ==============================================================================

Hoonel design review
====================

1. Findings on the plan
-----------------------

The plan was broken by hand calculation before design work started. The table below holds each finding with its failing case, severity, the fix taken and the test or run that covers it. Where the covering part is not built yet, the table says so and signoff/pending lists it.

+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| id  | failing case                         | severity | fix                                     | covered by                                |
+=====+======================================+==========+=========================================+===========================================+
| R1  | Input-pair wells on vdd couple vdd   | high     | Every input-pair well (hoonel_ota,      | psrr bench at every corner and 10 seeds   |
|     | ripple into n1 and n2 through Cgb,   |          | hoonel_buffer) is tied to the pair's    | (schematic). The extracted run waits for  |
|     | -27.5 dB vdd-to-out at fast_hot      |          | common source                           | the drawn core                            |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R2  | Cff from a formula with wrong units  | medium   | Cff is set by the depth at tt. The unit | trim bench depth_50/60. The unit-OTA      |
|     | cancels nothing                      |          | OTA's excess phase is 4.3 mrad at 50 Hz | bench printing excess phase is a scratch  |
|     |                                      |          | because the short mirror stacks put the | run, not yet a signoff bench. Cff must be |
|     |                                      |          | mirror pole near 12 kHz, so Cff is      | set again on the extracted core           |
|     |                                      |          | 1.1 pF and not 3 pF                     |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R3  | Trim step of 1.85 % near the fast    | medium   | Linear DAC, now (88 + code)/103 (C1)    | trim bench f0_code0_50_hz and             |
|     | corner's code                        |          |                                         | f0_code31_50_hz; own rows f0_50_corners   |
|     |                                      |          |                                         | and f0_60_corners at every corner         |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R4  | n1 is a low-pass node, so a          | high     | Band-pass tap gb and gL drives nbp =    | tester tests on notch, band-pass and      |
|     | band-pass fit on it trims 6.9 % high |          | vin - n2, shown in the BANDPASS view    | low-pass fixtures; trim bench             |
|     |                                      |          |                                         | bp_offset_50/60_pct                       |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R5  | The sampler folds a wideband         | high     | rppd and cap_cmim low-pass (1.0 MOhm,   | noise bench (folded estimate, rppd noise  |
|     | follower's noise into the band       |          | 60.5 pF) after the follower             | check); benches/buffer_block.sp for the   |
|     |                                      |          |                                         | kick recovery                             |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R6  | settle_ms read on out never settles  | medium   | Settling read from end-of-track samples | startup bench; tests/test_transient.py    |
|     | because of the sampler dips          |          |                                         | settling record with sampler dips         |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R7  | Depth and f0 read from a coarse grid | medium   | Rational fit around the extremum        | tests/test_sweep.py, 35 dB notch between  |
|     |                                      |          |                                         | grid points and a 41 dB one               |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R8  | vcm ripple reaches out at 0 dB       | medium   | vcm specified as a clean reference      | psrr bench vcm_50_db and vcm_60_db        |
|     |                                      |          | with 40 dB less ripple than vdd         | (printed); datasheet port table           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R9  | Function row at 18 dB can fail with  | low      | 16 dB at every corner, 20 dB at tt      | func bench                                |
|     | every other row met                  |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R10 | 75 um MIM units sit on the MIM.g     | medium   | 74 x 74 um units                        | hoonel_caps netlist. The DRC waits for    |
|     | limit and overflow the area          |          |                                         | the drawn capacitors                      |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R11 | The band-pass peak lies below the    | medium   | Trim on the notch at out, band-pass     | trim bench, bp_offset_50/60_pct           |
|     | notch, so trimming on it adds error  |          | offset printed                          |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| R12 | Long transients threaten the CI time | low      | 250 ms from the operating point, only   | README bench CPU table                    |
|     |                                      |          | measured nodes saved                    |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+

2. Findings of the second review
--------------------------------

The second review worked three more cases through the plan. Each held for the plan as written.

+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| id  | failing case                         | severity | fix                                     | covered by                                |
+=====+======================================+==========+=========================================+===========================================+
| C1  | Capacitance -10 %, slope factor      | medium   | DAC (88 + code)/103 with code 15        | own rows trim_span_low (at most 0.856)    |
|     | -3 % and mirror +2 % put f0 16.8 %   |          | nominal, spanning 0.854 to 1.155        | and trim_span_high (at least 1.149): f0   |
|     | high, beyond code 0 of (97 + code)   |          |                                         | at codes 0 and 31 over the nominal f0,    |
|     | /111, so the notch stays 2.1 % high  |          |                                         | trim bench, every corner and seed         |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| C2  | A production trim on the band-pass   | medium   | The notch at out is the only production | datasheet, section 4                      |
|     | view leaves the notch up to 0.7 %    |          | trim measurement. The band-pass view is |                                           |
|     | high                                 |          | for diagnosis                           |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| C3  | Supply rejection measured at code 14 | medium   | The psrr bench runs the trim search     | psrr bench                                |
|     | sees the Q = 2 band-pass peak away   |          | first and measures at the code found    |                                           |
|     | from 50 Hz and reads 1.1 dB high     |          | for that corner and seed                |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+

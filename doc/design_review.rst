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
|     | ripple into n1 and n2 through Cgb,   |          | hoonel_buffer) is tied to the pair's    | on the extracted core (rows psrr_50,      |
|     | -27.5 dB vdd-to-out at fast_hot      |          | common source                           | psrr_60 and the corner rows)              |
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
| R10 | 75 um MIM units sit on the MIM.g     | medium   | 74 x 74 um units                        | DRC of signoff/hoonel_caps.toml: MIM.g    |
|     | limit and overflow the area          |          |                                         | passes; MIM.gR (chip total) stays open in |
|     |                                      |          |                                         | signoff/pending                           |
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

3. Findings on the first cut
----------------------------

The first cut (every block as transistors, schematic) was reviewed with short simulations at one corner each. The table holds each finding with its failing case, the fix taken and the run or test that covers it.

+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| id  | failing case                         | severity | fix                                     | covered by                                |
+=====+======================================+==========+=========================================+===========================================+
| D1  | The trim DAC is not monotonic at ff: | high     | New chain (doc/bias_chain.rst): every   | own rows dac_monotonic and dac_step on    |
|     | each closed bit switch passes up to  |          | DAC unit conducts in every code and is  | the dac bench at every corner; own row    |
|     | 0.49 nA of gate current into the dac |          | steered to the sum or to vss by PMOS    | trim_monotonic; the trim search measures  |
|     | node, -5.7 % from code 15 to 16      |          | switches whose gates close at a replica | every code when the measured codes step   |
|     |                                      |          | rail, so a closed switch has under      | backwards or a local best is not          |
|     |                                      |          | 0.4 V across its oxide                  | bracketed (tests/test_trim.py)            |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| D2  | The vcn replica diode sits at 0.5 UT | medium   | Cascodes and their replica are stacks   | own rows ota_fold_x and ota_fold_y        |
|     | at ff 70 C, so nx and ny sit 36 to   |          | of four 0.3u/0.13u devices, Vgs above   | (ota_op bench, every corner)              |
|     | 48 mV above na and nb                |          | 4 UT at ff 70 C                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| D3  | No sign-off bench strobes, so a swap | medium   | benches/views.py steps NORMAL, BYPASS,  | own rows views_follow, views_distinct,    |
|     | of en_vin and en_nbp passes every    |          | BANDPASS, REPLICA and NORMAL on         | views_replica and views_bbm at every      |
|     | row                                  |          | transistors with the real fixture       | corner; a swapped copy read               |
|     |                                      |          |                                         | views_distinct -29.3 mV (scratch run)     |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| D4  | Printed figures that no row judges,  | low      | Own rows on the figures. The low-pass   | own rows func_view_n2, func_view_vin,     |
|     | and a buffer_pm sweep that reads one |          | isolates the sampler from the buffer    | noise_rppd_low and noise_rppd_high;       |
|     | loop twice                           |          | loop, which the datasheet states        | datasheet section 3                       |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| M1  | The trimmed notch lands 8.2 % high   | high     | New chain at 10 nA a reference branch,  | f0_50_corners and f0_60_corners; own row  |
|     | at fast_hot, the tail current rising |          | saturated mirrors, and a junction       | bias_drift (dac bench, tail current over  |
|     | 13.2 % against the PTAT reference    |          | replica in the OTA for the input        | Iref at 0, 27 and 70 C)                   |
|     | from 27 to 70 C                      |          | drains' leakage into cs                 |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+

4. Findings on the new bias chain
---------------------------------

The plan of the new chain (doc/bias_chain.rst as first written) was worked through by hand and with scratch simulations of single devices and a reduced chain, at ff 70 C and ss 0 C, every code, both settings and start-up. The chain that was built departs from that plan, and the table says where the departure answers a finding.

+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| id  | failing case                         | severity | fix                                     | covered by                                |
+=====+======================================+==========+=========================================+===========================================+
| B1  | Switch drivers supplied from the     | high     | The drivers' low rail is pc, a switch-  | own row bias_drift at every corner        |
|     | iref pin leak 306 pA each at ff 70 C |          | gate replica fed by its own 2.5 nA      |                                           |
|     | out of the reference, five in every  |          | branch, so no driver current reaches    |                                           |
|     | code: tail drift -11.7 % at ff 70 C  |          | the reference node                      |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| B2  | The always-on switch with its gate   | medium   | Every switch gate, the always-on one    | own row bias_drift                        |
|     | on the iref pin feeds gate current   |          | included, closes at pc; no gate but the |                                           |
|     | into the reference: +0.57 % drift at |          | reference cascode's sits on iref        |                                           |
|     | ff 70 C with B1 removed              |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| B3  | Binary DAC under mismatch: 11.3 %    | high     | The units are 0.5u/20u PMOS (10 um2)    | f0_50 and f0_60 on the ten mismatch       |
|     | current sigma a 0.5u/0.13u-stack     |          | instead of short NMOS stacks. Where a   | samples; trim_monotonic; the trim search  |
|     | finger gives a 15 -> 16 step of      |          | sample's codes step backwards, the trim |                                           |
|     | 1.03 +- 0.62 design steps, 3 of 57   |          | search measures every code. A thermo-   |                                           |
|     | dice not monotonic                   |          | meter-coded DAC is the fix if samples   |                                           |
|     |                                      |          | show an f0 error near the limit         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| B4  | A transmission gate reading irep at  | low      | The tester holds atb at 0.6 V, where    | views bench irep_replica_na against the   |
|     | 0.1 V adds 0.38 to 0.51 nA of gate   |          | the gate current is 31 pA (3 %); the    | unit tail current                         |
|     | current at ff, half of irep          |          | datasheet states the read voltage       |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+

Checked and found to hold on the plan: every DAC step between 0.997 and 1.002 of the design step without mismatch, at tt, ff and ss, 0, 27 and 70 C and both settings; the sel60 ratio 1.2000, 1.2002 and 1.1999; the open switches' leakage uniform per code (1.74 pA a finger at ff 70 C); saturation of the units and the reference at ff 70 C (5.4 to 5.6 UT); start-up from a joint ramp of vdd and iref to the single operating point; the chain's in-band noise, 0.02 % of the tail current; the chain's power, about 85 nW.

5. Findings on the settle phase
-------------------------------

A written plan of the integrator hold (hoonel_settle as first cut: hold from the release of rst_n until a 0.5 nA timer charges 1 pF past an inverter threshold, t discharged by an lv NMOS while rst_n is low, switches from n1 to vcm and from n2 to vin) was worked through against the specification with scratch decks of the timer, the switches and the discharge device alone at tt, ss and ff, 0 to 70 C, and over the unit current that trim and sel60 give (0.77 to 1.59 nA). The cell that was built departs from that plan where the table says so (doc/notes/settle-hold.md).

+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| id  | failing case                         | severity | fix                                     | covered by                                |
+=====+======================================+==========+=========================================+===========================================+
| S1  | The open discharge NMOS (0.15u/2u)   | high     | t has no discharge device. It starts at | startup bench hold_ms and settle_ms at    |
|     | leaks 0.57 nA at ff 27 C and 2.67 nA |          | 0 V with the supply and charges once    | every corner; the timer decks of          |
|     | at ff 70 C with 0.6 V across it,     |          | the chain drives vbp, so the hold runs  | doc/notes/settle-hold.md (0.79 to 1.97    |
|     | more than the timer's 0.5 to 0.8 nA: |          | from power-up. A reset no longer        | ms over corners and unit current)         |
|     | t stalls and the loop stays held     |          | restarts it                             |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| S2  | t parks below vdd where the timer    | medium   | The first inverter's NMOS is minimum    | timer decks: t within 2 mV of vdd at      |
|     | current meets the leakage on t, and  |          | size (0.15 nA of gate current at ff     | 7.9 ms, cell current 0.03 nA at tt and    |
|     | the first inverter then conducts     |          | 70 C) and nothing else loads t. A latch | 1.4 nA at ff 70 C; power row              |
|     | (330 nA at ff 27 C)                  |          | onto t was tried and stopped the        |                                           |
|     |                                      |          | slow_cold deck with 'timestep too       |                                           |
|     |                                      |          | small' as it fired                      |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| S3  | n1 is held at vcm and n2 at vin, but | medium   | The 20 ms start-up figure is stated for | startup bench at every corner (nominal,   |
|     | the loop's own point is n1 = vcm +   |          | vin at vcm and no interferer, with the  | no mismatch). Not covered on the mismatch |
|     | (vin - vcm)/2 plus offsets: an error |          | release-error budget in the datasheet   | samples; offsets of the OTAs are listed   |
|     | of 10 mV at release takes 20.6 ms to |          |                                         | in the datasheet as the condition         |
|     | settle to 2 mV (linear Q = 2 model)  |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| S4  | A hold keyed to the release of rst_n | medium   | The hold is timed from power-up and is  | AC benches and views bench hold rst_n     |
|     | clamps a loop that has already       |          | independent of rst_n                    | low or release it without a hold; func    |
|     | settled after a long or repeated     |          |                                         | and views rows at every corner            |
|     | reset, and a BANDPASS strobe inside  |          |                                         |                                           |
|     | the hold reads nbp near zero         |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| S5  | Closing on an empty C1 draws 89 pC   | low      | 200 kOhm of rppd in series with the n1  | startup bench at every corner             |
|     | from vcm, 34 to 45 uA peak           |          | switch: 2.3 uA peak, 39 us time         |                                           |
|     |                                      |          | constant                                |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| S6  | gu = 23 nS from the plan's budget    | low      | None needed: the unit OTA gives about   | trim bench f0 rows                        |
|     | with 197 pF puts 50 Hz outside the   |          | 31 nS at tt, and the hold does not      |                                           |
|     | trim range                           |          | depend on gu                            |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+

Checked and found to hold on the plan: an open switch leaks about 90 fA at ff 70 C with a channel conductance of 0.5 pS, which moves n2 by about 2 uV and adds nothing measurable to the notch depth or the noise while vin and n2 stay above 0.25 V; the closed switches give 10 to 25 kOhm; the charge injected as the switches open is about 2.5 uV on 197 pF; with iref late or absent the hold lasts until the chain is up.

6. Findings on the drawn core, model and flow
---------------------------------------------

The landing with the drawn OTA and capacitor array, the real-number model and the controller flow was read against its netlists, layout scripts, benches and a clean-clone sign-off run, with a per-device noise breakdown at fast_hot and tt. The table holds each finding with what repairs it and the test or run that covers it.

+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| id  | failing case                         | severity | fix                                     | covered by                                |
+=====+======================================+==========+=========================================+===========================================+
| E1  | The notch moves about 0.8 % down     | high     | Open: centring the notch for the        | Not covered yet. The locked function rows |
|     | under the specified 20 mVpp tone and |          | specified signal (linear range, Q or a  | (20 and 16 dB) hold at every corner in    |
|     | interferer, so the func bench reads  |          | large-signal trim target) is not built  | the func bench                            |
|     | 29.2 dB of hum rejection at tt       |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E2  | The trim range does not cover the    | high     | Open: the span is still derived from    | trim_span_low and trim_span_high as       |
|     | slow corner plus the measured        |          | 2 % of mismatch                         | before; the 20-sample sigma is not        |
|     | mismatch (sigma 2.6 %)               |          |                                         | measured yet                              |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E3  | The model's tanh is fitted over      | high     | Open: the model's OTA transfer is still | sndr and model_f0 as before               |
|     | +-300 mV and overstates the loop's   |          | fitted over +-300 mV                    |                                           |
|     | linearity by about 10 dB             |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E4  | benches/ota.sp biased the drawn OTA  | low      | The bench's tail diode and replicas use | ota_gain of signoff/hoonel_ota.toml; the  |
|     | from 0.5u/20u units, so ota_gain ran |          | the cell's 0.5u/40u unit; the bench     | bench prints ota_tail_na (0.999 to 1.001  |
|     | at 0.5 nA instead of 1 nA            |          | prints the tail current                 | nA over the corners, scratch run)         |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E5  | benches/buffer_block.sp and          | low      | Both are benches of                     | own rows buffer_kick, buffer_settle,      |
|     | benches/ctrl_tgmux.sp ran in no      |          | signoff/hoonel.toml with own rows: the  | buffer_track_error, ctrl_reset_normal,    |
|     | configuration                        |          | sampler kick and its recovery, and a    | ctrl_reset_bbm and ctrl_reset_stray at    |
|     |                                      |          | reset in the middle of each test view   | every corner. ctrl_reset_bbm misses by    |
|     |                                      |          | on transistors. func at the 60 Hz       | 0.063 ns at fast_hot and is listed in     |
|     |                                      |          | setting is not run yet                  | signoff/pending                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E6  | Text that was not true (verdict of   | low      | Corrected: the MIM note's Cff area and  | reading                                   |
|     | datasheet 5.2, the MIM.gR pending    |          | room for units, the pending line (12    |                                           |
|     | line, the Cff area of the MIM note,  |          | units, about 60 uVrms), D2, R1 and R10; |                                           |
|     | D2, R1 and R10)                      |          | the datasheet tables and verdict are    |                                           |
|     |                                      |          | generated from the run they name        |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E7  | The start-up deck stopped with       | medium   | The fixture gives iref its own ramp     | make startup-order at tt, recorded in     |
|     | 'timestep too small' at node iref    |          | with closely spaced corners. The        | doc/notes/startup-iref-order.md: iref 1   |
|     | when iref arrived 10 ms after vdd    |          | integrator hold lasts until about 1 ms  | ms early, with vdd and 10 ms late settle  |
|     |                                      |          | after iref arrives, so the loop starts  | 1.5 ms after iref; with iref absent the   |
|     |                                      |          | at its operating point in either order  | hold never ends and out is not driven     |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| N1  | A third of the output noise power    | medium   | Tried, not adopted: load mirror 1u/40u, | make noise-breakdown at tt and fast_hot   |
|     | does not scale with C, and the loop's|          | stacks of 0.7u/0.13u and the buffer at  | (doc/notes/noise-breakdown.md); arrays    |
|     | white noise is 1.33 times the ideal  |          | twice its current give 44.2 uVrms at 24 | tried in doc/notes/noise-array.md; cff    |
|     | 6n kT/C: the array is 1.86 times the |          | units but move the fast_hot notch by    | bench with own row cff_offset at tt;      |
|     | kit's recommended chip MIM area      |          | 1.6 %, and 20 units read 47.1 uVrms, so | MIM.gR open in signoff/pending            |
|     |                                      |          | the array stays at 24 units. Cff is set |                                           |
|     |                                      |          | by a bench on the transistors           |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+
| E8  | 1.5 ms settling was claimed for any  | low      | The text names the 100 us ramp and says | Not covered by a bench                    |
|     | supply ramp, but a 10 ms ramp ends   |          | that 10 ms fails                        |                                           |
|     | the hold during the ramp             |          |                                         |                                           |
+-----+--------------------------------------+----------+-----------------------------------------+-------------------------------------------+

The trim search's local best is repaired as well: where the chosen code lies within six codes of the most significant carry, both codes of the carry are measured, so a carry that steps backwards cannot hide a better code (tests/test_trim.py, test_local_best_below_a_backward_carry, which was a listed miss).

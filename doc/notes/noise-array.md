# Smaller loop capacitors at 45 uVrms

## 1. Failure

The aim was to cut the excess output noise at its causes and then shrink C1 and C2 (24 cap_cmim units of 74 x 74 um each, 197 pF) to the smallest array that keeps noise_50 and noise_60 at or below 45 uVrms at every corner. No smaller array does. The array of 20 units a capacitor, the next that layout/hoonel_caps.tcl draws, reads 47.1 uVrms at fast_hot with every cut that holds the other rows. The cuts were therefore not adopted either (section 4).

## 2. Cuts

The breakdown of doc/notes/noise-breakdown.md names the causes. The following cuts were tried, each at its cause.

| block | change | reason |
|---|---|---|
| hoonel_ota | PMOS load mirror M7, M8 from 0.5u/20u to 1u/40u | four times the gate area at the same squares, so its flicker falls by four and np does not move |
| hoonel_nstack | 24 devices of 0.7u/0.13u instead of 0.45u/0.13u | 1.56 times the gate area, and the diode stays at 150 mV at ff 70 C, above the 135 mV that keeps the trimmed notch at fast_hot |
| hoonel_buffer | bias diode Xref halved to 0.5u/10u | every unit carries twice the current, so the follower's white noise halves; power goes from 0.274 to 0.402 uW at tt |
| hoonel_caps | Cff from 1.54 to 2.82 pF (29 x 64.9 um) | the larger load mirror lowers the mirror pole, and the cff bench finds the deepest notch there |

The stacks cannot gain more area with 24 devices. Their diode voltage grows with the squares N L / W and their flicker falls with the gate area N W L, so at N = 24 and minimum length the product is fixed. 24 devices of 0.9u/0.13u (2.8 um2, diode 139 mV at ff 70 C) read 43.4 uVrms at fast_hot but put the trimmed notch 2.73 % off at 50 Hz, above the 2.5 % limit. A lower Q and a larger input pair were not tried, because the first changes the transfer function and the pass band and the second saves about 40 uV² of flicker.

## 3. Arrays tried

Each row of the table was run in a scratch copy of the tree with the changes named (circuit of commit d6eb3a4 otherwise), on the extracted core (`signoff sim signoff/hoonel.toml noise --corner fast_hot --samples 0`, and the trim bench for f0). Cff is the 1.54 pF of that commit in every row, and the MIM area is that of the C1 and C2 units alone. The 20-unit arrays keep f0 in the trim range with a sum mirror of 6 to 2 instead of 5 to 2 in hoonel_bias, which scales every tail by 5/6.

| state | units a capacitor | C1 and C2 MIM | noise_50 at fast_hot | f0_50 error at fast_hot |
|---|---|---|---|---|
| as built | 24 | 262848 um2 | 47.73 uVrms | 0.24 % (run r15) |
| load mirror 1u/40u, buffer current x2 | 24 | 262848 um2 | 46.15 uVrms | 0.23 % |
| the same, stacks of 0.9u/0.13u | 24 | 262848 um2 | 43.44 uVrms | 2.73 % |
| the same, 5 rows, sum mirror unchanged | 20 | 219040 um2 | 46.34 uVrms at code 0, outside the trim range | not run |
| the same, 5 rows, sum mirror 6 to 2 | 20 | 219040 um2 | 46.34 uVrms | not run |
| load mirror 1u/40u, buffer current x2, stacks of 0.7u/0.13u | 24 | 262848 um2 | 44.26 uVrms | 1.54 % |
| the same, 5 rows, sum mirror 6 to 2 | 20 | 219040 um2 | 47.13 uVrms | not run |

Fitting N^2 = a + b/C to the two 0.7u rows gives a = 644 uV² for the parts that do not scale with C and b = 2.59e5 uV² pF. 45 uVrms then needs 188 pF, or 23 units a capacitor, and the common-centroid array steps by four units.

## 4. Outcome

The array keeps 24 units a capacitor, and the cells stay as they were. The cuts bring the noise at fast_hot from 47.7 to 44.2 uVrms at the same MIM area, but the wider stacks' diode sits lower, so the trimmed notch at fast_hot moves from 0.24 % to 1.85 % off at 50 Hz, and with it most of the f0 budget that the notch's large-signal shift and the mismatch still need. The buffer's doubled current raises the power from 0.27 to 0.40 uW, the larger load mirror lowers the mirror pole so Cff grows from 1.54 to 2.82 pF, and the model bench's transfer sweep at slow_cold needed a 10 TOhm rshunt to converge. Without a smaller array, none of that buys MIM area, so MIM.gR stays open in signoff/pending (doc/notes/caps-mim-area.md). The noise breakdown (`make noise-breakdown`, doc/notes/noise-breakdown.md) and the cff bench that sets Cff on the transistors were kept.

The scratch branch with the cuts gave the rows below on the extracted core (`signoff sim signoff/hoonel.toml BENCH --corner C --samples 0` for trim, noise, psrr and ota_op, every corner of stab, power and cff at tt).

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| noise_50 | <= 50 uVrms | 39.34 | 37.49 | 44.22 |
| noise_60 | <= 50 uVrms | 39.30 | 37.47 | 44.18 |
| f0_50_corners | <= 2.5 % | 0.259 | 0.462 | 1.849 |
| f0_60_corners | <= 2.5 % | 0.269 | 0.433 | 1.646 |
| depth_50_corners | >= 30 dB | 75.4 | 49.8 | 57.1 |
| depth_60_corners | >= 30 dB | 58.6 | 52.6 | 66.8 |
| passband_50 | <= 1 dB | 0.43 | 0.43 | 0.47 |
| psrr_50_corners | >= 36 dB | 61.6 | 62.5 | 58.1 |
| psrr_60_corners | >= 36 dB | 61.6 | 62.5 | 58.7 |
| trim_span_low | <= 0.856 | 0.8540 | 0.8543 | 0.8532 |
| trim_span_high | >= 1.149 | 1.1557 | 1.1554 | 1.1566 |
| ota_fold_x | <= 10 mV | 2.97 | 0.13 | 3.93 |
| ota_fold_y | <= 10 mV | 1.26 | 4.53 | 0.18 |
| buffer_pm (0.2 pF) | >= 50 deg | 81.9 | 91.0 | 74.8 |
| power | <= 1 uW | 0.402 | - | - |
| cff_offset | <= 0.1 pF | 0 | - | - |

On the ten tt samples the same branch read depth_50 55.2 to 74.8 dB, depth_60 50.8 to 81.3 dB, f0_50 0.01 to 0.37 %, f0_60 0.11 to 0.51 % and psrr_50 and psrr_60 60.7 to 62.5 dB. The func bench gave 33.2 dB of hum rejection at tt (function_typ, 28.7 dB as built), the startup bench settled in 1.5 ms at tt, and the views bench at fast_hot read views_follow 3.57 mV and views_distinct 4.10 mV.

The model bench lost its unit-OTA transfer sweep at slow_cold (ss 0 C, code 26) once the load mirror was 1u/40u. Newton failed between -32 and -124 mV of input, wherever the step size and tolerances put it, and a 0.5u/20u load in the same deck passed. The branch's benches/model_ota_buffer.sp therefore set rshunt to 10 TOhm (30 and 100 TOhm still failed at one corner). The model bench then gave model_f0 0.092, 0.041 and 0.162 % and sndr 42.8, 43.2 and 41.9 dB at tt, slow_cold and fast_hot, and the fitted output conductance at tt reads 1.64 pS against 1.44 pS without the shunt.

The cff bench read 37.5 dB of depth at tt with the old 1.54 pF and 75.4 dB with 2.82 pF, at code 17 (as built it reads 67.2 dB at the drawn 1.544 pF and a best Cff of 1.504 pF). The trimmed notch at fast_hot sat 1.8 % low at 50 Hz, against 0.2 % with the old stacks, because the wider stacks' diode is lower. On the branch signoff/hoonel_ota.toml passed DRC, LVS and ota_gain (72.0 dB at its worst corner), and signoff/hoonel_caps.toml passed LVS, caps_ratio (0.030 % at its worst corner) and its planted fault and was open on MIM.gR alone (285850.1 um2).

The func bench (20 mVpp tone and 20 mVpp interferer) on the branch gave the hum rejection below, against run r15.

| corner | r15 | branch with the cuts |
|---|---|---|
| tt | 29.2 dB | 33.2 dB |
| slow_cold | 48.8 dB | 33.6 dB |
| fast_hot | 36.5 dB | 20.0 dB |

The function row (at least 16 dB) was still met, but its margin at fast_hot fell from 20.5 to 4.0 dB, because the wider stacks put the AC notch 1.8 % low at fast_hot and the compression of g1 and g2 under the interferer moves it further the same way. This is the main reason the cuts were not adopted.

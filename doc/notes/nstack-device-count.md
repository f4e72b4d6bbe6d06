# Mirror stacks of twelve devices, tried and not adopted

## 1. Failure

hoonel_nstack holds 24 sg13_lv_nmos of 0.45u/0.13u. Its 60 instances in the OTAs and the bias replicas hold 1440 of the whole circuit's PSP devices, so they set the time of every whole-circuit deck (signoff-time.md). No stack of twelve devices kept both the noise rows and the notch at fast_hot. The wide stacks kept noise_50 and noise_60 below 48.5 uVrms but moved the trimmed notch by 4.0 to 6.6 % at 70 C. Of the narrower ones only 12 x 0.45u/0.13u kept the notch within 2.5 % at both settings, and it read 52.4 uVrms. hoonel_nstack therefore stays at 24 devices.

## 2. The stacks' share of the output noise

A scratch copy of the noise bench's 50 Hz deck, run with `noise v(out) vsig dec 10 0.5 250 1` so that ngspice lists every device's contribution, gives the shares below of the output noise power between 0.5 and 250 Hz (as-built tree at commit c2edb15, extracted OTA, schematic bias, code 6 at fast_hot and code 16 at tt).

| source | fast_hot | tt |
|---|---|---|
| in-band total | 45.8 uVrms | 41.3 uVrms |
| mirror stacks, flicker | 23.5 % | 26.3 % |
| mirror stacks, channel shot noise | 18.3 % | 17.4 % |
| input pairs | 38.8 % | 38.6 % |
| PMOS load mirrors | 13.0 % | 12.9 % |

Every device of a uniform stack contributes the same flicker noise, and the flicker noise of a stack at 0.25 nA falls as 1/(N W L) for minimum-length devices of any width (scratch .noise of a 1:1 mirror at ff 70 C). The shot noise depends on the current alone. Keeping 1.5 uVrms of margin at fast_hot (48.5 uVrms against 47.7) leaves room for about 77 uV² more, which allows the stacks' gate area to fall from 1.40 to about 1.2 um2.

## 3. Stacks tried

The first table gives the diode voltage of one stack at 0.25 nA and the small-signal ratio gm/(gm + gds) of a copy whose gate and drain are held at the diode voltage (scratch operating points, schematic devices).

| stack | gate area | diode, ff 70 C | diode, tt 27 C | diode, ss 0 C | ratio, ff 70 C |
|---|---|---|---|---|---|
| 24 x 0.45u/0.13u (as built) | 1.40 um2 | 167 mV | 289 mV | 398 mV | 0.988 |
| 12 x 0.9u/0.13u | 1.40 um2 | 110 mV | 234 mV | 347 mV | 0.944 |
| 12 x 0.78u/0.13u | 1.22 um2 | 116 mV | 240 mV | 353 mV | 0.953 |
| 12 x 0.6u/0.13u | 0.94 um2 | 127 mV | 252 mV | 364 mV | 0.964 |
| 12 x 0.45u/0.13u | 0.70 um2 | 138 mV | 263 mV | 377 mV | 0.973 |
| 12 x 0.3u/0.13u | 0.47 um2 | 149 mV | 277 mV | 393 mV | 0.980 |
| 8 x 0.45u/0.13u | 0.47 um2 | 121 mV | 248 mV | 364 mV | 0.957 |
| 12 x 0.45u/0.26u | 1.40 um2 | 59 mV | 176 mV | 281 mV | 0.814 |
| 1 x 0.15u/100u | 15 um2 | 34 mV | 114 mV | 195 mV | 0.513 |

Below 0.45 um the threshold falls as the width shrinks, so 12 x 0.3u/0.13u gains only 11 mV over 12 x 0.45u/0.13u for a third less gate. A long top device (0.9u/1u over eleven 0.9u/0.13u) removed the drain-induced barrier lowering at tt and ss but left the ratio at 0.940 at ff 70 C, where the diode sat at 107 mV.

The second table gives the bench figures at fast_hot. Each twelve-device variant was run in a scratch copy of the tree with hoonel_nstack and the stack sizes of layout/hoonel_ota.tcl changed, so the benches simulate the redrawn and extracted OTA (`signoff sim signoff/hoonel.toml BENCH --corner fast_hot --samples 0`). Rows marked 108d7db were run again on the bias chain of that commit.

| stack | noise_50, noise_60 | f0_50, f0_60 error | depth_50, depth_60 | ota_fold_x, ota_fold_y |
|---|---|---|---|---|
| 24 x 0.45u | 47.71, 47.65 uVrms | 0.15, 0.11 % | 52.3, 56.9 dB | 3.86, 0.48 mV |
| 24 x 0.45u (108d7db) | 47.73, 47.67 uVrms | 0.24, 0.20 % | 52.4, 56.9 dB | not run |
| 12 x 0.9u | 47.58, 47.56 uVrms | 6.60, 5.26 % | 45.9, 48.9 dB | 3.99, 0.35 mV |
| 12 x 0.78u | 48.37, 48.35 uVrms | 5.14, 4.06 % | 45.1, 47.5 dB | not run |
| 12 x 0.78u (108d7db) | 48.39, 48.37 uVrms | 5.07, 3.98 % | 45.1, 47.5 dB | not run |
| 12 x 0.6u | 50.08, 50.07 uVrms | 3.09, 2.39 % | 43.8, 45.6 dB | not run |
| 12 x 0.45u | 52.40, 52.40 uVrms | 1.54, 1.15 % | 42.8, 44.2 dB | 3.88, 0.11 mV |

At the as-built stack the same benches read noise_50 = 42.72 and noise_60 = 42.69 uVrms at tt, and ota_fold_x, ota_fold_y = 2.85, 1.65 mV at tt and 0.32, 5.99 mV at slow_cold.

The notch falls at 70 C because the OTA's transconductance does. Scratch AC runs of hoonel_bias (commit c2edb15) with one schematic hoonel_ota, output held at 0.45 V, code 15, give a change from ff 27 C to ff 70 C of +0.12 % with the as-built stack, -2.86 % with 12 x 0.6u and -5.68 % with 12 x 0.9u. The same deck did not converge with 12 x 0.45u and 12 x 0.78u, nor at tt 70 C and ss 0 C.

## 4. Cause

For minimum-length devices of 0.45 um or wider, the diode voltage grows with the stack's squares N L / W and the flicker noise falls with its gate area N W L. Their product is N² L², so a stack of twelve has a quarter of the squares at the same area, or a quarter of the area at the same squares. Longer devices do not help, because their threshold falls faster than their squares grow (table above). The mirror diode must sit above about 135 mV at ff 70 C, or its output conductance lowers the 1:3 ratio between the 27 C trim and 70 C, and the stacks must keep about 1.2 um2 for the noise rows. No width meets both with twelve devices, and eight devices have less than half the product of twelve, so they were not run on the benches.

## 5. Deck time

The fast_hot starting deck of the ota_op bench (code 15, 70 C), run alone with `rusage all`, took 20.6 and 21.9 s with the as-built stacks (8063 equations, 1409 iterations, 13.2 and 14.1 s of matrix load), 11.8 s with 12 x 0.9u (5183 equations, 1396 iterations, 7.9 s of load) and 14.0 s with 12 x 0.45u (1513 iterations, 9.2 s of load). The bench runs of the second table took 104 to 179 s for noise and trim with twelve devices against 165 to 273 s with 24 on a shared machine.

## 6. Open

A twelve-device stack of 0.78u/0.13u keeps the noise rows at 48.4 uVrms and passes the hoonel_ota configuration (DRC, LVS, ota_gain 68.1 dB, scratch `signoff run signoff/hoonel_ota.toml` of the redrawn cell). It needs about 2.6 % more transconductance at ff 70 C than at ff 27 C from elsewhere, for example from the bias chain, before f0_50_corners and f0_60_corners can hold at fast_hot.

# Mismatch of the bias chain

## 1. Failure

Sign-off run r12 put tt mismatch sample 9 out of trim range: at code 0 the notch was still 10.4 % high (signoff/pending, f0_50), so the untrimmed notch of that sample sat about 29 % high.

## 2. Cause

The two NMOS mirrors of the chain were stacks of eight minimum-length devices in weak inversion, with 8.3 um2 of gate in N0 and in each of its copies, and 9.1 and 3.6 um2 of short devices in the sum mirror N1 and N1o. A Vt offset there moves the current by exp(dVt/(n UT)).

An operating point of the whole circuit at code 15 on sample 9 (the trim bench's start deck with the header of sample 9, extracted hoonel_ota and hoonel_caps, scratch run) shows where the 29 % comes from. The five loop OTAs had tail currents of 1.236 to 1.276 nA, 26 to 30 % above the 0.978 nA of the DAC testbench. The N0 copy carried 10.60 nA from the 10 nA reference (+6.0 %), the DAC sum over that copy was 2.936 against 103/35 = 2.943, and N1o over N1 was 0.486 against 0.400 (+21.5 %). The device parameters of that run give the reason: the seven 0.13u devices of the N1o stack drew a mean Vt offset of -3.5 mV and those of N1 +2.9 mV. The tail currents alone account for the 29 %, because the OTAs' transconductance follows their tail current.

hoonel_bias alone at seed 9 does not reproduce this: its irep was 0.967 nA, 1 % low. The kit draws its mismatch in netlist order, so a deck with other devices before the chain gives each device another draw (XN1o3 drew -12.9 mV in the whole circuit and -2.0 mV alone). A seed of a scratch deck is therefore a sample of the same distribution, not the sign-off's sample.

Ten seeds of hoonel_bias alone (tt mismatch models, 27 C, code 15, scratch operating points) put the spread of the tail current at 5.7 % and of irep at 5.9 % (one sigma), with 5.4 % from N0 and 5.2 % from the sum mirror. Sample 9 is a draw near 5 sigma of that spread, and the trim range had been budgeted for about 2 %.

## 3. Fix

Each NMOS mirror device is now one long device: 1u/100u in the reference mirror (100 um2), five fingers of 0.5u/100u in N1 (250 um2) and two in N1o (100 um2). W/L near 1/100 keeps the diodes 17 to 27 mV above their saturation voltage at ff 70 C, in spite of the low threshold of long lv NMOS devices. The sum diode has its own cascode diode N1cd at the density of the output cascode, so o1 equals m1 in every code (sum-mirror-long-devices.md). The cascodes of the N0 mirror are single 0.3u/20u devices. hoonel_bias went from 236 to 175 PSP devices.

The long devices draw gate current, 150 pA on m0 and 174 pA on m1 at ff 70 C, which grows with the square of the length and sets the length at 100 um. A variant at 120 um with the same W/L lowered the tail spread over 40 seeds from 1.73 to 1.54 % but raised the DAC testbench's drift at fast_hot from 0.20 to 0.28 % (scratch runs, before the sum cascode diode was added), so 100 um was kept.

## 4. Figures

The deck of hoonel_bias alone holds the circuit of the DAC testbench under the lv MOS section mos_tt_mismatch with `.option seed=N` and takes one operating point at code 15 and 27 C. Its tail current (mean of the seven tail loads) and irep, before and after the change, are listed below.

| seed | tail before (nA) | tail after (nA) | irep before (nA) | irep after (nA) |
|---|---|---|---|---|
| 1 | 1.0100 | 0.9644 | 1.0321 | 0.9408 |
| 2 | 0.9264 | 0.9572 | 0.9207 | 0.9638 |
| 3 | 0.9134 | 0.9909 | 0.9219 | 0.9843 |
| 4 | 1.0128 | 0.9938 | 1.0600 | 0.9652 |
| 5 | 0.9380 | 0.9637 | 0.9350 | 0.9362 |
| 6 | 1.0815 | 0.9851 | 1.0647 | 0.9863 |
| 7 | 0.9972 | 0.9762 | 0.9928 | 0.9583 |
| 8 | 1.0529 | 0.9754 | 1.0603 | 0.9662 |
| 9 | 0.9567 | 0.9667 | 0.9665 | 0.9841 |
| 10 | 1.0278 | 0.9661 | 1.0366 | 0.9587 |
| sigma | 5.67 % | 1.28 % | 5.93 % | 1.79 % |

Over seeds 1 to 40 of the new chain the tail current spreads by 1.53 % and irep by 2.04 %, of which N0 gives 1.03 %, the PMOS DAC 0.45 % and the sum mirror 0.79 %. irep is one 0.5u/40u unit and adds its own 1.7 % against the tail diode.

The mean tail current of the five loop OTAs at code 15 in operating points of the whole circuit with the headers of samples 1 to 10 (trim bench start deck, extracted hoonel_ota and hoonel_caps, scratch runs) is listed below.

| sample | before (nA) | after (nA) |
|---|---|---|
| 1 | 1.068 | 0.972 |
| 2 | 1.005 | 0.982 |
| 3 | 0.987 | 0.991 |
| 4 | 1.013 | 0.966 |
| 5 | 0.980 | 0.971 |
| 6 | 1.070 | 0.982 |
| 7 | 0.944 | 0.953 |
| 8 | 1.021 | 0.973 |
| 9 | 1.252 | 0.996 |
| 10 | 0.880 | 0.987 |
| sigma | 9.63 % | 1.32 % |

After the change every sample's tail current lies within 2.3 % of the 0.974 nA of the DAC testbench, against the trim's 0.854 to 1.156 of the nominal notch. With the draws of the new netlist these are other samples than those of run r12.

The trim bench on the new netlist (`signoff sim signoff/hoonel.toml trim --corner tt --samples 10 -j 2`, hoonel_ota and hoonel_caps extracted) trimmed every sample, including 1, 3 and 6 that r12 had not measured:

| sample | code | f0_err_50 | f0_err_60 | depth_50 | depth_60 |
|---|---|---|---|---|---|
| 1 | 14 | 0.07 % | 0.25 % | 85.1 dB | 67.7 dB |
| 2 | 17 | 0.15 % | 0.31 % | 67.5 dB | 78.3 dB |
| 3 | 14 | 0.34 % | 0.49 % | 67.9 dB | 62.8 dB |
| 4 | 16 | 0.34 % | 0.21 % | 65.9 dB | 75.8 dB |
| 5 | 18 | 0.17 % | 0.31 % | 62.5 dB | 67.5 dB |
| 6 | 12 | 0.09 % | 0.28 % | 90.1 dB | 69.7 dB |
| 7 | 16 | 0.00 % | 0.10 % | 62.0 dB | 66.7 dB |
| 8 | 19 | 0.20 % | 0.46 % | 73.1 dB | 65.5 dB |
| 9 | 12 | 0.02 % | 0.01 % | 73.5 dB | 75.2 dB |
| 10 | 12 | 0.01 % | 0.05 % | 73.5 dB | 64.7 dB |

The same run at tt gave code 16, an untrimmed notch 1.03 % low and a trim span of 0.854 to 1.156. Codes 12 to 19 put the samples' untrimmed notches within about 4 % of nominal.

The DAC testbench rows of the new netlist (signoff sim, schematic) are dac_min_step_ratio 0.997, 0.995 and 0.987, dac_max_step_ratio 1.005, 1.003 and 1.002, and tail_drift_pct 0.030, 0.081 and 0.215 % at tt, slow_cold and fast_hot.

# Notch frequency drifting at fast_hot, third attempt

The first attempt, the OTA's mirror stacks, is in ota-mirror-diode-vds.md, and the second, a bias chain with source-side bit switches, in fast-hot-f0-drift.md. The first cut read the trimmed notch 8.2 % high at fast_hot.

## 1. Change

The bias chain was rebuilt (doc/bias_chain.rst):

- one NMOS mirror from iref into a PMOS current-steering DAC reference (35 units of 0.5u/20u at 10 nA), with NMOS fingers of eight 1u/0.13u in series, so every diode sits above 5 UT at ff 70 C;
- every DAC unit conducts into dac or vss through two minimum-width PMOS cascode switches whose closed gate sits at a replica voltage pc, so no closed switch has a rail across its oxide;
- one sum mirror (10 to 4 fingers) into a tail diode of 12 units of 0.5u/40u, with sel60 switching the source of two of them;
- the chain draws about 80 nA at tt.

In the unit OTA: the tail is 0.5u/40u, the NMOS cascodes and their replicas are four 0.3u/0.13u in series, hoonel_nstack holds 24 devices of 0.45u/0.13u, and the junction replica XMj gives the input drains' leak back to cs.

## 2. Result

Trim bench, `signoff sim signoff/hoonel.toml trim --corner C --samples 0 --schematic`, final netlists of hoonel_bias, hoonel_ota and hoonel_nstack, run on a scratch copy of the tree whose benches/nodeset.inc has no vcn or iref line and whose Cff was 1.1 pF (nodeset-vcn-bias-chain.md):

| figure | tt | fast_hot |
|---|---|---|
| trim_code | 15 | 6 |
| f0_untrimmed_50_pct | -0.30 | +9.80 |
| f0_err_50_pct | 0.30 | 0.43 |
| f0_err_60_pct | 0.28 | 0.41 |
| depth_50_db | 66.9 | 50.2 |
| depth_60_db | 61.8 | 54.7 |
| trim_span_low | 0.854 | 0.853 |
| trim_span_high | 1.156 | 1.156 |
| passband_dev_db | 0.45 | 0.45 |

Scratch AC runs of one OTA on the chain (code 15, output held at 0.45 V) put its transconductance drift from 27 C at +0.1 % at ff 70 C, +0.3 % at tt 70 C and +0.7 % at ss 0 C, against +2.9 %, -0.9 % and +0.6 % for the first cut.

Other figures on the final netlists: psrr_50_db = 61.5 at fast_hot, power_uw = 0.274 at tt, and the DAC testbench and ota_op figures in doc/bias_chain.rst section 7.

## 3. slow_cold

The trim bench did not finish at slow_cold (slow-cold-operating-point.md). Its sweeps at 27 C before the time limit, read with the project's notch fit, put f0 at 45.51 Hz at code 15, 49.93 Hz at code 25 and 50.37 Hz at code 26. With the +0.7 % drift to 0 C from the scratch AC runs the error after trim would be near 0.6 %. That is an estimate, not a measurement, and f0_50 and f0_60 at slow_cold stay unmeasured.

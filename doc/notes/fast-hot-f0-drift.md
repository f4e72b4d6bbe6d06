# Notch frequency drifting at fast_hot

Each attempt below is an attempt at f0_50 and f0_60 (2.5 %) at fast_hot, where the trim is found at 27 C and the notch is read at 70 C. The first attempt at the same drift, the mirror stacks of the OTA, is in ota-mirror-diode-vds.md.

## 1. Failure

The first whole sign-off run trimmed fast_hot to code 1 at 27 C and then read the notch at 55.7 Hz at 70 C, an error of 11.5 % (trim bench, schematic). The function row read 8.4 dB at fast_hot for the same reason.

## 2. Cause in the bias chain

Scratch operating points of hoonel_bias alone (ff, 1.32 V, code 1) show the tail diode's current going from 0.807 to 0.926 of the PTAT reference between 27 and 70 C, 14.7 % more; at 70 C the 8:7 mirror alone gives 18 % more than its ratio. Three paths add current at the DAC node or in the mirror after it:

- the closed NMOS bit switch on the drain side takes 0.49 nA of gate tunnelling current from its 1.32 V gate and passes it into dac (0.03 nA at tt 27 C);
- the N1 diode and its cascode diode, 0.5u/20u devices at 10 nA, sit at 51 and 57 mV at 70 C, about 2 UT, so the diode side is not saturated while the output side is, and the 8:7 mirror gives 18 % more than its ratio;
- the drain junctions of the DAC units, 1.1 V from their well, feed 70 pA into dac.

## 3. Attempt 2: a new bias chain, tried and not adopted

Change, in a scratch copy of hoonel_bias: N1 built of hoonel_nstack units (8 in the diode, 7 in the output), whose diode sits near 180 mV at ff 70 C; DAC units of 0.3u/60u (Vsg near 180 mV at ff 70 C) with a cascode that holds their drains at the reference diode's drain voltage, so junction leakage scales with the code; bit switches moved to the source side of their units as 4u-long PMOS, so their gate current comes from vdd; the sel60 switch moved to the source side of its tail units.

Result. The tail current over the PTAT reference then moved by +1.0 % at code 1 and +0.45 % at code 31 from ff 27 C to ff 70 C, and by under 0.3 % at tt and ss (scratch operating points of hoonel_bias). A version with thick-oxide switches (sg13_hv_pmos, which the specification does not list) gave f0_err_50_pct = 4.63 and f0_err_60_pct = 4.88 at fast_hot on mismatch sample 1, the notch now 4.6 % low at 70 C (signoff sim trim at fast_hot, schematic).

Why it was not adopted. In the whole circuit the operating point failed with the thin-oxide switches: an open bit leaves its unit's source floating, and the trim bench's sweeps at tt stopped in transient operating points (code 27 on sample 1, code 15 on samples 2 to 4, sign-off run started at 23:46). Tying the open source to p0 instead let the switches' gate current into p0 (+1.5 % at code 1, ff 27 C) and did not converge either. The thick-oxide switches converged but leave the specification's device set. The committed bias is the first one, and f0_50, f0_60 and the function row at fast_hot stay in signoff/pending.

## 4. What the OTA adds

With the attempt-2 bias, whose current follows the reference, the unit OTA's transconductance falls against the PTAT tail current: scratch AC runs of hoonel_bias with one hoonel_ota, output held at 0.45 V, code 15, give -3.4 % at tt and -5.4 % at ff from 27 to 70 C. At tt the parts are the slope factor of the input pair (-1.4 %), tail current lost through the input drains' junctions into the well on cs (-1.3 %), and the small-signal ratio of the 1:3 mirrors (-1.0 %). At ff the mirror part grows to -3.4 %, because the stack diode sits at 103 mV (3.5 UT) at 70 C. Input-pair halves of 1.25u/40u instead of 5u/10u cut the junction part to a quarter and leave -2.0 % at tt and -4.1 % at ff (same scratch runs). The committed bias hides this at tt with a drift of its own of about +3 % (the difference of the two transconductance runs) and overshoots it at ff with +14.7 %.

## 5. Next step

A bias whose current follows the OTA's transconductance rather than the PTAT reference alone, with a current-steering DAC (every unit always conducting, into the sum or to vss) so that no node floats, thin-oxide devices only.

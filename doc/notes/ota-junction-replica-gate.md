# Junction replica with its gate at vdd compressing the trim span

## 1. Failure

The trim bench at fast_hot (`signoff sim signoff/hoonel.toml trim --corner fast_hot --samples 0 --schematic`, scratch copy of the tree with the nodeset line of nodeset-vcn-bias-chain.md) gave trim_span_low = 0.858 against the row's 0.856, with the OTA's junction replica XMj (12u/0.13u) drawn with its gate at vdd. f0_err_50_pct was 0.45 and f0_err_60_pct 0.11 in the same run.

## 2. Cause

With the gate at vdd and source and drain on cs, 0.67 V stood across the gate overlaps at ff and 1.32 V. Their tunnelling current fed cs a few pA that hardly depend on the code, so at code 0 the input pair carried 0.5 % more than the tail (input channel current over tail current 1.0052 at code 0, scratch operating points of hoonel_bias with one hoonel_ota at ff 27 C), and f0 at code 0 rose against f0 at code 15. The tail current itself spanned 0.8547 to 1.1550.

## 3. Fix

The gate of XMj is on cs, so its oxide has no field and only the p+ junctions feed cs. The transconductance at code 0 over code 15 is then 0.8534 at ff 27 C and 0.8540 at tt 27 C. Without the tunnelling current the replica gives back less at 70 C, so it is 16u wide, 1.6 times the input drains' gate edge: the transconductance drift from 27 C is -0.02 % at ff 70 C, +0.27 % at tt 70 C and +0.66 % at ss 0 C (same scratch deck, AC at 1 Hz).

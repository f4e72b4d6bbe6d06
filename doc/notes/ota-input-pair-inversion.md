# OTA input halves of 1.25u/40u compress the trim span

## 1. Failure

With input halves of 1.25u/40u in place of 5u/10u (same 50 um2 a half, a quarter of the drain junction), the trim bench at tt (schematic, `signoff sim signoff/hoonel.toml trim --corner tt --samples 0 --schematic`, run on a scratch copy of the tree whose benches/nodeset.inc carried vcn = 0.58 V and iref = 0.55 V) gave trim_span_low = 0.860 and trim_span_high = 1.147, against the rows' 0.856 and 1.149, and f0_untrimmed_50_pct = -2.42.

## 2. Cause

W/L falls from 0.5 to 0.031, so the inversion coefficient of each half at 0.25 nA rises sixteen-fold and the pair leaves deep weak inversion. Its gm then grows more slowly than its current. Scratch AC runs of hoonel_bias with one hoonel_ota (tt, 27 C, output held at 0.45 V) give the transconductance at codes 0 and 31 over code 15 as 0.8600 and 1.1476 for 1.25u/40u, 0.8567 and 1.1521 for 2.5u/20u, and 0.8557 and 1.1536 for 5u/10u, with 30.3, 31.0 and 31.0 nS at code 15.

## 3. Fix

The halves are 5u/10u again. The drain junctions' loss into the well on cs is given back by XMj, a PMOS whose source and drain are p+ on cs in a vdd well (ota-junction-replica-gate.md). Scratch runs of the same deck give the transconductance at codes 0 and 31 over code 15 as 0.8540 and 1.1557 at tt 27 C, and 31.1 nS at code 15.

# Operating point lost on a mismatch sample

## 1. Failure

In the first trim run at tt with ten mismatch seeds, sample 3 at code 0 failed: gmin stepping, source stepping and the transient operating point all failed, and the log showed NaN on every node.

## 2. Cause

Newton started from zero volts on every node. With sub-nA branches and one mismatch draw it ran into an overflow before gmin stepping could help.

## 3. Fix

benches/fixture.inc gives a .nodeset of 0.45 V to vin, n1, n2, nbp, tbus and out, where the loop holds them in normal operation. The failed deck converged with it in a rerun by hand.

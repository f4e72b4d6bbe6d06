# DAC testbench losing operating points at ss 0 C

## 1. Failure

benches/dac.sp, run on a scratch header at ss, 1.08 V, 0 C, lost one or two of its 64 operating points (code 7 at sel60 = 1 in one run, codes 14 and 27 at sel60 = 1 in another): gmin stepping, source stepping and the transient operating point failed with NaN on every node and "trouble with node iref". The step figures then came out near 1e12.

## 2. Cause

Newton from the previous code's solution, and in one case from zero, ran into NaN, as in mismatch-operating-point.md. The outcome is chaotic: removing two 50 fF gate loads, or four of the seven tail loads, made the failing deck converge, and versions of the chain with 8u-wide or 2u-wide tops on the reference cascodes failed on other codes. An alterparam and reset before each point gave the same failures.

## 3. Fix

The testbench sets `.option noopiter`, which goes straight to gmin stepping. All 64 points then converged at ss 0 C, tt 27 C and ff 70 C, and the sweep takes 16 to 31 s. A point that still failed would show, because ngspice reports the error, which voids the run, and the stale value left in the sweep puts the step figures far out of range.

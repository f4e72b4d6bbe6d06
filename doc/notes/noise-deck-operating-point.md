# Noise bench losing the 60 Hz operating point

## 1. Failure

In sign-off run r8 (schematic), the noise bench was a plain deck: the 50 Hz
operating point, AC and .noise, then `alterparam sel=1` and `reset` for the
60 Hz setting. At tt and slow_cold the 60 Hz operating point failed from the
fixture's few nodesets (dynamic gmin, true gmin, source stepping and the
transient operating point all failed), so noise_50 and noise_60 had no value at
those corners. The 50 Hz half and both halves at fast_hot converged.

## 2. Cause

The same loss of the operating point as in mismatch-operating-point.md: from
nodesets on ten nodes, Newton can run into the singular NOI node of the kit's
PSP model. The trim, psrr and func benches had already been moved to a
computed start on every node; the noise deck had not, because a plain deck
cannot run the bled starting deck first.

## 3. Fix

The noise bench is now a command bench (benches/noise.py). Each setting is its
own deck from the computed start of hoonel_bench.start_point, with the rppd
check in each deck. It also runs the trim search first and
measures at the code found for its corner and seed, as the psrr bench does,
because the figure belongs to the trimmed filter.

Result (sign-off run r11, schematic): noise_50 46.6 uVrms at tt, 44.7 at
slow_cold and 52.3 at fast_hot, noise_60 46.6, 44.6 and 52.1; rppd_noise_ratio
1 at every corner. The fast_hot miss is in noise-attempts.md.

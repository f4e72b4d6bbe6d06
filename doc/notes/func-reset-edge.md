# Reset release in the func deck at slow_cold

## 1. Failure

The func bench at slow_cold (`signoff sim signoff/hoonel.toml func --corner slow_cold --samples 0`, extracted OTA and capacitors, trim code 26) stopped 20 us into its transient with 'timestep too small; trouble with node "rst_n"'. That is the reset release of the fixture, a 10 ns edge through 1 kOhm. The same deck had run at tt.

## 2. Runs

Scratch copies of that deck, cut to 2 ms, one ngspice run each:

| deck | result | CPU |
|---|---|---|
| as the bench writes it (reltol 3e-4, trtol 7) | timestep too small at 20.0045 us, node rst_n | 22 s |
| trtol 1 | ran through | 27 s |
| corners of an unconnected PWL source every 2 ns from 19.95 to 20.1 us | ran through | 29 s |

## 3. Fix

The deck holds its step to 2 ns across the reset edge with an unconnected PWL source, as the views bench does across its strobe edges (doc/notes/views-strobe-edge.md). trtol 1 over the whole 160 ms record would cost more time in every step. The guard source is written by hoonel_bench.step_guard, which the views bench now uses as well.

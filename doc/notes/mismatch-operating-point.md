# Operating point lost on tt mismatch samples

## 1. Failure

A whole `signoff run signoff/hoonel.toml` on the schematic netlists (stopped by
hand before it ended) lost the operating point of the trim bench on tt mismatch
samples 1, 2, 4, 5, 6 and 8 at various codes: dynamic gmin stepping, true gmin
stepping, source stepping and the transient operating point all failed, every
node came back NaN, and each failing deck took 3 to 5 minutes. The corners
without mismatch had converged in earlier runs from the fixture's ten nodesets.

## 2. Runs made to find the cause

All scratch decks: operating point only, code 15, 50 Hz setting, 27 C, the tt
sample header of that run with its seed set to 1 to 8, schematic netlists.

| deck | converged | failed |
|---|---|---|
| whole circuit, fixture nodesets, noopiter | 1, 4, 5, 6, 7 (earlier session) | 2, 3, 8 |
| hoonel_bias alone, pins on sources | 1 to 8, under 1 s | none |
| hoonel_bias and hoonel_biquad alone | 1 to 8, 14 to 18 s | none |
| whole circuit, controller replaced by fixed enables | 1, 6, 7 | 2, 3, 4, 5, 8 |
| whole circuit, buffer replaced by an ideal follower | 3 | 2, 4, 5 |
| both of the above | 5 | 2, 4, 8 |
| both, and the multiplexer replaced by 1 kOhm from n2 to tbus | 2, 4, 5, 8 | none |

No single block is the culprit: removing one part of the multiplexer (the
stacked inverter pull-downs, or the irep steering device) turned one failing
sample into a converging one and left the others failing. Options tried on the
failing samples, none of which helped: rshunt = 1e14 (one of three converged),
itl1 = 500, pivtol = 1e-20, pivrel = 0.1, the KLU solver with and without
noopiter, and the transient operating point with a 1 ms and a 5 ms supply ramp
(NaN in the transient as well).

KLU names the singular row: the internal NOI node of an nstack device, vsig's
branch and the OTA nodes nb and ny. The kit's PSP model is version 103.6
(libs.tech/verilog-a/psp103). Read from its source, not shown by a run: the
induced-gate-noise node NOI is tied to ground by the conductance 1/mig, with mig
inversely proportional to g_ideal, which goes to zero with the inversion charge
of a device driven far off. The kit's model cards set swign = 1. An iterate that
drives one device that far off leaves that row without conductance, and the
NaN of the singular solve spreads to every node. Which device trips it was not
found.

Two ways round it were measured:

- Nodesets on every node, taken from the same deck without mismatch draws at the
  same code: converged on all eight samples at code 0 in about 3 s each. Taken
  from code 15 for decks at code 0 and at code 31 (60 Hz), 6 of 16 failed, and
  the deck without mismatch itself failed at code 31, 60 Hz, from the fixture's
  nodesets. Too fragile.
- 1 GOhm from tbus to vss, so that the closed n2 gate carries 0.45 nA: samples
  2, 3 and 8 converged in 23 to 26 s, with and without noopiter.

## 3. Fix

benches/hoonel_bench.py finds each operating point in two decks. The first is
the same circuit at the same corner, sample, code, setting and temperature with
the 1 GOhm bleed added to a copy of the top cell; its node voltages become
.nodeset lines on every node. The second is the product circuit from those
nodesets, and every figure is read from it. The bleed is not in the product.
Each deck is tried once plain and once with noopiter, then the bench fails.

Checked with scratch decks: samples 2, 3, 5 and 8 at code 15 (50 Hz) and at
code 31 (60 Hz), 8 of 8 converged, about 40 s for the bled deck with eight runs
in parallel and 2 to 4 s for the product deck. Checked with
`signoff sim signoff/hoonel.toml trim --corner tt --samples 4` (stopped by hand
once samples 2 and 4 had finished and samples 1 and 3 were in their 60 Hz
decks) and `--corner tt,slow_cold,fast_hot --samples 0` (finished, 3.1 minutes
on 3 cores): every deck that ran converged at its first try.

## 4. Open

Whether the circuit itself should give the closed test gate a defined current,
so that no device sits at zero current in the notch path, is not studied. The
bleed of the starting deck would load n2 by 0.45 nA, which the product cannot
take.

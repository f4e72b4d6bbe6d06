# Folding-node testbench as a plain operating-point deck

## 1. Failure

benches/ota_op.sp, a plain deck with the fixture, benches/nodeset.inc and one `op`, lost its operating point at tt (`signoff sim signoff/hoonel.toml ota_op --corner tt --schematic` on a scratch copy of the tree with vcn = 0.58 V and iref = 0.55 V in nodeset.inc): gmin stepping, source stepping and the transient operating point failed after 7 minutes.

## 2. Cause

The whole circuit does not converge reliably from the fixture's few nodesets (mismatch-operating-point.md). The command benches start every measured deck from nodesets on every node, taken from a bled copy of the circuit.

## 3. Fix

The testbench is benches/ota_op.py, which takes its operating point through run_from_start of benches/hoonel_bench.py at code 15, 50 Hz setting and the corner's temperature, and prints nx - na and ny - nb of xdut.xbq.xg1a from that deck. It gave 2.9 and 1.6 mV at tt and 3.9 and 0.4 mV at fast_hot in 1 to 7 minutes a corner, most of it in the starting deck.

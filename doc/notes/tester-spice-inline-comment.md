# Inline comments in the tester case decks

## 1. Failure

The first run of tests/cases/rlc_ac.cir stopped with "Error on line 11" and "incomplete or empty netlist", and wrote no rlc_ac.txt. The device lines carried their reasons after a `*`, which ngspice reads only at the start of a line.

## 2. Fix

Reasons beside a device value are written after `$` (for example `R1 in a 1552 $ Q = 2.0007`). The deck then ran and wrote 301 rows.

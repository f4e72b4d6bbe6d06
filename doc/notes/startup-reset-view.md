# Start-up deck ending in no view at a looser tolerance

## 1. Failure

With reltol 1e-3 instead of 3e-4, the startup bench at fast_hot (scratch `signoff sim signoff/hoonel.toml startup --corner fast_hot --samples 0`, extracted OTA and capacitors) printed settle_ms = 24.5 and final_v = 0.727 V, where run r14 had 84.5 ms and 0.447 V. tt and slow_cold gave r14's figures (110.5 and 157.5 ms). The bench passed its row.

## 2. Cause

A 40 ms scratch copy of the deck that saved the controller's enables shows en_n2 falling from 1.32 V to 0 V at the power-on reset release (120 us), with the other three enables at 0 V, so no view was selected. tbus then floated and out settled at 0.72 V on the buffer's own leakage. The same deck at reltol 3e-4 kept en_n2 at 1.32 V. No strobe edge reaches the controller during the start-up, so the flip-flops keep their reset state on a chip; the looser tolerance let ngspice step across the 10 ns reset edge and settle a latch on the wrong side, as in doc/notes/func-reset-edge.md. The settling figure alone could not show it.

## 3. Fix

The start-up deck keeps reltol 3e-4. The bench now also saves en_n2 and prints en_n2_min_v after the reset release, held by an own row (startup_view_n2, at least 0.95 V) in signoff/hoonel.toml. On the saved 40 ms records the new figure reads 2.7 uV for the failing deck.

# Start-up deck stopped at slow_cold

## 1. Failure

The startup bench at slow_cold (`signoff sim signoff/hoonel.toml startup --corner slow_cold --samples 0`, extracted OTA and capacitors, schematic of the chain before its long-device mirrors) stopped with 'timestep too small; trouble with node "vin"' at 51.78 ms. The same stop was seen in the previous scratch run of that corner.

## 2. Cause

A scratch copy of the deck that saved the loop nodes up to 52 ms shows a large-signal start. From the all-off ramp, n1 rises from 0 V and n2 falls to 10 mV at 30 ms, while nbp sits at the upper rail (1.0 V) from 20 to 40 ms. The integrators slew on about 1 nA into 197 pF. At 51.8 ms nbp is leaving the rail quickly, and ngspice had been taking 50 us steps, the deck's largest, just before it. From such a step Newton did not converge at any smaller step. No ring or oscillation shows in the saved nodes.

## 3. Runs

Scratch copies of the deck at slow_cold, one ngspice run each, with several other runs on the machine:

| deck | to 52 ms | to 210 ms | settling |
|---|---|---|---|
| as written (reltol 3e-4, steps up to 50 us) | timestep too small at 51.78 ms | - | - |
| reltol 1e-4 | ran through, 408 s | ran through, 1451 s | 157.5 ms |
| steps up to 20 us | ran through, 364 s | ran through, 1319 s | 157.5 ms |
| trtol 1 | not at 52 ms after 444 s, ended there | - | - |

## 4. Fix

The start-up deck limits its step to 20 us. The settling time at slow_cold, 157.5 ms against the 200 ms limit, is set by the slewing of the loop capacitors during the start, and both passing decks give the same figure.

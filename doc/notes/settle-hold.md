# Integrator hold at power-up

## 1. Failure

Without a hold, the loop starts from the all-off state and its integrators slew on about 1 nA into 197 pF, so out settled to 2 mV only 84 to 158 ms after the supply ramp (run r15). The start-up deck ran 210 ms and took 17 to 19 minutes a corner, over the 15 minutes allowed for one run of the sign-off.

## 2. First cut, held from the reset release

The first hoonel_settle closed two switches (n1 to vcm, n2 to vin) from the release of rst_n until a timer of 0.5 nA into 1 pF crossed an inverter threshold, with t discharged while rst_n was low.

- At tt the start-up deck (30 ms, scratch `signoff sim signoff/hoonel.toml startup --corner tt --samples 0`) settled at 1.5 ms.
- At slow_cold and fast_hot the same deck stopped with 'timestep too small' at node vin at 120.003 us. The switches closed at the reset edge onto an empty C1 while vcm was already at 0.45 V.
- A written plan of this cut was worked through by a reviewer who had only the specification and the plan (doc/design_review.rst, section 5). At ff the off discharge NMOS leaks 0.57 nA at 27 C and 2.67 nA at 70 C with 0.6 V across it, more than the timer supplies, so t never crosses and the loop stays held. A longer lv NMOS leaks more, not less. A reset pulse during operation, or a reset held longer than the loop's natural start, would clamp a settled loop again.

## 3. Second cut, with a latch

The timer was moved to power-up. t has no discharge device and starts at 0 V with the supply, and the hold ends when t crosses. A PMOS from vdd to t, gated by the first inverter's output, latched t at vdd. The start-up deck at slow_cold then stopped with 'timestep too small' at node iref at 1.52 ms, with t at 0.507 V, as the latch fired.

## 4. Fix

hoonel_settle has no latch. Without it t still ends within 2 mV of vdd, because the only load on t is the gate of a minimum NMOS, about 0.15 nA of tunnelling at ff 70 C against 0.5 nA from the timer. Scratch decks of the timer alone (vbp from a tail-sized PMOS diode fed by the unit current, supply ramp from zero) gave the holds below, counted from the start of the ramp.

| corner | unit current | hold | t at 7.9 ms |
|---|---|---|---|
| tt 27 C 1.2 V | 1.0 nA | 1.41 ms | 1.1997 V |
| ss 0 C 1.08 V | 0.77 nA | 1.97 ms | 1.0799 V |
| ss 0 C 1.08 V | 1.27 nA | 1.24 ms | 1.0799 V |
| ff 70 C 1.32 V | 0.97 nA | 1.21 ms | 1.3189 V |
| ff 70 C 1.32 V | 1.59 nA | 0.79 ms | 1.3191 V |
| ff 27 C 1.32 V | 1.39 nA | 0.95 ms | 1.3193 V |
| tt 27 C, bias 3 ms late | 1.0 nA | 4.30 ms | 1.1997 V |

The cell draws 0.03 nA at tt and about 1.4 nA at ff 70 C once the hold has ended, and up to 20 uA for a few microseconds while t crosses. A series rppd of 200 kOhm limits the current that C1 draws from vcm when the switch closes on an empty capacitor.

The whole-circuit start-up deck (scratch `signoff sim` at each corner, records of 20 to 30 ms) settles at 1.5 ms at tt, slow_cold and fast_hot, with the hold ending at 1.22, 1.54 and 0.87 ms. n1 and n2 stay within 0.3 mV of 0.45 V after the release.

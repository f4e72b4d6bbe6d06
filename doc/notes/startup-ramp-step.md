# Start-up bench stopping with 'timestep too small' at slow_cold

## 1. Failure

In sign-off run r8 (schematic), the startup bench at slow_cold (ss, 1.08 V,
0 C) stopped at 29.1 us, in the 100 us supply ramp, with 'timestep too small'
and 'trouble with node iref'. tt and fast_hot ran to 250 ms.

## 2. Attempts

All runs below are on the schematic netlists. The scratch decks are copies of
the sign-off deck of the named corner, stopped early.

Attempt 1, scratch decks stopped at 45 us, slow_cold:

| change | result |
|---|---|
| none (tran step limit 50 us, ramp with corners at 0 and 100 us) | stops at 23.2 us, node iref |
| reference current with a vdd-fed compliance (tanh of (vdd - iref)/2UT) | stops at 27.7 us, node iref |
| that, trim and sel60 pins following vdd, reset released 20 us after the ramp | stops at 29.7 us (whole 250 ms deck), node vin |
| step limit 1 us | runs to 45 us |
| step limit 0.1 us | runs to 40 us |
| ramp written with a corner every 1 us, step limit 50 us | runs to 45 us |

Near a third of the supply the devices pass from off to weak inversion, and an
integrator step of tens of microseconds across that span leaves Newton without
a solution. The supply ramp got a corner every 1 us, together with the three
bench changes of the table (reference compliance, pins following vdd, reset
after the ramp).

Attempt 2, sign-off run r10 with those four changes: the startup bench stopped
at 0.68 ms at tt and at 0.47 ms at slow_cold, both 'trouble with node iref',
and the planted fault's power deck lost its operating point (gmin and source
stepping failed), which it had not in r8. Scratch decks stopped at 0.8 ms:

| deck | result |
|---|---|
| slow_cold, r10 fixture | stops at 0.474 ms, node iref |
| slow_cold, reference without the compliance | stops at 0.426 ms, node iref |
| slow_cold, 100 fF on iref | stops at 0.475 ms, node iref |
| slow_cold, pins on plain sources at the corner's vdd | stops at 0.474 ms, node iref |
| slow_cold, reset on a plain source at the corner's vdd | stops at 0.474 ms, node iref |
| slow_cold, reset released at 20 us | stops at 0.474 ms, node iref |
| slow_cold, step limit 10 us | stops at 0.641 ms, node iref |
| slow_cold, r8 fixture with the 1 us ramp corners | stops at 0.413 ms, node vin |
| tt, r8 fixture with the 1 us ramp corners | runs to 0.8 ms |
| tt, r8 fixture | runs to 0.8 ms |
| fault power deck, operating point, r8 fixture | converges |
| fault power deck, operating point, r10 fixture | fails |

At 0.4 to 0.7 ms the replica's cascode gate vcn is still coming up (0.03 V at
0.3 ms, 0.36 V at 0.47 ms at slow_cold), so the OTA cascodes pass from off to
on, as the supply's devices did in the ramp. The three bench changes did not
move the stop and cost the tt deck and the fault's operating point, so they
were taken out again.

Attempt 3, scratch decks stopped at 0.8 ms, slow_cold, r8 fixture with the
1 us ramp corners:

| option | result |
|---|---|
| maxord = 2 | stops at 0.413 ms, node vin |
| itl4 = 100 | stops at 0.413 ms, node vin |
| trtol = 1 | runs to 0.8 ms |

## 3. Fix

The fixture's supply source has a corner every 1 us during the ramp (typed out
by benches/scripts/ramp_pwl.py), and the startup deck sets trtol = 1, so the
integrator's step follows the truncation error more closely while the cascode
gates come up. The reference, pins and reset of the fixture are as in r8.

Result: sign-off run r11 (see the README table).

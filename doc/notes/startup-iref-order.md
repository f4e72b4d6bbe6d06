# Start-up for either order of supply and iref

## 1. Design

hoonel_settle holds n1 at vcm and n2 at vin from power-up until its timer runs out. The timer is charged only from vbp, so it waits for the bias chain, and the chain waits for iref. Whichever of the supply and iref comes last therefore starts the timer, and the hold ends 0.8 to 2 ms later. With iref absent the timer never runs and the hold never ends.

## 2. Testbench

The fixture sets the arrival of iref with the parameters iref_on (default 1), iref_at (default 0) and iref_ramp (default 100 us), as listed below. The defaults give the former source, so no existing bench changes.

| setting | iref |
|---|---|
| iref_at = 0 | ramps with the supply |
| iref_at > 0 | ramps up from iref_at over iref_ramp |
| iref_at < 0 | at full value from t = 0, before the supply |
| iref_on = 0 | absent |

A late iref has a corner every hundredth of its ramp and then every 2 us for 900 us more, typed out by benches/scripts/iref_pwl.py as ramp_pwl.py does for the supply. A step onto iref 10 ms after the supply had stopped the tt start-up with 'timestep too small' at node iref, and a 1 us step limit got past it.

iref is sunk by the IP from the SoC's PTAT source, which can run from another supply domain, so iref before vdd is a physical case. The fixture gives it by holding the current at full value from t = 0, scaled only by Vscale for source stepping, while vdd ramps from zero. The current then flows through the reference diodes (XN0c, XN0) to vss, and the operating point at t = 0 has iref at 0.46 V with vdd at 0 V. The pad's protection diodes from iref to vdd are not modelled, and on a chip they would take part of that current until vdd comes up.

benches/startup_order.sp is the start-up deck with a record of 12 ms past the arrival of iref, and the bench startup_order of signoff/hoonel.toml has no row, so `signoff run` leaves it out and notes it as not run. benches/startup_order_post.py prints the figures below, times counted from the start of the supply ramp.

| figure | meaning |
|---|---|
| hold_ms | end of the hold (settle below vdd/2) |
| hold_after_iref_ms | end of the hold after the arrival of iref (iref_at, or 0 where iref comes with or before the supply) |
| hold_ended | 1 where the hold ended inside the record |
| settled, settle_ms | first end-of-track sample from which out stays within 2 mV of the last, as in the startup bench |
| settle_after_iref_ms | settle_ms after the arrival of iref |
| final_v | last end-of-track sample of out |
| vin_v, out_vin_mv, n2_vin_mv | vin, and out and n2 against vin, at the last end of track |
| en_n2_min_v | lowest n2 enable after the reset release |

A run fails if the hold does not start with the supply. With iref on it also fails if the hold does not end inside the record, ends before iref arrives, or out does not settle. With iref absent it fails if the hold ends.

## 3. Run and results

`make startup-order` runs the deck at tt (1.2 V, 27 C, no mismatch) through `signoff sim signoff/hoonel.toml startup_order --corner tt --samples 0`, first with `--at iref_at=-0.001,0,0.01` on three cores (build/startup_order/present), then with `--at iref_on=0` (build/startup_order/absent). The netlists are the extracted core: hoonel_ota and hoonel_caps extracted by Magic, hoonel_bias, hoonel_settle, hoonel_buffer, hoonel_tgmux and hoonel_nstack as schematic transistors, and the controller as its sg13g2_stdcell netlist.

The recorded run was made on commit d6eb3a4 with the working-tree changes of this bench (benches/fixture.inc, benches/startup_order.sp, benches/startup_order_post.py, benches/scripts/iref_pwl.py, mk/startup.mk and the bench entry in signoff/hoonel.toml). cells/ was as committed. Uncommitted edits to benches/ota.sp, benches/buffer_block.sp, benches/ctrl_tgmux.sp and signoff/hoonel_ota.toml, and two more benches with their rows in signoff/hoonel.toml, were in the tree and are not used by this bench. The results are listed below.

| case | `--at` | hold ends | hold after iref | settle_ms | settle after iref | final_v | n2 - vin | out - vin |
|---|---|---|---|---|---|---|---|---|
| iref 1 ms before the supply | iref_at=-0.001 | 1.138 ms | 1.138 ms | 1.5 | 1.5 ms | 0.45024 V | 0.003 mV | 0.24 mV |
| iref with the supply | iref_at=0 | 1.220 ms | 1.220 ms | 1.5 | 1.5 ms | 0.45024 V | 0.004 mV | 0.24 mV |
| iref 10 ms after the supply | iref_at=0.01 | 11.021 ms | 1.021 ms | 11.5 | 1.5 ms | 0.45023 V | 0.001 mV | 0.24 mV |
| iref absent | iref_on=0 | never (held to 12 ms) | - | not settled | - | 0.02503 V | -0.00002 mV | -424.97 mV |

Every run passed its checks, and en_n2 stayed at 1.2 V after the reset release in all four. The target took 6 min 50 s on a machine shared with a sign-off run, with the three present cases in parallel (159, 160 and 266 s of simulation) and the absent case after them. The case with iref with the supply matches the startup bench (hold end 1.22 ms, settling at 1.5 ms at tt in doc/notes/settle-hold.md). With iref 10 ms late the hold lasts until 1.02 ms after iref starts, within the 0.8 to 2.0 ms of the datasheet, which gives about 1.3 ms for this case. The deck ran through the arrival of iref without a step-size failure. The loop then settles as fast as in the other cases.

## 4. Failures and fixes

The first run of the target used reltol 3e-4, as the startup bench does. The cases with iref on with the supply, 10 ms late and absent gave the figures of section 3 to within 0.01 ms and 0.01 mV (hold ends at 1.221 and 11.021 ms, settling at 1.5 and 11.5 ms, final_v 0.45024 and 0.45023 V). The case with iref before the supply stopped at 120.003 us with 'timestep too small' at node rst_n, on the 10 ns edge of the power-on reset.

Scratch copies of that run's deck (extracted core, tt), stopped at 2 ms unless noted, gave the results below.

| change | result |
|---|---|
| reset edge 1 us | stops at 1.136 ms, node iref, as the hold ends |
| reset edge 1 us, step limit 1 us | stops at 0.120 ms, node rst_n |
| reset edge 1 us, step limit 2 us | runs to 2 ms |
| reset edge 1 us, reltol 1e-4 | runs to 2 ms |
| reltol 1e-4 (whole 12 ms record) | runs to 12 ms, hold ends at 1.138 ms, settles at 1.5 ms |

With the chain already biased while the supply ramps, the reset edge and the timer's crossing are the two fast events of the record, and at reltol 3e-4 Newton lost node rst_n or node iref there. The deck therefore runs at the sign-off's reltol of 1e-4, which also keeps the reset edge of the fixture at 10 ns. The late case at reltol 1e-4 (scratch, 22 ms) also ran through.

## 5. Out with iref absent

With iref absent the hold never ends and n2 follows vin, but out does not. hoonel_buffer takes its bias from ibuf, a copy of iref, so with iref absent the buffer is off and out is not driven. out starts at vss with the supply and rises by about 2 mV a millisecond on leakage, while each track shares its charge with the sampler's 2 pF capacitor, just reset to vss. The end-of-track samples of the absent case read 1.9 mV at 0.5 ms and 25.0 mV at 11.5 ms. The late case reads the same until iref arrives (21.5 mV at 9.5 ms), then 0.412 V at 10.5 ms and 0.4502 V from 11.5 ms.

This is a property of the circuit, and it contradicts the start-up section of the datasheet, which says that out follows vin with iref absent. In the record only n2 follows vin. Either the datasheet must say so, or the buffer needs a bias of its own.

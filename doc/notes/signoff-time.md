# Sign-off time over the two CPU-hour budget

## 1. Failure

The whole sign-off of run r11 took 41 to 46 minutes on 8 cores, and its runs added up to 4.0 CPU-hours: the startup bench took 1685 to 1887 s and the func bench 1075 to 1200 s at each corner, the trim bench 200 to 550 s and the psrr bench 100 to 200 s on each mismatch sample. On a 2-core machine the run would not have finished inside CI's 120 minutes.

## 2. Where the time goes

A 20 ms whole-circuit transient (func deck from its operating point, tt, schematic of the first cut with 24-unit capacitors, one run each while other work loaded the machine) took 113 s. Its 3548 time points crowd into the sampler's edges: 70 points a period within 50 us after the end of track and the reset, 44 in the 100 us after the track starts. The reset switch and the track switch (2u/0.13u and 4u/0.13u) make the charge sharing of the 2 pF a 10 ns event, and each ngspice step there is a full Newton solve of about 900 PSP devices.

In the AC benches a starting operating point (the bled deck of benches/hoonel_bench.py) takes 12 to 18 s of dynamic gmin stepping, against 3 s for the measured deck with its AC sweep, and each new code, setting or temperature needs one.

## 3. Attempts

| change, 20 ms deck | time | largest change of an end-of-track sample |
|---|---|---|
| none (reltol 1e-4, abstol 1e-13, trtol 7) | 113 s | |
| abstol 1e-12 | 112 s | 1 uV |
| reltol 3e-4 | 89 s | 1 uV |
| sampler switches sized for 1 kS/s (0.15u/1u and 0.3u/1u, about 60 kOhm) | 91 s | 2 uV |
| both | 73 s | 2 uV |
| both, trtol 14 | 65 s | 2 uV |
| both, reltol 5e-4 | 66 s | 1 uV |

trtol 14 stopped the start-up deck at slow_cold with 'timestep too small' at the reset edge (37.7 us in the ramp, and at 120 us with the reset released after the ramp), so the benches keep trtol 7. At 0.43 ms into the start-up at slow_cold the first-cut bias chain also stops with trtol 7 (node iref, as in doc/notes/startup-ramp-step.md); only trtol 1 passed there.

Two attempts at the operating points did not help and were taken out again. A bled starting deck from the nodesets of the last start found (code 15 for code 14) still went through 18 s of gmin stepping, and so did the same deck with itl1 = 500 and with abstol 1e-12. The measured deck at code 14 run directly from the code 15 nodesets was still in gmin stepping after 70 s. The nodesets cannot reach the PSP devices' internal nodes, which start at zero.

## 4. Fix

- The sampler switches of the fixture are sized for the 1 kS/s rate. A 60 kOhm switch settles the 2 pF in about 1 us of the 0.5 ms track, so no settled sample moves.
- func, startup and power set reltol 3e-4 for their transients.
- The func record is 160 ms with its window from 60 to 160 ms, 4.7 ring-down time constants of the Q = 2 notch after the tones start, instead of 250 ms with the window from 150 ms.
- The startup record is 210 ms, 10 ms past the limit, so a later settling still shows as a figure above 200 ms or as no settling.
- On a mismatch sample the trim bench leaves out the untrimmed and code 0 and 31 sweeps, which no row judges there and which cost three starting operating points.

## 5. Where the time goes with the new chain

The bias chain and the OTA of the current core grew the whole circuit to about 2050 PSP devices (1990 with the long-device mirrors of the bias chain): seven OTAs of eight 24-device mirror stacks hold 1344 of them, the chain's four replica stacks 96 more, the controller's standard cells 294 and the chain the rest. Each PSP device adds three internal nodes, so a whole-circuit deck solves about 8000 equations, and 83 % of the analysis time of an operating point is spent loading the devices (`rusage all` of a scratch starting deck: 2310 iterations, 28 s, 23 s of it in the matrix load). The time of every whole-circuit deck therefore scales with the device count.

A starting operating point takes about 2000 iterations of dynamic gmin stepping, 30 to 40 s, whatever its nodesets, because that method starts from zero on every node (doc/notes/sample-start-operating-point.md). The measured deck that follows it converges in 5 to 6 iterations, about 5 s, most of it spent expanding the netlist. A trim search visits three to five codes, each with its own start, so a trim or psrr run on a sample costs 3 to 4 minutes and a func run at a corner 15 minutes, two thirds of it in the 160 ms transient (scratch `signoff sim` runs, eight at a time on the machine).

## 6. Starting points from a neighbouring code

Scratch decks on the r14 run folder of tt mismatch sample 1 (the trim pins driven from alterable sources, one ngspice process each, `rusage all`) tried to reach code 14 from the converged solution of code 15 instead of starting over.

| method, code 15 to code 14 | result |
|---|---|
| `alter` of the trim pin, then `op` (measured circuit) | Newton ran into NaN, every fallback failed |
| the same on the bled starting circuit | dynamic gmin stepping from zero, 2578 iterations, 30.7 s |
| `dc` sweep of the bit pin from 1.2 V in 0.1 V steps (bled) | 'timestep too small' at node iref at 0.9 V, 38874 iterations |
| spice3 gmin stepping over 6 decades from the code 15 solution | failed after 309 iterations |

A change of one trim bit moves the currents of the chain enough that Newton without limiting leaves the sub-nA solution, so no start is shared between codes.

## 7. Source stepping first

The same starting deck (code 15, bled) took 2337 iterations of dynamic gmin stepping. itl2 = 20 took 1729, gminfactor 3 and 100 took 2030 and 2141, rshunt 1e12 and 1e11 took 2264 and 1765, and source stepping alone (`gminsteps=0`) took 493 iterations (5.4 s against 23.1 s of analysis).

Forty of r14's starting decks were then run with source stepping first and gmin stepping and the transient fallback switched off (`optran 1 0 1 0 0 0`). Source stepping converged on 25 of them, the tt corner, eight of ten mismatch samples, fast_hot at other codes than 15 and the views deck, in 300 to 800 iterations (7 to 12 s on a loaded machine), and every one of those landed within 0.6 mV of r14's node voltages. It failed on every slow_cold deck after 470 to 1600 iterations (22 to 166 s) and on five others after 303 iterations (7.6 s). With the default transient fallback left on, two slow_cold decks converged to another operating point, with vcn 0.74 V away from r14's, which is why the first attempt switches it off.

The starting decks therefore try source stepping first, and after its first failure in a run go straight to gmin stepping as before (benches/hoonel_bench.py). Scratch `signoff sim` runs: psrr at tt with samples 1 and 2 took 6.0 CPU-minutes for the three runs (r13: about 3.7 minutes a run) and gave the same figures as r14 at tt (64.41 and 64.44 dB); trim at slow_cold took 6.0 minutes, 55 s of it in the failed first attempt, and gave r14's trim code 26 and f0 errors of 0.952 and 0.922 %.

## 8. Transient step control

A 20 ms copy of the func deck at tt (r14, from its operating point) took 2483 accepted time points and 7406 iterations. chgtol 1e-13 took 2263 and 6651, trap integration 2235 and 6420, and trtol 14 2295 and 6715, so none of them saves more than a tenth, and they were not adopted. Averaging the supply current over 10 to 20 ms instead of 10 to 30 ms read 0.285 uW instead of r14's 0.290 uW at tt, so the current still moves over that span and the power record keeps its 30 ms.

Most of a func period's 109 time points fall on the sampler's four edges. The func deck now lets the sampler track out through its closed switch until 50 ms and starts the holds and resets there, ten periods before the window opens, and runs at reltol 1e-3, which moved no end-of-track sample of the 20 ms record by more than 1 uV from reltol 3e-4. At tt the 160 ms record then took 12949 time points instead of 17465 and read hum_rejection_db = 29.206 against r14's 29.209 (scratch `signoff sim`, sampler change alone). With both changes the scratch func runs read 29.205, 48.770 and 36.509 dB at tt, slow_cold and fast_hot (r14: 29.209, 48.737 and 36.520) in 472 to 610 s each.

reltol 1e-3 in the start-up deck put the controller in no view at fast_hot, which the settling row alone did not show (doc/notes/startup-reset-view.md), so the start-up deck keeps reltol 3e-4.

## 9. Open

Sign-off run r15 (the `.ci/run` of commit 25a1a84, with the real-number model, the flow bench and two more faults) took 33 minutes on 8 cores and 189 CPU-minutes, against r13's 42 minutes and 230 CPU-minutes without them (README.md). Its func runs took 448 to 589 s (r13: 986 to 1105 s), its trim and psrr runs on the samples 80 to 165 s (r13: 200 to 360 s), and its start-up runs 1040 to 1137 s, still over 15 minutes each. The budget of 2 CPU-hours is not met. The start-up record is set by the circuit itself, whose integrators slew on about 1 nA into 197 pF for up to 157 ms at slow_cold, and a faster start would need a change of the architecture (for example switches that precharge n1 and n2 to vcm during the power-on reset), which was not made. The device count is the other lever (section 5 and doc/notes/nstack-device-count.md). On slow_cold decks the failed source-stepping attempt costs 20 to 160 s once a run (ota_op and views at slow_cold took 210 and 377 s against 15 and 174 s at tt).

## 10. Integrator hold, start tie and source stepping that scales the pins

Three changes bring the sign-off inside its budget.

- hoonel_settle holds n1 and n2 at their operating point from power-up until the bias chain has run a timer out (doc/notes/settle-hold.md). The loop no longer slews for up to 158 ms, so the start-up record is 12 ms instead of 210 ms and the power record 10 ms, averaged over the five sampler periods from 5 to 10 ms, instead of 30 ms. With a 20 ms record the start-up runs took 150 to 186 s each in run r18 (`signoff run signoff/hoonel.toml -j 8` on the working tree before the start tie, eight runs at a time), against 1040 to 1137 s in r15.
- The fixture's B sources (iref, vcm, the trim and test pins, the sampler clocks) are scaled through rampn by an independent 1 V source, so source stepping ramps them with the supply. Before, they stayed at full value while vdd stepped up from zero, and source stepping failed on several tt decks (code 17 at tt, for example), after which every start of the run went to gmin stepping. A scratch starting deck at tt, code 15 took 325 iterations instead of 576.
- Source stepping runs on the KLU solver. At ss, 1.08 V, 0 C it still stalls with the supply a few mV above zero, but KLU gives up after 5 to 9 s where the default solver spent 300 to 400 s refactoring a near-singular matrix (scratch starting deck at slow_cold, code 15: 401 s of analysis, 280 s of it in the matrix factor). At tt and fast_hot it converges in 77 to 225 iterations (4.5 to 6 s, 4 s of it the netlist expansion) on the same operating point within 12 uV.

The hold cell's timer node reaches a rail only through the timer devices in triode, and during gmin stepping it flipped the hold switches part way: in run r18 the slow_cold start at code 0 failed gmin stepping after 8 minutes. 1 MOhm from t to vdd in the starting deck fixed code 0 but left code 25 in gmin stepping for over 3 minutes. The starting deck now ties t to vdd with a 0 V source, where the timer holds it anyway, and the slow_cold starts at codes 0 and 25 then took 23 and 26 s. The measured decks have no tie.

The views deck stopped at slow_cold in r18 with 'timestep too small' at node rst_n at the reset release, as func had before (doc/notes/func-reset-edge.md); it now takes the same 2 ns steps across the release (hoonel_bench.reset_guard).

Run r19, `signoff run signoff/hoonel.toml -j 8` on the working tree of d6eb3a4 under GNU time while other simulations loaded the machine, read SIGNOFF PASS (44 of 44 items, three faults caught) with 6404 s of user time, against 11401 s for the same configuration in r15. The clean-clone `.ci/run` that the README's sign-off time table names gives the figures for the whole sign-off.

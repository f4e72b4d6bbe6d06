# View ring at the fixture's 1 us strobe edges

## 1. Failure

The first whole-circuit runs of benches/views.py (tt, schematic, reltol 1e-4, abstol 1e-13 and trtol 1) stopped with 'timestep too small' 0.3 us into the first rising strobe edge. Other tolerances got past that edge but lost the view at the falling edge: the view register cleared its BYPASS bit, so no gate closed. The runs in the next table are scratch copies of the views deck, cut to 0.45 ms with the first strobe at 0.2 ms, at tt on the schematic, with a largest step of 50 us unless a step limit is given.

| tolerances | strobe edges | first strobe | CPU |
|---|---|---|---|
| reltol 1e-4, trtol 1 | 1 us | timestep too small at the rise | - |
| reltol 1e-4, trtol 1, abstol 1e-12 | 1 us | view lost at the fall | - |
| reltol 3e-5, trtol 1 | 1 us | timestep too small at the fall | - |
| reltol 1e-5, trtol 7 | 1 us | view lost at the fall | 44 s |
| reltol 1e-5, trtol 1 | 1 us | correct | 59 s |
| reltol 1e-4, trtol 1 | 100 ns | view lost at the fall | 31 s |
| reltol 1e-4, trtol 1 | 10 ns | correct | 31 s |
| reltol 1e-4, trtol 7, steps of 50 ns across each edge | 1 us | view lost at the fall | 42 s |
| reltol 1e-4, trtol 1, steps of 50 ns across each edge | 1 us | correct | 35 s |
| reltol 1e-4, trtol 1, steps of 20 ns across each edge | 1 us | correct | 40 s |
| reltol 1e-4, trtol 1, no strobe | - | - | 15 s |

## 2. Cause

The controller holds its view in the models, and the loss is numerical. The controller and multiplexer alone (the circuit of benches/ctrl_tgmux.sp with 1 us strobe edges, scratch runs) stepped through every view at reltol 1e-4 with a 50 ns largest step, and through the first strobe at reltol 1e-6 with a 0.2 ns largest step. Both runs show the same near miss at the falling edge. The buffered strobe inside hoonel_ctrl (net5, from sg13g2_buf_2) crosses mid-rail slowly, and the shown register switches before it has finished. While both latches of the view flops are partly open, the output of the BYPASS view flop dips and recovers. The next table gives the dip and the time from net5 falling through 0.6 V to shown_0 falling through 0.6 V.

| corner | settings | dip of view_1 | net5 to shown_0 |
|---|---|---|---|
| tt, 27 C, 1.2 V | reltol 1e-6, 0.2 ns steps | 44 mV | 0.79 ns |
| ss, 0 C, 1.08 V | reltol 1e-5, 1 ns steps | 34 mV | 2.2 ns |
| ff, 70 C, 1.32 V | reltol 1e-5, 1 ns steps | 47 mV | 0.17 ns |

In the whole circuit, ngspice stepped 100 to 200 ns at a time into the falling edge of the run that lost the view (reltol 1e-5, trtol 7) before the logic moved. From such a step, Newton probably settles the partly open latch on the wrong side, or fails to converge. With 10 ns edges the logic switches within a few short steps, and the deck runs correctly at the sign-off tolerances.

## 3. Fix

benches/views.py keeps trtol 1 and the sign-off tolerances, and holds the step to 50 ns across every strobe edge with the corners of an unconnected PWL source. The guard costs about the same as 10 ns strobe edges would. Any other whole-circuit transient that strobes the controller through benches/fixture.inc needs the same guard or faster strobe edges.

The dip shows that the buffered strobe does not give the flops a sharp edge when the tester strobe is slow, so the half-period paths between the view and shown registers see a partly open latch. No run lost the view in the models at a small step, but the margin has not been run on mismatch samples.

# Controller flops flipping in coarse transients

## 1. Failure

The first runs of benches/ctrl_tgmux.sp (2 ns step, default tolerances) put the views out of order. With the first mapped netlist at tt, the view ring lost its bit at the first strobe with 10 ns strobe edges but not with 0.5 ns edges, which looked like a race through the flops on slow clock edges. Later, at ff 70 C, two flops of hoonel_ctrl changed state together between two time points about 0.2 ns apart with no clock edge at all.

## 2. Cause

The error was numerical. With the default trtol of 7 and reltol of 1e-3, ngspice accepted time points at which a latch had settled in its other state. The first netlist, rerun with the options below, stepped through every view with 10 ns edges at tt, ss 0 C and ff 70 C. Tightening reltol to 1e-4 with abstol at 1e-15 stopped the ss 0 C run with 'timestep too small' at a strobe edge.

## 3. Fix

The deck uses the following options. At tt they give the same views and break-before-make gaps as a run with a 0.1 ns maximum step (240 s), and each corner runs in 35 to 40 s.

| option | value |
|--------|-------|
| method | gear  |
| trtol  | 1     |
| reltol | 1e-4  |
| abstol | 1e-13 |

Two changes made to the controller while the race was suspected were kept, because they cost one cell and add margin. A buffer on strobe drives every flop clock, and the next view is loaded from the shown register, so no flop loads a value launched by its own clock edge. Any other transient that contains the mapped controller needs the same options, and its view sequence must be checked rather than assumed.

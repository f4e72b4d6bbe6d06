# Strobe waveform lost after global routing in the stock flow

## 1. Failure

The first run of the stock flow on hoonel_ctrl (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish`, one core, before flow/restore_clock.tcl existed) ended with a worst setup slack of -498913 ns in its final report (finish__timing__setup__ws of 6_report.json). The same design had +1087 ns after the clock tree and after global routing, and nothing was changed in between but the routing.

| step | SDC of the step | strobe waveform | worst setup slack |
|---|---|---|---|
| clock tree | 4_cts.sdc | 0 to 500000 ns | 1087.1 ns |
| global route | 5_1_grt.sdc | 0 to 1000000 ns | 1087.3 ns (timed before the SDC was written) |
| final report | 6_final.sdc | 0 to 1000000 ns | -498913 ns |

## 2. Cause

The global-route step sources the flow's own write_ref_sdc.tcl, which writes updated_clks.sdc with a tightened period and then recreates the clock with `create_clock -name strobe -period ... [sources]`. That command has no -waveform, so the strobe falls at half the period (1 ms) instead of 0.5 ms, and every SDC written afterwards carries it. The reset window of constraint.sdc is counted from the falling edge, so it ended 0.5 ms after the next rising edge, and the recovery check of every view flop failed by that much.

## 3. Fix

flow/config.mk sets POST_GLOBAL_ROUTE_TCL to flow/restore_clock.tcl, which reads constraint.sdc again and propagates the clock before the step writes 5_1_grt.sdc. The final report then gives 1086.85 ns of setup and 907.4 ns of hold slack, the same as flow/figures.tcl. figures.tcl reads constraint.sdc itself rather than 6_final.sdc, so the figures of the flow bench do not depend on this workaround.

.. ==============================================================================
.. flow.rst    Hoonel test-mode controller through the stock flow
.. ==============================================================================

Hoonel test-mode controller through the stock flow
==================================================

1. Design
---------

The test-mode controller hoonel_ctrl is taken from rtl/hoonel_ctrl.sv, the SystemVerilog that the logic bench simulates, through the stock OpenROAD-flow-scripts of the PDK's ihp-sg13g2 platform (sg13g2_stdcell). Yosys reads the source with its built-in read_slang front end, and the flow places, builds the clock tree, routes, fills and extracts the block. `make flow` runs flow/run.sh, which empties build/flow, runs the flow there with NUM_CORES from the environment (1 if unset) and prints three figures. The routed GDS is build/flow/results/ihp-sg13g2/hoonel_ctrl/base/6_final.gds and is never committed. The bench flow of signoff/hoonel.toml runs the same script.

The flow is set up by the following files.

====================== ===========================================================
file                   content
====================== ===========================================================
flow/config.mk         design, corners, floorplan and flow settings
flow/constraint.sdc    strobe clock, reset window, loads and derate
flow/make_tracks.tcl   routing tracks on the cells' grid
flow/fastroute.tcl     global routing layers and capacity
flow/restore_clock.tcl strobe waveform restored after global routing
flow/figures.tcl       routing violations and worst slack of the routed block
====================== ===========================================================

The view register is clocked on the rising strobe edge and the shown register on the falling edge, so every path between registers is a half-period path. The gate enables are outputs of the block and are not timed, because the transmission gates need no arrival time, only break-before-make, which the logic bench and the views bench check.

2. Constraints
--------------

constraint.sdc gives the tester's timing as the fixture of the benches applies it (benches/fixture.inc). Times are in ns.

==================== ======================================= =====================================
item                 constraint                              from
==================== ======================================= =====================================
strobe               clock, 2 ms period, high from 0 to      fixture strobe, strobe_period and
                     0.5 ms                                  strobe_high
strobe edge          1000 ns input transition                fixture strobe, 1 us edges
rst_n edge           10 ns input transition                  fixture reset, 10 ns edges
rst_n window         input delay from the falling strobe     rst_n moves only while strobe is low,
                     edge, 1000 ns min, 1499000 ns max       one strobe edge clear of either edge
outputs              5 fF load each                          gates of one transmission gate and
                                                             its inverter, with wire
derate               0.95 early, 1.05 late, cells and wires  the specification's 5 %
==================== ======================================= =====================================

The library's tables end at an input transition of 2.5 ns, so the delays of the strobe's first buffer and of the rst_n port buffer are extrapolated, and the clock latency (85 to 155 ns at the slow corner) is mostly that extrapolation. The flow's slew check lists the pins that the two tester edges reach.

====================== ========== ==========
pin                    slew       limit
====================== ========== ==========
clkbuf_0_strobe/A      1000 ns    2.51 ns
clkbuf_0_strobe/X      32.5 ns    2.51 ns
clkbuf_1_0__f_strobe/A 32.5 ns    2.51 ns
clkbuf_1_1__f_strobe/A 32.5 ns    2.51 ns
input1/A (rst_n)       10 ns      2.51 ns
====================== ========== ==========

No cell can repair a port's edge. The 1 us strobe edge is simulated on the transistors of the mapped controller by the views bench (views_bbm), and doc/notes/views-strobe-edge.md describes what it does to the flops.

3. Flow settings
----------------

The settings below differ from the platform's defaults. The others are the stock flow's.

======================= ====================================== ==============================================
variable                value                                  reason
======================= ====================================== ==============================================
SYNTH_HDL_FRONTEND      slang                                  reads the project's SystemVerilog as it is
CORNERS                 slow fast                              repair and timing at both corners
SLOW_LIB_FILES          sg13g2_stdcell_slow_1p08V_125C.lib     the platform's slow Liberty
FAST_LIB_FILES          sg13g2_stdcell_fast_1p32V_m40C.lib     the platform's fast Liberty
DIE_AREA                0 0 141.12 141.12                      the stock power ring needs a core of about
                                                               100 um that sits 20 um inside the die
CORE_AREA               20.16 22.68 120.96 120.96              on the site and row grid
MAKE_TRACKS             0.48 um in x, 0.42 um in y, Metal1-5   the platform's tracks miss the cells' grid
CTS_CLUSTER_SIZE        8                                      Liberty's fanout limit of 8 binds the tree
CTS_BUF_DISTANCE        100 um                                 buffers the root within the same limit
HOLD_SLACK_MARGIN       0.1 ns                                 hold repair stops 0.1 ns clear of zero
FASTROUTE_TCL           layer adjustment 0.3, Metal2-5         leaves the detailed router spare tracks
POST_GLOBAL_ROUTE_TCL   restore_clock.tcl                      the global-route step drops the strobe
                                                               waveform (doc/notes/flow-strobe-waveform.md)
FILL_CELLS              sg13g2_fill_1 sg13g2_fill_2            decap cells break rule M1.b
======================= ====================================== ==============================================

4. Results
----------

The figures below come from `signoff sim signoff/hoonel.toml flow -j 1 --out /tmp/flow_run`, run on commit 8d6c7b0 with the files of this flow added, on one core. They are from the routed layout. flow/figures.tcl loads 6_final.odb with the slow and fast Liberty, reads constraint.sdc with its derate, propagates the clock and reads the parasitics that OpenRCX extracted from the routing (6_final.spef). The routing violations are the detailed router's own count after its last iteration.

==================================== ============ ============ ============ ==========
figure                               slow         fast         worst        limit
==================================== ============ ============ ============ ==========
route_violations                                               0            0
setup_slack_ns (rst_n recovery)      1138.1       1086.9       1086.9       >= 0
hold_slack_ns (rst_n removal)        907.4        986.3        907.4        >= 0
setup slack, view to shown           499938.6     499917.2
hold slack, shown to view            499939.4     499917.6
==================================== ============ ============ ============ ==========

The worst slacks are those of the reset window, because the registers talk to each other only across half a strobe period. The derate takes 4.7 ns from the setup and 4.5 ns from the hold figure (figures.tcl run once more on the same database with the derate unset). The slacks between the registers come from report_checks on the same database. OpenSTA holds times in single precision, so near the 2 ms period a slack is good to about 0.2 ns, and figures.tcl prints it to 0.1 ns. The detailed router found 3 violations in its first iteration and none after the second.

The routed block holds the following cells.

================================ ====== ============
class                            count  area (um2)
================================ ====== ============
flip-flops (sg13g2_dfrbpq_1)     8      391.9
clock buffers (sg13g2_buf_4)     3      43.5
clock inverters                  4      21.8
port buffers                     5      36.3
gates and inverters              7      56.3
fill cells                       2586   9356.9
================================ ====== ============

The 27 logic cells take 550 um2, 5.5 % of the 100.8 um by 98.3 um core, in a die of 141.12 um square. The clock tree drives each flip-flop through two levels of sg13g2_buf_4, and each falling-edge flip-flop through an inverter of its own. The analog benches simulate build/ctrl/hoonel_ctrl.spice, the Yosys mapping of `make`, which has one sg13g2_buf_2 and one inverter on strobe, not this routed netlist.

The run took 46 s of wall time and 49 s of CPU time (36.9 s user, 12.3 s system) on one core.

5. Not covered
--------------

The flow's `make lvs` fails as installed and is not run. KLayout's DRC deck is not run on the routed GDS, so route_violations is the router's check of the rules it knows, not a sign-off DRC. The routed netlist is not simulated in the logic bench.

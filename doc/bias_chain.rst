.. ==============================================================================
.. bias_chain.rst    Hoonel bias chain and trim DAC
.. ==============================================================================

Hoonel bias chain
=================

1. Design
---------

hoonel_bias turns the 10 nA PTAT reference into the unit tail current of the seven OTAs. The reference is mirrored once into a PMOS current-steering DAC whose units conduct in every code, into the DAC sum (dac) or into vss. The sum is mirrored once more into the tail diode vbp, whose units are copies of the OTA tail device. No switch sits where its gate or leakage current can enter a summing node with a rail across its oxide, and every mirror and replica is saturated at ff 70 C and at ss 0 C.

::

   iref --N0c--+                       vdd --P0 (35 u)     vdd --P1 (12 u, 10 at sel60)
               m0 --N0 (8 f)               |  p0                |  vbp
                |                          +-- DAC units (88 fixed + 1, 2, 4, 8, 16)
                +-- N0o/N0p -> P0              |  y_k
                +-- N0q/N0r -> pc replica      +-- switch to dac (closed: gate at pc)
                +-- N0b/N0a -> ibuf            +-- switch to vss (closed: gate at pc)
                                           dac --N1 (10 f)  --N1o/N1c (4 f) --> vbp

The unit tail current is

    I_u = Iref x (88 + code)/35 x 4/10 / N

with N = 12 tail units at 50 Hz and 10 at 60 Hz, exactly 6/5. At code 15, tt, 27 C this is 0.981 nA, and the DAC testbench measures 0.978 nA. The law is (88 + code)/103 times a constant, and code 15 is nominal.

An NMOS finger is eight 1u/0.13u devices in series (1.04 squares, 1 um2 of gate). Minimum length has the highest lv NMOS threshold, so the reference diode sits at 161 mV at ff 70 C with 1.25 nA a finger, where a long device would sit near 10 mV. A PMOS unit is 0.5u/20u in the DAC and 0.5u/40u in the tail diode and the OTA tail.

2. Branches
-----------

The branches at code 15, 50 Hz setting, are listed below. Currents are at tt 27 C. The voltages come from scratch operating points of hoonel_bias with one hoonel_ota on the PDK corners (schematic).

====================== ======================================== ======== ======== ======== ========
branch                 devices                                  I (nA)   tt 27 C  ff 70 C  ss 0 C
====================== ======================================== ======== ======== ======== ========
reference diode N0     8 fingers, m0                            10.0     273 mV   161 mV   375 mV
cascode diode N0c      4u/1u over three 8u/0.13u, iref pin      10.0     549 mV   308 mV   767 mV
DAC reference P0       35 units, Vsg                            10.0     260 mV   166 mV   332 mV
switch-gate replica    Pq 8 units over Pqc 4 switch fingers, pc 2.5      661 mV   1023 mV  364 mV
DAC sum, dac           103 units into N1 (10 fingers)           29.4     300 mV   192 mV   398 mV
DAC dump               16 units into vss                        4.6
cascode shifter, vc1   10 fixed units through one cascode       2.9      608 mV   377 mV   816 mV
sum output N1o         4 fingers, drain o1                      11.7     299 mV   192 mV   397 mV
tail diode P1          12 units, Vsg                            11.7     327 mV   243 mV   393 mV
buffer bias ibuf       8 fingers, cascoded                      10.0
vcn replica            two tail units in series, vcn            0.49     590 mV   338 mV   820 mV
vcp replica            vcp                                      0.49     898 mV   1108 mV  708 mV
irep                   one tail unit                            0.98
====================== ======================================== ======== ======== ======== ========

The supply current of the IP is 228 nA at tt with the sampler running, 0.274 uW (power testbench, schematic), against 0.234 uW for the first cut.

3. Trim and sel60
-----------------

Bit k has 2^k DAC units and two PMOS switches that act as cascodes of the units: one to dac, one to vss. The switch to dac is closed when trim_k is high, the other when it is low, so every unit carries its current in every code and its drain y_k stays one switch Vsg above pc, which the replica sets near p0. The closed switch's gate sits at pc, not at vss, so its oxide carries 0.3 V or less from gate to channel and its tunnelling current is negligible. The open switch has its gate at vdd, 0.17 to 0.33 V above its source. Ten of the 88 fixed units feed the cascode shifter (section 4) and the other 78 pass one switch that is always closed.

The gate drivers are inverters between vdd and pc. One driver of each bit is low in every code, so their load on pc does not depend on the code, and pc has its own replica branch, so the drivers' leakage (under 30 pA each at ff 70 C, L = 1u) never reaches p0.

sel60 drives an inverter whose output is the common source of two of the twelve tail-diode units. At sel60 = 1 that source is pulled to vss, the two units have zero Vsg from vbp and pass under 0.1 % of the diode current, and vbp has no switch in series.

4. Leakage and gate currents
----------------------------

The currents that still reach a summing node are a closed switch's drain overlap and junction (about 0.5 pA a 0.15u finger at ff 70 C, 58 fingers at code 15), the p+ junctions of the unit drains and switch sources, and the n+ drain of the cascode on p0. The switches are of minimum width for that reason. The chain's stages add the following drifts of tail current over Iref from 27 to 70 C at ff, code 15 (scratch operating points of hoonel_bias):

============================================== ========
stage                                          drift
============================================== ========
iref to P0 (N0 mirror, p0 junctions)           +0.14 %
P0 to the switch currents (unit and y nodes)   +0.06 %
switch currents to N1 (dac node)               +0.09 %
N1 to the tail diode (sum mirror, vbp)         +0.00 %
tail diode to tail units held at 0.65 V        +0.06 %
============================================== ========

Three design choices hold these down. The cascode stacks of the N0 mirror have a 1u-long top device, which takes the drain swing and cuts the DIBL shift of the cascode source to under 3 mV at ff 70 C. The sum mirror's stacks have a 1u-long top device as well, and the shifter keeps vc1 one cascode Vgs above dac, so o1 follows dac over the code range (sum-mirror-code-linearity.md). The tail unit is 0.5u/40u, so the tail diode sits 8 UT deep at ff 70 C.

5. Start-up
-----------

The chain has no loop. The iref source sets m0 and the iref pin, P0 then conducts, every DAC unit conducts into dac or vss, and the tail diode and the replicas of vcn and vcp follow from vbp. The only zero-current state is iref = 0.

6. OTA drift
------------

The unit OTA's transconductance falls against its tail current with temperature. Three changes in hoonel_ota and hoonel_nstack remove or offset it.

* The NMOS cascodes M5 and M6 and their replicas are four 0.3u/0.13u devices in series, whose Vgs at 0.5 nA stays above 4 UT at ff 70 C (132 mV with the source at vss), so the folding nodes sit within 4 mV of the mirror diodes (D2).
* hoonel_nstack has 24 devices of 0.45u/0.13u (6.9 squares, the same 1.4 um2 of gate), so the mirror diode sits at 175 mV at ff 70 C instead of 120 mV. Its output conductance then barely lowers the small-signal 1:3 ratio.
* XMj, an off PMOS whose source, drain and gate are on cs in a vdd well, gives back through its p+ junctions the current that the input drains leak into the well on cs. It is 1.6 times the input drains' gate edge, so at 70 C it also offsets the slope factor's drift.

The input halves stay 5u/10u, because 1.25u/40u moved the pair toward moderate inversion and compressed the trim span (ota-input-pair-inversion.md). The transconductance of one OTA on this bias at code 15 changes from 27 C by the amounts below (scratch AC runs at 1 Hz, output held at 0.45 V, schematic).

=============== ========== ========== ==========
corner          ff 70 C    tt 70 C    ss 0 C
=============== ========== ========== ==========
first cut       +2.9 %     -0.9 %     +0.6 %
this chain      +0.1 %     +0.3 %     +0.7 %
=============== ========== ========== ==========

7. Results
----------

The testbench figures at each corner on the final netlists are listed below (signoff sim, schematic). The DAC testbench ran in the project tree. The trim, ota_op, psrr and power runs were made on a scratch copy of the tree whose benches/nodeset.inc has no vcn or iref line (section 8) and whose Cff was still 1.1 pF.

======================== ========= ========= =========== =========
figure                   tt        fast_hot  slow_cold   limit
======================== ========= ========= =========== =========
dac_min_step_ratio       0.992     0.986     0.995       > 0
dac_max_step_ratio       1.006     0.994     1.004       <= 1.5
tail_drift_pct           0.13      0.34      0.09        <= 0.5
tail_code15_na           0.978     1.120     0.890
ota_nx_na_mv             2.9       3.9       not run     <= 10
ota_ny_nb_mv             1.6       0.4       not run     <= 10
trim_code                15        6         not run
f0_untrimmed_50_pct      -0.30     +9.80     not run
f0_err_50_pct            0.30      0.43      not run     <= 2.5
f0_err_60_pct            0.28      0.41      not run     <= 2.5
depth_50_db              66.9      50.2      not run     >= 30
depth_60_db              61.8      54.7      not run     >= 30
trim_span_low            0.854     0.853     not run     <= 0.856
trim_span_high           1.156     1.156     not run     >= 1.149
passband_dev_db          0.45      0.45      not run     <= 1
psrr_50_db                         61.5                  >= 36
power_uw                 0.274                           <= 1
======================== ========= ========= =========== =========

At slow_cold the trim search reached codes 15, 25 and 26 at 27 C before its start at code 24 ran out of time. Read from those sweeps with the project's notch fit, f0 is 45.51 Hz at code 15 (-9.0 %), 49.93 Hz at code 25 and 50.37 Hz at code 26, with depths of 58 to 59 dB. With the +0.7 % transconductance drift to 0 C of section 6, the error after trim would be near 0.6 %, which is an estimate and not a measurement.

8. Open items
-------------

* benches/nodeset.inc starts vcn at 0.33 V and iref at 0.42 V, the first cut's voltages. With the new chain the whole-circuit start lost its operating point at tt code 17 from those values (nodeset-vcn-bias-chain.md). Without those two nodesets the start converged at tt, ff and ss in 23 to 149 s.
* At slow_cold the whole-circuit start is not robust (slow-cold-operating-point.md). The trim bench timed out at codes 24 and 25, and the ota_op testbench at 0 C, so no slow_cold figure of the whole circuit is measured.
* The two NMOS mirrors spread the tail current by 5.9 % (one standard deviation, ten seeds of hoonel_bias alone at tt), which takes a large part of the trim range (bias-chain-mismatch.md).

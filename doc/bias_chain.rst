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
               m0 --N0 (1u/100u)           |  p0                |  vbp
                |                          +-- DAC units (88 fixed + 1, 2, 4, 8, 16)
                +-- N0o/N0p -> P0              |  y_k
                +-- N0q/N0r -> pc replica      +-- switch to dac (closed: gate at pc)
                +-- N0b/N0a -> ibuf            +-- switch to vss (closed: gate at pc)
                                           dac --N1cd-- m1 --N1 (5 f)   N1o/N1c (2 f) --> vbp

The unit tail current is

    I_u = Iref x (88 + code)/35 x 2/5 / N

with N = 12 tail units at 50 Hz and 10 at 60 Hz, exactly 6/5. At code 15, tt, 27 C this is 0.981 nA, and the DAC testbench measures 0.974 nA. The law is (88 + code)/103 times a constant, and code 15 is nominal.

Each NMOS mirror device is a single long device: 1u/100u in the reference mirror and fingers of 0.5u/100u in the sum mirror. Long lv NMOS devices have a low threshold (a 1u/1u diode at 10 nA sits at 54 mV at ff 70 C), so W/L stays near 1/100. The reference diode then sits at 177 mV at ff 70 C, 27 mV above its saturation voltage. The mirror devices have 100 to 250 um2 of gate each, against 8.3 um2 in the stacks of eight 0.13u devices that they replace, which brings the spread of each mirror ratio to about 1 % (section 5). A PMOS unit is 0.5u/20u in the DAC and 0.5u/40u in the tail diode and the OTA tail.

2. Branches
-----------

The branches at code 15, 50 Hz setting, are listed below. Currents are at tt 27 C. The voltages come from scratch operating points of hoonel_bias with the DAC testbench's buffer load and irep at 0.6 V (schematic).

====================== ========================================== ======== ======== ======== ========
branch                 devices                                    I (nA)   tt 27 C  ff 70 C  ss 0 C
====================== ========================================== ======== ======== ======== ========
reference diode N0     1u/100u, m0                                10.0     220 mV   177 mV   256 mV
cascode diode N0c      0.3u/20u, iref pin                         10.0     462 mV   344 mV   562 mV
DAC reference P0       35 units, Vsg                              10.0     260 mV   166 mV   332 mV
switch-gate replica    Pq 10 units over Pqc 5 switch fingers, pc  3.1      662 mV   1021 mV  367 mV
DAC sum, dac           103 units into N1cd (10 fingers)           29.3     418 mV   284 mV   530 mV
DAC dump               16 units into vss                          4.6
sum diode N1, m1       5 fingers of 0.5u/100u                     29.3     227 mV   177 mV   268 mV
sum output N1o         2 fingers, drain o1                        11.7     231 mV   185 mV   270 mV
tail diode P1          12 units, Vsg                              11.7     327 mV   243 mV   393 mV
buffer bias ibuf       1u/100u, cascoded                          10.0
vcn replica            two tail units in series, vcn              0.49     590 mV   336 mV   819 mV
vcp replica            vcp                                        0.49     898 mV   1108 mV  708 mV
irep                   one tail unit                              0.98
====================== ========================================== ======== ======== ======== ========

That operating point draws 80.6 nA from vdd at tt 27 C, with iref, ibuf and irep included, against 80.2 nA with the previous NMOS stacks. At ss 0 C the pc replica's cascode XN0r has only 74 mV across it and leaves saturation, while XN0q keeps 290 mV and still sets the replica current. hoonel_bias holds 175 PSP devices, 96 of them in the four hoonel_nstack replicas, against 236 before.

3. Trim and sel60
-----------------

Bit k has 2^k DAC units and two PMOS switches that act as cascodes of the units: one to dac, one to vss. The switch to dac is closed when trim_k is high, the other when it is low, so every unit carries its current in every code and its drain y_k stays one switch Vsg above pc, which the replica sets near p0. The closed switch's gate sits at pc, not at vss, so its oxide carries 0.4 V or less from gate to channel and its tunnelling current is negligible. The open switch has its gate at vdd, 0.17 to 0.33 V above its source. The 88 fixed units pass one switch that is always closed.

The sum enters a cascode diode N1cd, which sits on the sum diode N1. The output cascode N1c has its gate at dac and runs at the same current per finger as N1cd, so o1 equals m1 in every code and the 2/5 ratio of N1o to N1 stays within 0.02 % from code 0 to code 31 at tt 27 C. Because the long diode sits low, dac still leaves the switches 200 mV of drain swing at ss 0 C and code 31.

The gate drivers are inverters between vdd and pc. One driver of each bit is low in every code, so their load on pc does not depend on the code, and pc has its own replica branch, so the drivers' leakage (under 30 pA each at ff 70 C, L = 1u) never reaches p0.

sel60 drives an inverter whose output is the common source of two of the twelve tail-diode units. At sel60 = 1 that source is pulled to vss, the two units have zero Vsg from vbp and pass under 0.1 % of the diode current, and vbp has no switch in series.

4. Leakage and gate currents
----------------------------

The currents that still reach a summing node are a closed switch's drain overlap and junction (about 0.5 pA a 0.15u finger at ff 70 C, on the 60 switch fingers whose drains sit on dac), the p+ junctions of the unit drains and switch sources, and the n+ drain of the cascode on p0. The switches are of minimum width for that reason.

The long NMOS mirror devices draw gate current from their gate nodes, and it grows with the square of the device length. The totals are listed below.

============== ========= ========= =========
gate node      tt 27 C   ff 27 C   ff 70 C
============== ========= ========= =========
m0             33 pA     108 pA    150 pA
m1, code 15    43 pA     126 pA    174 pA
============== ========= ========= =========

The gate current on m0 takes 1.3 % of Iref from the reference diode at ff 70 C, a gain error that the trim removes. Its share of Iref rises from 1.1 % at 27 C to 1.3 % at 70 C, so it lowers the tail current over Iref by 0.24 % from 27 to 70 C at ff and offsets most of the positive drifts of the other stages. The chain's stages add the following drifts of tail current over Iref at ff, code 15 (scratch operating points of hoonel_bias).

============================================== ========== ==========
stage                                          27 to 70 C 27 to 0 C
============================================== ========== ==========
iref to P0 (N0 mirror, gate current, p0)       -0.24 %    +0.15 %
P0 to the switch currents (unit and y nodes)   +0.06 %    -0.00 %
switch currents to N1 (dac and m1)             +0.00 %    +0.03 %
N1 to N1o (sum mirror)                         +0.06 %    -0.01 %
N1o to the tail diode (vbp)                    -0.05 %    +0.03 %
tail diode to tail units held at 0.65 V        +0.05 %    +0.01 %
total                                          -0.12 %    +0.20 %
============================================== ========== ==========

The cascodes of the N0 mirror are 0.3u/20u devices, so the outputs sit within 8 mV of m0 at ff 70 C, and the long mirror devices move 0.02 % a mV with their drain voltage. The tail unit is 0.5u/40u, so the tail diode sits 8 UT deep at ff 70 C.

5. Matching
-----------

The spreads (one sigma) of the chain's ratios over seeds of hoonel_bias alone are listed below, from seeds 1 to 10 for the previous stacks and seeds 1 to 40 for this chain (tt mismatch models, 27 C, code 15, scratch operating points, schematic). The tail current is the mean of the seven tail loads of the DAC testbench, and irep has its drain at 0.6 V.

======================================= ================== ==================
ratio                                   previous stacks    this chain
======================================= ================== ==================
N0o over N0 (iref to P0)                5.4 %              1.03 %
DAC sum over P0 (PMOS)                  0.5 %              0.45 %
N1o over N1 (sum mirror)                5.2 %              0.79 %
tail current at code 15                 5.7 %              1.53 %
irep at code 15                         5.9 %              2.04 %
======================================= ================== ==================

Over seeds 1 to 10 this chain gives 1.28 % on the tail current and 1.79 % on irep. irep is a single 0.5u/40u unit, so it also carries the 1.7 % spread of one tail unit against the tail diode, as every OTA tail does. Part of the remaining spread comes from the kit's 4 nm width mismatch, which is not scaled by area and gives 0.4 % on a 1u-wide device.

6. Start-up
-----------

The chain has no loop. The iref source sets m0 and the iref pin, P0 then conducts, every DAC unit conducts into dac or vss, and the tail diode and the replicas of vcn and vcp follow from vbp. The only zero-current state is iref = 0.

7. OTA drift
------------

The unit OTA's transconductance falls against its tail current with temperature. Three changes in hoonel_ota and hoonel_nstack remove or offset it.

* The NMOS cascodes M5 and M6 and their replicas are four 0.3u/0.13u devices in series, whose Vgs at 0.5 nA stays above 4 UT at ff 70 C (132 mV with the source at vss), so the folding nodes sit within 4 mV of the mirror diodes (D2).
* hoonel_nstack has 24 devices of 0.45u/0.13u (6.9 squares, the same 1.4 um2 of gate), so the mirror diode sits at 175 mV at ff 70 C instead of 120 mV. Its output conductance then barely lowers the small-signal 1:3 ratio.
* XMj, an off PMOS whose source, drain and gate are on cs in a vdd well, gives back through its p+ junctions the current that the input drains leak into the well on cs. It is 1.6 times the input drains' gate edge, so at 70 C it also offsets the slope factor's drift.

The input halves stay 5u/10u, because 1.25u/40u moved the pair toward moderate inversion and compressed the trim span (ota-input-pair-inversion.md). The transconductance of one OTA at code 15 changes from 27 C by the amounts below (scratch AC runs at 1 Hz, output held at 0.45 V, schematic). These runs used the previous NMOS stacks of the chain, whose tail current over Iref rose 0.35 % from 27 to 70 C at ff, where the long mirror devices give -0.12 %. They have not been repeated on this chain.

=============== ========== ========== ==========
corner          ff 70 C    tt 70 C    ss 0 C
=============== ========== ========== ==========
first cut       +2.9 %     -0.9 %     +0.6 %
previous stacks +0.1 %     +0.3 %     +0.7 %
=============== ========== ========== ==========

8. Results
----------

The DAC testbench figures of this netlist at each corner are listed below (signoff sim of benches/dac.sp in the project tree, schematic).

======================== ========= ========= =========== =========
figure                   tt        fast_hot  slow_cold   limit
======================== ========= ========= =========== =========
dac_min_step_ratio       0.997     0.987     0.995       > 0
dac_max_step_ratio       1.005     1.002     1.003       <= 1.5
tail_drift_pct           0.030     0.215     0.081       <= 0.5
tail_code15_na           0.974     1.099     0.890
======================== ========= ========= =========== =========

In the same runs the tail current at code 0 over code 15 is 0.8544 at tt and slow_cold and 0.8550 at fast_hot, and at code 31 over code 15 it is 1.1553 and 1.1547, against 0.8544 and 1.1553 of the law.

The trim bench ran on this netlist at tt and on the ten mismatch samples (signoff sim, hoonel_ota and hoonel_caps extracted, the other blocks schematic). Its figures are listed below.

========== ====== ============ ============ ============ ============
run        code   f0 at 50 Hz  error 50 Hz  error 60 Hz  depth 50 Hz
========== ====== ============ ============ ============ ============
tt         16     49.969 Hz    0.06 %       0.05 %       67.3 dB
sample 1   14     49.966 Hz    0.07 %       0.25 %       85.1 dB
sample 2   17     49.923 Hz    0.15 %       0.31 %       67.5 dB
sample 3   14     50.171 Hz    0.34 %       0.49 %       67.9 dB
sample 4   16     49.831 Hz    0.34 %       0.21 %       65.9 dB
sample 5   18     49.917 Hz    0.17 %       0.31 %       62.5 dB
sample 6   12     50.044 Hz    0.09 %       0.28 %       90.1 dB
sample 7   16     50.001 Hz    0.00 %       0.10 %       62.0 dB
sample 8   19     50.102 Hz    0.20 %       0.46 %       73.1 dB
sample 9   12     50.009 Hz    0.02 %       0.01 %       73.5 dB
sample 10  12     50.004 Hz    0.01 %       0.05 %       73.5 dB
========== ====== ============ ============ ============ ============

At tt the untrimmed notch is 1.03 % low and the trim span is 0.854 to 1.156. The samples trim to codes 12 to 19, which puts their untrimmed notches within about 4 % of nominal. The depth at 60 Hz is 62.8 dB or more on every sample.

The trim bench at the other two corners and the power bench ran on this netlist as well (signoff sim of commit c3c6a98, hoonel_ota and hoonel_caps extracted, the other blocks schematic). Their figures are listed below.

======================== ========= =========== =========
figure                   fast_hot  slow_cold   limit
======================== ========= =========== =========
trim_code                8         26
f0_untrimmed_50_pct      +7.90     -9.40       -25 to 25
f0_err_50_pct            0.24      0.95        <= 2.5
f0_err_60_pct            0.20      0.92        <= 2.5
depth_50_db              52.4      51.9        >= 30
depth_60_db              56.9      52.5        >= 30
trim_span_low            0.853     0.854       <= 0.856
trim_span_high           1.156     1.155       >= 1.149
passband_dev_db          0.44      0.43        <= 1
======================== ========= =========== =========

The power bench reads 0.290 uW at tt. With the planted fault buffer_bias_ten_units applied (XN0b and XN0a ten times as wide) it reads 1.79 uW, so the fault is caught by the power figure.

9. Open items
-------------

No item of the chain itself is open. The starting operating points of the whole circuit converge at slow_cold and on the samples since benches/nodeset.inc lost its vcn and iref entries and the starting deck runs at looser tolerances (doc/notes/sample-start-operating-point.md).

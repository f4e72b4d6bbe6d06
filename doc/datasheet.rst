.. ==============================================================================
.. datasheet.rst    Hoonel 50/60 Hz mains notch datasheet
.. ==============================================================================

Hoonel 50/60 Hz mains notch
===========================

1. Design
---------

Hoonel is a gm-C Tow-Thomas notch on IHP SG13G2 that removes 50 or 60 Hz mains hum from the ECG channel of a wearable SoC. It is placed between the instrumentation amplifier and the 10-bit SAR ADC, passes 0.5 to 250 Hz and draws 0.23 uW from 1.2 V at the typical corner.

The loop holds two integrators. C1 (148 pF) is grounded at n1, and C2 (148 pF) floats from the notch node n2 to vin, so the feed-forward through C2 gives the s^2 term of the numerator. With g1 = g2 = 2 gu and gQ = gu the transfer function at n2 is

    H(s) = (s^2 C1 C2 + g1 g2) / (s^2 C1 C2 + s gQ C1 + g1 g2),   w0 = g/C,   Q = 2

Every gm cell is the same unit OTA (hoonel_ota), a PMOS-input recycling folded cascode with 1:3 NMOS mirrors. All of its devices run in weak inversion, so the transconductance tracks the PTAT reference current. A band-pass tap of two more units drives nbp = vin - n2, whose peak lies at the pole frequency. Cff (1.1 pF from vin to n1) cancels the excess phase of the loop OTAs. A two-stage Miller follower with an rppd and cap_cmim low-pass (1.0 MOhm, 60.5 pF) drives the ADC sampler, and a transmission-gate multiplexer puts n2, vin or nbp on the buffer input.

2. Ports
--------

The top cell hoonel has the following ports.

========== ====== ===============================================================
port       dir    description
========== ====== ===============================================================
vdd, vss   supply 1.08 to 1.32 V, 0 to 70 C
vin        in     amplifier output, about 100 kOhm source impedance
vcm        in     0.45 V reference; it must carry 40 dB less 50/60 Hz ripple than
                  vdd, because its ripple reaches out at 0 dB near f0
iref       in     PTAT reference, 10 nA x T/300.15 K sunk by the IP
out        out    buffered output to the ADC sampler (2 pF)
atb        inout  analog test bus, replica tail current in the REPLICA view
trim4:0    in     static trim code, 1.2 V CMOS
sel60      in     0 selects 50 Hz, 1 selects 60 Hz
rst_n      in     asynchronous reset of the test mode, low gives NORMAL
strobe     in     tester strobe
========== ====== ===============================================================

3. Blocks
---------

Each block is one hand-written SPICE file in cells/, except the controller, which is SystemVerilog mapped to sg13g2_stdcell by `make`.

============== ===================================================================
cell           content
============== ===================================================================
hoonel_ota     unit OTA, 0.74 nA tail, 23.4 nS at tt, input wells on the common
               source, mirror units of hoonel_nstack
hoonel_nstack  NMOS mirror unit, twelve 0.9u/0.13u devices in series
hoonel_bias    cascoded iref mirror, 5-bit DAC (88 + code)/103, 7:8 mirror,
               12:10 tail diode for sel60, replica stacks for vcn and vcp, irep and buffer bias
hoonel_caps    C1 and C2 of 18 cap_cmim units of 74 x 74 um, Cff 28 x 27 um
hoonel_biquad  five loop units, two tap units and the capacitors
hoonel_buffer  PMOS-input Miller follower, 140 nA, with the rppd/cap_cmim low-pass
hoonel_tgmux   four transmission gates with local inverters
hoonel_ctrl    test-mode controller, 18 cells of sg13g2_stdcell
hoonel         top level
============== ===================================================================

The lv NMOS of this PDK has a very low threshold at long channel length. A 0.5u/20u diode at 0.2 nA sits at 67 mV at 27 C and 12 mV at ff 70 C, far below saturation, and its output conductance then lowers the mirror ratio. The recycling mirrors therefore use stacks of minimum-length devices, whose threshold is highest, and the replica in hoonel_bias holds the folding nodes at the diode voltage, so the 1:3 ratio does not depend on saturation. The iref and DAC mirrors carry 10 nA and are cascoded, because drain-induced barrier lowering otherwise adds 19 % a mirror. A scratch AC run of hoonel_bias with one hoonel_ota (code 15, output held at 0.45 V, schematic) gives a transconductance of 23.4 nS at tt 27 C and 23.3 nS at tt 70 C, but it rises 7.5 % from 27 to 70 C at ff, because the bias current itself then grows faster than the PTAT reference; that drift is the open f0 miss at fast_hot (doc/notes/fast-hot-f0-drift.md).

4. Trim and test mode
---------------------

Every unit tail current is I_u = k Iref (88 + code)/103, with the tail diode at 12 units for 50 Hz and 10 units for 60 Hz. Code 15 is nominal and gives the untrimmed error. The code spans 0.854 to 1.155 of nominal. One code serves both settings. It is found at 50 Hz at 27 C by the trim search in tester/hoonel_tester, which fits the notch of each AC sweep and picks the nearest code. The notch at out is the only production trim measurement. The band-pass view is for diagnosis, because its peak lies 0.2 to 0.3 % below the notch.

Each strobe rising edge opens every transmission gate and advances the view. The falling edge closes the gates of the new view. rst_n low gives NORMAL at once.

========= ========================= ====================
view      tbus                      atb
========= ========================= ====================
NORMAL    n2                        open
BYPASS    vin                       open
BANDPASS  nbp                       open
REPLICA   n2                        irep (to vss otherwise)
========= ========================= ====================

5. Results
----------

The table below gives each row of the specification at the typical corner and its worst corner, from sign-off run r11 (`signoff run signoff/hoonel.toml -j 8`) on the schematic netlists (no layout is drawn yet). Rows judged on the ten tt mismatch samples give no plain tt value. Rows in signoff/pending are not met at every corner or not built.

.. list-table:: Sign-off run r11, schematic netlists, 2026-12-25
   :header-rows: 1

   * - row
     - limit
     - tt
     - worst (where)
     - status
   * - depth_50
     - >= 30 dB
     - (samples only)
     - 60.0 (tt sample 5)
     - met on the schematic
   * - depth_60
     - >= 30 dB
     - (samples only)
     - 56.7 (tt sample 5)
     - met on the schematic
   * - depth_50_typ
     - >= 40 dB
     - 74.8
     - 74.8 (tt)
     - met on the schematic (stretch)
   * - depth_60_typ
     - >= 40 dB
     - 64.3
     - 64.3 (tt)
     - met on the schematic (stretch)
   * - f0_50
     - <= 2.5 %
     - (samples only)
     - 0.64 (tt sample 6)
     - met on the schematic
   * - f0_60
     - <= 2.5 %
     - (samples only)
     - 0.722 (tt sample 4)
     - met on the schematic
   * - f0_50_untrimmed
     - >= -25 and <= 25 %
     - 0.0734
     - 23.1 (fast_hot)
     - met on the schematic (stretch)
   * - f0_60_untrimmed
     - >= -25 and <= 25 %
     - 0.0378
     - 22.7 (fast_hot)
     - met on the schematic (stretch)
   * - passband_50
     - <= 1 dB
     - 0.44
     - 0.44 (tt)
     - met on the schematic
   * - psrr_50
     - >= 36 dB
     - (samples only)
     - 68.7 (tt sample 5)
     - met on the schematic
   * - psrr_60
     - >= 36 dB
     - (samples only)
     - 69.2 (tt sample 5)
     - met on the schematic
   * - psrr_100k
     - >= 20 dB
     - 70.1
     - 68.7 (fast_hot)
     - met on the schematic (stretch)
   * - noise_50
     - <= 50 uVrms
     - 46.6
     - 52.3 (fast_hot)
     - missed on the schematic
   * - noise_60
     - <= 50 uVrms
     - 46.6
     - 52.1 (fast_hot)
     - missed on the schematic
   * - power
     - <= 1 uW
     - 0.234
     - 0.234 (tt)
     - met on the schematic
   * - function_typ
     - >= 20 dB
     - 30.3
     - 30.3 (tt)
     - met on the schematic
   * - function
     - >= 16 dB
     - 30.3
     - 11.0 (fast_hot)
     - missed on the schematic
   * - buffer_pm
     - >= 50 deg
     - 72.3 / 72.3
     - 69.5 (fast_hot cload=0.2p)
     - met on the schematic
   * - startup
     - <= 200 ms
     - 99.5
     - 132.5 (slow_cold)
     - met on the schematic
   * - sndr
     - >= 32 dB
     - none
     - none
     - not measured
   * - model_f0
     - <= 2 %
     - none
     - none
     - not measured
   * - logic_bench
     - <= 0
     - 0
     - 0 (tt)
     - met
   * - logic_reset
     - <= 0
     - 0
     - 0 (tt)
     - met
   * - flow_drc
     - <= 0
     - none
     - none
     - not measured
   * - flow_setup
     - >= 0 ns
     - none
     - none
     - not measured
   * - flow_hold
     - >= 0 ns
     - none
     - none
     - not measured
   * - trim_span_low
     - <= 0.856
     - 0.846
     - 0.854 (slow_cold)
     - met on the schematic
   * - trim_span_high
     - >= 1.149
     - 1.16
     - 1.16 (slow_cold)
     - met on the schematic
   * - f0_50_corners
     - <= 2.5 %
     - 0.0734
     - 8.23 (fast_hot)
     - missed on the schematic
   * - f0_60_corners
     - <= 2.5 %
     - 0.0378
     - 7.47 (fast_hot)
     - missed on the schematic
   * - depth_50_corners
     - >= 30 dB
     - 74.8
     - 45.1 (fast_hot)
     - met on the schematic
   * - depth_60_corners
     - >= 30 dB
     - 64.3
     - 48.1 (fast_hot)
     - met on the schematic
   * - psrr_50_corners
     - >= 36 dB
     - 70.1
     - 54.0 (fast_hot)
     - met on the schematic
   * - psrr_60_corners
     - >= 36 dB
     - 70.6
     - 55.1 (fast_hot)
     - met on the schematic

6. Departures from the plan
---------------------------

The trim law is (88 + code)/103 with code 15 nominal instead of (97 + code)/111 with code 14. With capacitance -10 %, slope factor -3 % and mirror +2 %, f0 is 16.8 % high, which code 0 of the old law could not reach.

The recycling mirrors are stacks of twelve 0.9u/0.13u devices (1.4 um2 of gate) instead of 13 um2 long devices, for the reason given in section 3. The unit OTA's transconductance pole lies near 12 kHz, its excess phase is 4.3 mrad at 50 Hz, and Cff is 1.1 pF instead of about 3 pF. A first cut with four 0.3u/0.13u devices was 60 % noisier (doc/notes/noise-attempts.md).

The psrr bench runs the trim search first and measures at the code found for its corner and seed, because a biquad left at the nominal code sees its band-pass peak away from 50 Hz at the corners.

The noise bench is a command, not a deck at the nominal code: like the psrr bench it runs the trim search first and reads the noise at the code found for its corner, so that the noise is that of the circuit as the tester leaves it.

The startup deck sets the truncation error tolerance trtol to 1 instead of 7, and the fixture's supply ramp has a corner every 1 us, because with the integrator's own steps ngspice stopped with 'timestep too small' at slow_cold while the devices and then the cascode gates came up (doc/notes/startup-ramp-step.md).

.. ==============================================================================
.. datasheet.rst    Hoonel 50/60 Hz mains notch datasheet
.. ==============================================================================

Hoonel 50/60 Hz mains notch
===========================

1. Design
---------

Hoonel is a gm-C Tow-Thomas notch on IHP SG13G2 that removes 50 or 60 Hz mains hum from the ECG channel of a wearable SoC. It is placed between the instrumentation amplifier and the 10-bit SAR ADC, passes 0.5 to 250 Hz and draws about 0.29 uW from 1.2 V at the typical corner.

The loop holds two integrators. C1 (197 pF) is grounded at n1, and C2 (197 pF) floats from the notch node n2 to vin, so the feed-forward through C2 gives the s^2 term of the numerator. With g1 = g2 = 2 gu and gQ = gu the transfer function at n2 is

    H(s) = (s^2 C1 C2 + g1 g2) / (s^2 C1 C2 + s gQ C1 + g1 g2),   w0 = g/C,   Q = 2

Every gm cell is the same unit OTA (hoonel_ota), a PMOS-input recycling folded cascode with 1:3 NMOS mirrors. All of its devices run in weak inversion, so the transconductance tracks the PTAT reference current. A band-pass tap of two more units drives nbp = vin - n2, whose peak lies at the pole frequency. Cff (1.54 pF from vin to n1, set on the extracted core) cancels the excess phase of the loop OTAs. A two-stage Miller follower with an rppd and cap_cmim low-pass (1.0 MOhm, 60.5 pF) drives the ADC sampler, and a transmission-gate multiplexer puts n2, vin or nbp on the buffer input.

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
hoonel_ota     unit OTA, 0.98 nA tail, about 31 nS at tt, input wells on the
               common source, junction replica on cs, mirror units of
               hoonel_nstack, drawn (layout/hoonel_ota.tcl)
hoonel_nstack  NMOS mirror unit, 24 short devices in series
hoonel_bias    long-device NMOS mirrors at 10 nA, steered PMOS DAC (88 + code)/103 with
               a replica switch rail, sum mirror, tail diode with a 6/5 step
               for sel60, replicas for vcn and vcp, irep and buffer bias
               (doc/bias_chain.rst)
hoonel_caps    C1 and C2 of 24 cap_cmim units of 74 x 74 um in one
               common-centroid array with dummies, Cff 29 x 35.5 um, drawn
               (layout/hoonel_caps.tcl)
hoonel_biquad  five loop units, two tap units and the capacitors
hoonel_buffer  PMOS-input Miller follower, 140 nA, with the rppd/cap_cmim low-pass
hoonel_tgmux   four transmission gates with local inverters
hoonel_ctrl    test-mode controller, 18 cells of sg13g2_stdcell
hoonel         top level
============== ===================================================================

The lv NMOS of this PDK has a very low threshold at long channel length: a 0.9u/0.26u diode at 0.3 nA sits at 7 mV at ff 70 C, a 0.9u/0.13u one at 32 mV. The recycling mirrors and the cascodes of the OTA are therefore stacks of minimum-length devices, so each stays saturated at ff 70 C. The mirrors of the bias chain are single long devices at W/L near 1/100 instead, which keeps their diodes saturated at ff 70 C and gives them 100 to 250 um2 of gate for matching (doc/bias_chain.rst). The replica in hoonel_bias holds the folding nodes at the mirror diode voltage (own rows ota_fold_x and ota_fold_y), so the 1:3 ratio does not depend on saturation.

4. Trim and test mode
---------------------

Every unit tail current is I_u = k Iref (88 + code)/103, with a 6/5 step of the tail diode for 60 Hz. Code 15 is nominal and gives the untrimmed error. The code spans 0.854 to 1.155 of nominal. One code serves both settings. It is found at 50 Hz at 27 C by the trim search in tester/hoonel_tester, which fits the notch of each AC sweep and picks the nearest code. The notch at out is the only production trim measurement. The band-pass view is for diagnosis, because its peak lies 0.2 to 0.3 % below the notch.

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

The results of every row at every corner and on the mismatch samples, with the source of each figure and the run that made it, are in the README's results table (sign-off run r13, commit cf4a2e3). The rows of the drawn blocks are in their own configurations, signoff/hoonel_ota.toml and signoff/hoonel_caps.toml.

The rppd and cap_cmim low-pass isolates the ADC sampler from the buffer's loop: the loop closes at the drive node, ahead of the 1 MOhm, so the stab bench reads the same phase margin with 0.2 pF and 2.2 pF on out. The tester holds atb at 0.6 V in the REPLICA view, where the gate current of the closed transmission gate is about 3 % of irep; at 0.1 V it would be half of it.

6. Departures from the plan
---------------------------

The trim law is (88 + code)/103 with code 15 nominal instead of (97 + code)/111 with code 14. With capacitance -10 %, slope factor -3 % and mirror +2 %, f0 is 16.8 % high, which code 0 of the old law could not reach.

C1 and C2 are 197 pF each (24 units) instead of 148 pF, because the loop's noise is 1.5 times the 6n(2Q + 1)kT/C of the plan and 148 pF gave 52.3 uVrms at fast_hot. The array then exceeds the kit's recommended chip total of MIM area (MIM.gR), which stays open in signoff/pending (doc/notes/caps-mim-area.md).

The bias chain was rebuilt (doc/bias_chain.rst). Its reference and DAC run at 10 nA a branch, every DAC unit conducts in every code and is steered to the sum or to vss, and the switches close at a replica rail, so no switch's gate or leakage current reaches a summing node. The unit OTA has a junction replica on cs that gives back the input drains' junction leakage into the well, and its cascodes are stacks of short devices, so their Vgs stays above 4 UT at ff 70 C.

The recycling mirrors are stacks of 24 short devices (1.4 um2 of gate) instead of 13 um2 long devices, because long lv NMOS devices have a very low threshold, and Cff is 1.54 pF, set by a depth sweep of the extracted core at tt.

The psrr and noise benches run the trim search first and measure at the code found for their corner and seed.

The ADC sampler of the fixture has switches sized for its 1 kS/s rate (about 60 kOhm), which settle the 2 pF in about 1 us; wider switches only turn the charge sharing into a 10 ns event that costs a fifth of the transient time. func, startup and power set reltol 3e-4; func records 160 ms with its window from 60 ms, and startup 210 ms (doc/notes/signoff-time.md).

The start-up and power decks start from the all-off state of a supply ramp, in which the reference current, vcm, every pin and the sampler clocks come up with the supply, so the operating point at t = 0 needs no search. The supply source has a corner every 1 us in the ramp and every 2 us up to 1 ms, because larger steps stopped the slow_cold start-up with 'timestep too small' while the bias chain's cascode gates came up (doc/notes/startup-ramp-step.md, doc/notes/signoff-time.md).

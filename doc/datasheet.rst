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

Every gm cell is the same unit OTA (hoonel_ota), a PMOS-input recycling folded cascode with 1:3 NMOS mirrors. All of its devices run in weak inversion, so the transconductance tracks the PTAT reference current. A band-pass tap of two more units drives nbp = vin - n2, whose peak lies at the pole frequency. Cff (1.54 pF from vin to n1, set on the extracted core) cancels the excess phase of the loop OTAs. A two-stage Miller follower with an rppd and cap_cmim low-pass (1.0 MOhm, 60.5 pF) drives the ADC sampler, and a transmission-gate multiplexer puts n2, vin or nbp on the buffer input. A settle cell holds n1 at vcm and n2 at vin from power-up until the bias chain has run a timer out, so after a fast supply ramp the loop starts at its operating point instead of slewing from the all-off state (section 4.1).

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
hoonel_settle  integrator hold at power-up: a timer of two tail units into 1 pF,
               two NMOS switches (n1 to vcm through 200 kOhm, n2 to vin)
hoonel_ctrl    test-mode controller, 18 cells of sg13g2_stdcell
hoonel         top level
============== ===================================================================

The lv NMOS of this PDK has a very low threshold at long channel length: a 0.9u/0.26u diode at 0.3 nA sits at 7 mV at ff 70 C, a 0.9u/0.13u one at 32 mV. The recycling mirrors and the cascodes of the OTA are therefore stacks of minimum-length devices, so each stays saturated at ff 70 C. The mirrors of the bias chain are single long devices at W/L near 1/100 instead, which keeps their diodes saturated at ff 70 C and gives them 100 to 250 um2 of gate for matching (doc/bias_chain.rst). The replica in hoonel_bias holds the folding nodes at the mirror diode voltage (own rows ota_fold_x and ota_fold_y), so the 1:3 ratio does not depend on saturation.

4. Trim, test mode and start-up
-------------------------------

Every unit tail current is I_u = k Iref (88 + code)/103, with a 6/5 step of the tail diode for 60 Hz. Code 15 is nominal and gives the untrimmed error. At tt the code spans 0.854 to 1.156 of the nominal notch frequency (rows trim_span_low and trim_span_high, section 5). One code serves both settings. It is found at 50 Hz at 27 C by the trim search in tester/hoonel_tester, which fits the notch of each AC sweep and picks the nearest code. Where the chosen code lies within six codes of the most significant carry (code 15 to 16), the search also measures both codes of the carry, because a carry that steps backwards could hide a better code beyond it, and any backward step makes it measure every code. The notch at out is the only production trim measurement. The band-pass view is for diagnosis, because its peak lies 0.14 to 0.22 % below the notch (trim bench of run r21, every corner and sample, both settings).

Each strobe rising edge opens every transmission gate and advances the view. The falling edge closes the gates of the new view. rst_n low gives NORMAL at once. The views are listed below.

========= ========================= ====================
view      tbus                      atb
========= ========================= ====================
NORMAL    n2                        open
BYPASS    vin                       open
BANDPASS  nbp                       open
REPLICA   n2                        irep (to vss otherwise)
========= ========================= ====================

The tester holds atb at 0.6 V in the REPLICA view, where the gate current of the closed transmission gate is about 3 % of irep. At 0.1 V it would be half of irep.

4.1 Start-up
~~~~~~~~~~~~

At power-up the timer node of hoonel_settle starts at vss, so the hold switches close as the supply ramps. n1 is held at vcm through 200 kOhm and n2 at vin, which also empties C2. The timer is charged by half a unit tail current from vbp, and the hold ends when it crosses an inverter threshold. The timer runs as soon as the bias chain conducts, which during a slow supply ramp is well before the supply is up. After a supply ramp of 100 us the loop starts within a fraction of a mV of its operating point, and out settles within a few sampler periods. The hold does not depend on rst_n, so a reset of the test mode never disturbs the filter. The sequence is listed below for that ramp alone (startup bench of run r21, extracted core, supply ramp of 100 us with iref, vcm and the pins ramping with it). With a 10 ms supply ramp the hold ends during the ramp, the 1.5 ms settling fails and out slews to its operating point as it would without the hold.

=====================================  =========================================================
event                                  time
=====================================  =========================================================
supply, iref and vcm ramp              0 to 100 us
hold switches closed                   during the ramp, as settle follows vdd
rst_n released (tester)                any time; it does not affect the hold
hold released                          1.22 ms at tt, 1.54 ms at slow_cold, 0.87 ms at fast_hot
out within 2 mV (end-of-track)         1.5 ms at every corner, because out already sits at its operating point during the hold
=====================================  =========================================================

The hold lasts 0.8 to 2.0 ms after the bias chain is up over the corners, the trim range and both settings (scratch decks of the timer alone, doc/notes/settle-hold.md). With iref late the hold ends about 1.0 ms after iref arrives, and with iref on before the supply it ends as with iref on with it. With iref absent the hold never ends, so n2 follows vin, but out is not driven, because the buffer's bias comes from iref as well (make startup-order, doc/notes/startup-iref-order.md). vcm must be up before the hold ends, and C1 then draws at most 2.3 uA from it. The settling time above holds with vin at vcm and no interferer. The loop's own operating point is n1 = vcm + (vin - vcm)/2 and n2 = vin, plus the OTAs' offsets, so any part of these that the hold does not set must ring down with the Q = 2 poles, about 20 ms for 10 mV at the release (linear model). Once the hold has ended, the cell draws about 0.03 nA at tt and 1.4 nA at ff 70 C.

5. Results
----------

5.1 Run and sources
~~~~~~~~~~~~~~~~~~~

Every figure of this section comes from sign-off run r21, the `.ci/run` of commit eee4b89 on a clean clone (`signoff run` of signoff/hoonel.toml and of the two drawn-block configurations). The tables are generated by scripts/results_table.py (`make results PLOTS_RUN=... PLOTS_NAME=r21`) from the run folder's spec/values.csv and report.json, and the plots of sections 6 and 7 by scripts/plots.py (`make plots`) from the benches' own data files of the same run.

The source column gives the netlists that the bench simulated, read from the cells of each of its runs:

================================ ==========================================================================
source                           netlists
================================ ==========================================================================
extracted core                   hoonel_ota and hoonel_caps extracted by Magic (wiring capacitance, no
                                 resistance), hoonel_bias, hoonel_buffer, hoonel_tgmux and hoonel_nstack as
                                 schematic transistors with junction areas and estimated wire loads, and
                                 the controller as its sg13g2_stdcell netlist
extracted                        the drawn block alone, extracted, in its own configuration
schematic                        schematic transistors only
RTL                              the controller's SystemVerilog in Icarus, no corners
model                            the real-number model in Icarus, fitted at the corner to block runs of
                                 the extracted core (doc/model.rst)
stock flow                       the controller routed by the kit's stock OpenROAD flow (doc/flow.rst)
================================ ==========================================================================

Note that signoff itself labels every row of signoff/hoonel.toml "met on the schematic", because five of its cells have no layout. The noise rows are estimates, because ngspice has no periodic noise analysis. The noise bench integrates the .noise density at out over 0.5 to 250 Hz together with the images that the 1 kS/s sampler folds into that band.

The corners move process, supply, temperature and passives together.

========== ======= ======= ====== =========================
corner     MOS     vdd     temp   resistors and capacitors
========== ======= ======= ====== =========================
tt         tt      1.2 V   27 C   typical
slow_cold  ss      1.08 V  0 C    wcs
fast_hot   ff      1.32 V  70 C   bcs
========== ======= ======= ====== =========================

The rows with mismatch are judged on ten fixed-seed samples at tt (seeds 1 to 10), the others at every corner. Stretch rows and printed rows gate nothing. The crossings of process, supply and temperature that these corners do not reach are in doc/crossings.rst.

5.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The rows of the specification are listed below with their limits. The worst-at column names the corner or sample that signoff judged, and a row judged on the samples gives their spread in place of the corner values. buffer_pm is given with 0.2 pF and 2.2 pF on out.

.. begin table spec, generated by scripts/results_table.py from the run folder; edit the script, not the table

================  ===========  ===========  ===========  ===========  ==============  ===================  ===============================  ===  =============
row               limit        tt           slow_cold    fast_hot     samples 1-10    worst at             source                           run  status
================  ===========  ===========  ===========  ===========  ==============  ===================  ===============================  ===  =============
depth_50          >= 30 dB     -            -            -            61.9 to 90.3    sample 7             extracted core                   r21  met
depth_60          >= 30 dB     -            -            -            62.8 to 78.5    sample 3             extracted core                   r21  met
depth_50_typ      >= 40 dB     67.1         -            -            -               tt                   extracted core                   r21  met (stretch)
depth_60_typ      >= 40 dB     78.6         -            -            -               tt                   extracted core                   r21  met (stretch)
f0_50             <= 2.5 %     -            -            -            0.030 to 0.388  sample 4             extracted core                   r21  met
f0_60             <= 2.5 %     -            -            -            0.043 to 0.433  sample 3             extracted core                   r21  met
f0_50_corners     <= 2.5 %     0.111        0.924        0.147        -               slow_cold            extracted core                   r21  met
f0_60_corners     <= 2.5 %     0.108        0.889        0.089        -               slow_cold            extracted core                   r21  met
depth_50_corners  >= 30 dB     67.1         51.9         52.3         -               slow_cold            extracted core                   r21  met
depth_60_corners  >= 30 dB     78.6         52.5         56.8         -               slow_cold            extracted core                   r21  met
f0_50_untrimmed   -25 to 25 %  -1.073       -9.425       7.812        -               slow_cold            extracted core                   r21  met (printed)
f0_60_untrimmed   -25 to 25 %  -1.070       -9.440       7.903        -               slow_cold            extracted core                   r21  met (printed)
passband_50       <= 1 dB      0.44         0.43         0.44         -               fast_hot             extracted core                   r21  met
psrr_50           >= 36 dB     -            -            -            63.2 to 65.0    sample 9             extracted core                   r21  met
psrr_60           >= 36 dB     -            -            -            63.3 to 65.0    sample 9             extracted core                   r21  met
psrr_50_corners   >= 36 dB     64.4         65.4         59.9         -               fast_hot             extracted core                   r21  met
psrr_60_corners   >= 36 dB     64.4         65.4         60.6         -               fast_hot             extracted core                   r21  met
psrr_100k         >= 20 dB     70.1         71.4         68.8         -               fast_hot             extracted core                   r21  met (stretch)
noise_50          <= 50 uVrms  42.7         41.2         47.7         -               fast_hot             extracted core, .noise estimate  r21  met
noise_60          <= 50 uVrms  42.7         41.1         47.7         -               fast_hot             extracted core, .noise estimate  r21  met
power             <= 1 uW      0.274        -            -            -               tt                   extracted core                   r21  met
function_typ      >= 20 dB     28.7         -            -            -               tt                   extracted core                   r21  met
function          >= 16 dB     28.7         47.8         34.7         -               tt                   extracted core                   r21  met
buffer_pm         >= 50 deg    72.3 / 72.3  76.6 / 76.6  69.5 / 69.5  -               fast_hot cload=0.2p  schematic                        r21  met
startup           <= 200 ms    1.50         1.50         1.50         -               tt                   extracted core                   r21  met
sndr              >= 32 dB     42.4         42.7         41.6         -               fast_hot             model                            r21  met
model_f0          <= 2 %       0.208        0.144        0.300        -               fast_hot             model                            r21  met
logic_bench       <= 0         0            -            -            -               tt                   RTL                              r21  met
logic_reset       <= 0         0            -            -            -               tt                   RTL                              r21  met
flow_drc          <= 0         0            -            -            -               tt                   stock flow                       r21  met
flow_setup        >= 0 ns      1087         -            -            -               tt                   stock flow                       r21  met
flow_hold         >= 0 ns      907          -            -            -               tt                   stock flow                       r21  met
================  ===========  ===========  ===========  ===========  ==============  ===================  ===============================  ===  =============

.. end table spec

The run's verdict for signoff/hoonel.toml is SIGNOFF OPEN. Every row of the specification is met. Of the project's own rows (section 5.4) only ctrl_reset_bbm is missed, and it is listed in signoff/pending.

The depth_50 and depth_60 rows and the f0 rows hold the trim search's fit of the notch, not the lowest point of the AC grid. The function rows are the 10 Hz tone gain over the 50 Hz interferer gain, fitted to the end-of-track samples of v(samp) from 60 to 160 ms.

5.3 Mismatch samples
~~~~~~~~~~~~~~~~~~~~

The rows judged on the mismatch samples read as follows at each seed, with the code that the trim bench found at 27 C.

.. begin table samples, generated by scripts/results_table.py from the run folder; edit the script, not the table

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
row        1      2      3      4      5      6      7      8      9      10
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
trim code  14     17     14     16     18     12     16     19     12     12
depth_50   85.9   67.5   67.9   65.9   62.3   90.3   61.9   73.1   73.4   73.6
depth_60   67.8   78.5   62.8   75.8   67.4   69.8   66.7   65.5   75.6   64.8
f0_50      0.118  0.204  0.294  0.388  0.212  0.039  0.046  0.155  0.030  0.042
f0_60      0.304  0.365  0.433  0.267  0.362  0.219  0.043  0.403  0.045  0.105
psrr_50    63.5   64.8   64.6   63.8   63.9   63.7   63.7   65.0   63.2   63.5
psrr_60    63.6   64.8   64.7   63.8   63.9   63.8   63.7   65.0   63.3   63.5
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. end table samples

5.4 Own rows
~~~~~~~~~~~~

signoff/hoonel.toml adds the rows below for the trim range, the bias chain, the OTA's folding nodes, Cff, the controller's views and resets, the buffer's recovery from the sampler's kick and the rppd noise check of .noise.

.. begin table own, generated by scripts/results_table.py from the run folder; edit the script, not the table

==================  ===========  =========  =========  =========  ============  =========  ===============================  ===  ========================
row                 limit        tt         slow_cold  fast_hot   samples 1-10  worst at   source                           run  status
==================  ===========  =========  =========  =========  ============  =========  ===============================  ===  ========================
trim_span_low       <= 0.856     0.8541     0.8543     0.8535     -             slow_cold  extracted core                   r21  met
trim_span_high      >= 1.149     1.156      1.155      1.156      -             slow_cold  extracted core                   r21  met
dac_monotonic       >= 0         0.9967     0.9951     0.9866     -             fast_hot   schematic                        r21  met
dac_step            <= 1.5       1.005      1.003      1.002      -             tt         schematic                        r21  met
bias_drift          <= 0.5 %     0.030      0.081      0.215      -             fast_hot   schematic                        r21  met
ota_fold_x          <= 10 mV     2.86       0.32       3.83       -             fast_hot   extracted core                   r21  met
ota_fold_y          <= 10 mV     1.64       5.99       0.50       -             slow_cold  extracted core                   r21  met
cff_offset          <= 0.1 pF    0.04       -          -          -             tt         extracted core                   r21  met
trim_monotonic      >= 1         1          1          1          -             tt         extracted core                   r21  met
func_view_n2        >= 0.95 V    1.2        1.08       1.32       -             slow_cold  extracted core                   r21  met
startup_view_n2     >= 0.95 V    1.2        1.08       1.32       -             slow_cold  extracted core                   r21  met
func_view_vin       <= 0.1 V     6.82e-08   4.55e-09   2.7e-06    -             fast_hot   extracted core                   r21  met
noise_rppd_low      >= 0.9       1          1          1          -             tt         extracted core, .noise estimate  r21  met
noise_rppd_high     <= 1.1       1          1          1          -             tt         extracted core, .noise estimate  r21  met
views_follow        <= 5 mV      0.29       0.26       3.40       -             fast_hot   extracted core                   r21  met
views_distinct      >= 0 mV      6.15       5.14       4.55       -             fast_hot   extracted core                   r21  met
views_replica       <= 0.05      1.454e-05  1.524e-06  7.993e-05  -             fast_hot   extracted core                   r21  met
views_bbm           >= 0 ns      200987     200992     200991     -             tt         extracted core                   r21  met
buffer_kick         10 to 20 mV  14.28      14.29      13.97      -             fast_hot   schematic                        r21  met
buffer_settle       <= 500 us    165.4      199.4      134.1      -             slow_cold  schematic                        r21  met
buffer_track_error  <= 1 mV      0.0043     0.02       0.0006     -             slow_cold  schematic                        r21  met
ctrl_reset_normal   <= 100 ns    1          2          1          -             slow_cold  schematic                        r21  met
ctrl_reset_bbm      >= 0 ns      0.019      0.14       -0.063     -             fast_hot   schematic                        r21  missed (signoff/pending)
ctrl_reset_stray    <= 0.1       0.002566   0.00214    0.003289   -             fast_hot   schematic                        r21  met
==================  ===========  =========  =========  =========  ============  =========  ===============================  ===  ========================

.. end table own

views_bbm is in ns, so the 200987 ns at tt is a gap of 0.2 ms between the old view's switch letting go and the new one driven. The rppd low-pass isolates the ADC sampler from the buffer's loop, because the loop closes at the drive node ahead of the 1 MOhm, so buffer_pm is the same with 0.2 pF and 2.2 pF on out.

5.5 Drawn blocks
~~~~~~~~~~~~~~~~

hoonel_ota and hoonel_caps have configurations of their own, signoff/hoonel_ota.toml and signoff/hoonel_caps.toml, whose rows are listed below.

.. begin table blocks, generated by scripts/results_table.py from the run folder; edit the script, not the table

=============  ==========  ========  =====  =========  ========  =========  ===  ======
configuration  row         limit     tt     slow_cold  fast_hot  source     run  status
=============  ==========  ========  =====  =========  ========  =========  ===  ======
hoonel_caps    caps_ratio  <= 0.5 %  0.027  0.025      0.030     extracted  r21  met
hoonel_ota     ota_gain    >= 60 dB  86.8   77.6       74.6      extracted  r21  met
=============  ==========  ========  =====  =========  ========  =========  ===  ======

.. end table blocks

In run r21 hoonel_ota passes DRC with no violation and LVS with 210 devices and 8 ports matched, and its verdict is SIGNOFF PASS. hoonel_caps passes LVS with 49 devices and 4 ports matched and catches its planted fault caps_unit_swap (caps_ratio 4.32 % at slow_cold), and its verdict is SIGNOFF OPEN. The open item is the kit's recommended rule MIM.gR, a chip total of 174800 um2 of MIM against 284997.5 um2 in the drawn array, which is listed in signoff/pending (doc/notes/caps-mim-area.md).

The planted fault buffer_bias_ten_units of signoff/hoonel.toml (XN0b and XN0a of the bias chain ten times as wide) is caught by the power row, with 1.766 uW at tt against the 1 uW limit.

6. Curves
---------

The curves below are drawn by scripts/plots.py from the data files of the benches of run r21 at the three corners. They come from the extracted core (hoonel_ota and hoonel_caps extracted, the other blocks schematic), at the code that each bench's trim search found at 27 C for its corner.

6.1 Notch
~~~~~~~~~

.. figure:: plots/notch.png
   :width: 100%

   Trimmed notch at out, 50 Hz and 60 Hz settings (trim bench, trimmed_50.dat and trimmed_60.dat, run r21, extracted core). The legend gives the code and the trim search's fit of f0 and depth. The AC grid has 100 points a decade, so the drawn minimum is shallower than the fitted depth.

Over 0.5 to 25 Hz and 120 to 250 Hz the gain stays within 0.44 dB of the 1 Hz gain at every corner (row passband_50).

6.2 Whole circuit in transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/transient.png
   :width: 100%

   v(samp) at the ADC sampler with a 10 mV 10 Hz tone and a 10 mV 50 Hz interferer (peak), from the operating point (func bench, func.dat, run r21, extracted core). The upper plot holds the end-of-track samples at the three corners, the lower one two sampler periods of the record at tt.

6.3 Noise
~~~~~~~~~

.. figure:: plots/noise.png
   :width: 100%

   Output noise density at out from .noise with the ADC sampler attached, both settings (noise bench, noise50_noise.dat and noise60_noise.dat, run r21, extracted core). The legend gives the estimate of rows noise_50 and noise_60.

The density peaks near f0, where the loop's own noise is shaped by the Q = 2 band-pass, and the sampler folds the density above 500 Hz into the band. fast_hot is the worst corner (47.7 uVrms at both settings).

The shares of the folded 50 Hz estimate by cause are listed below, from `make noise-breakdown` on the tree of commit 875ca98 (extracted core, outside CI, doc/notes/noise-breakdown.md), in uV².

==============================  ======  ===========  ===============
cause                           kind    tt, code 16  fast_hot, code 8
==============================  ======  ===========  ===============
input pair, x3 path             white   523.1        658.7
mirror stack diodes             flicker 330.9        361.4
mirror stack diodes             white   221.9        285.9
PMOS load mirror                white   106.2        141.6
PMOS load mirror                flicker 112.5        128.5
mirror stack outputs            flicker 111.0        124.2
mirror stack outputs            white   74.7         99.0
buffer                          white   97.2         139.8
buffer                          flicker 71.0         77.1
input pair, x1 path             white   58.5         75.5
input pair, x3 path             flicker 66.8         70.8
buffer low-pass rppd            white   32.6         41.4
sampler reset switch (fixture)  flicker below 0.1 %  48.5
folded total                            1825.3       2278.6
==============================  ======  ===========  ===============

The loop's white noise (pair, stacks and load) is about 55 % of the total and scales with 1/C. The PMOS channels read 1.85 times 2qI because the kit's lv PMOS card sets fnto = 1.85, which no sizing changes. Cutting the rest at its causes did not let the array shrink below 24 units a capacitor at 45 uVrms (doc/notes/noise-array.md).

6.4 Supply rejection
~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/rejection.png
   :width: 100%

   1 Hz signal gain over the gain from vdd (left) and from vcm (right) to out, 1 Hz to 200 kHz, both settings (psrr bench, psrr50_*.dat and psrr60_*.dat, run r21, extracted core). The dashed line is the 36 dB limit of the psrr rows at 50 and 60 Hz.

The supply rejection is lowest near f0, 59.9 dB at fast_hot and 50 Hz. vcm reaches out at about 0 dB up to 1 kHz, which is why the port table asks for a vcm with 40 dB less mains ripple than vdd.

7. Layout
---------

The drawn core is hoonel_ota and hoonel_caps, each built by `make layout` from its Magic script into build/layout. The view below is KLayout's rendering of those GDS files with the kit's layer properties.

.. figure:: plots/layout.png
   :width: 100%

   hoonel_ota (left) and hoonel_caps (right) from build/layout, built by make layout at commit eee4b89. The drawing is the same as the one that run r21 extracted.

signoff reads 3093.2 um2 for hoonel_ota and 456000 um2 for hoonel_caps in run r21. The project's rule script (`make rules`, LU.b and the wide-metal spacing) found no violation in either in the same run.

8. Real-number model
--------------------

The real-number SystemVerilog model of the biquad and buffer (model/hoonel_model.sv) runs in Icarus with a 10 us step. The model bench fits it at each corner to block runs of the extracted core at the trimmed code and the corner's temperature, and compares its notch with the whole circuit's AC notch at the same code and temperature. In run r21 sndr reads 42.4, 42.7 and 41.6 dB and model_f0 0.208, 0.144 and 0.300 % at tt, slow_cold and fast_hot (section 5). The model's equations, its fits and its long records (SNDR against amplitude and a 32 s spectrum, outside CI) are described in doc/model.rst.

9. Controller flow
------------------

hoonel_ctrl goes from the same SystemVerilog through the kit's stock OpenROAD flow for sg13g2_stdcell (flow/run.sh), with the slow and fast corners and a 5 % derate on the tester's strobe and rst_n edges. In run r21 the routed block has no routing violation, and its worst setup and hold slacks are 1087 and 907 ns (rst_n recovery and removal). The flow script, its constraints and its results are described in doc/flow.rst.

10. Departures from the plan
----------------------------

The trim law is (88 + code)/103 with code 15 nominal instead of (97 + code)/111 with code 14. With capacitance -10 %, slope factor -3 % and mirror +2 %, f0 is 16.8 % high, which code 0 of the old law could not reach.

C1 and C2 are 197 pF each (24 units) instead of 148 pF, because the loop's noise is 1.5 times the 6n(2Q + 1)kT/C of the plan and 148 pF gave 52.3 uVrms at fast_hot. The array then exceeds the kit's recommended chip total of MIM area (MIM.gR), which stays open in signoff/pending (doc/notes/caps-mim-area.md).

The bias chain was rebuilt (doc/bias_chain.rst). Its reference and DAC run at 10 nA a branch, every DAC unit conducts in every code and is steered to the sum or to vss, and the switches close at a replica rail, so no switch's gate or leakage current reaches a summing node. The unit OTA has a junction replica on cs that gives back the input drains' junction leakage into the well, and its cascodes are stacks of short devices, so their Vgs stays above 4 UT at ff 70 C.

The recycling mirrors are stacks of 24 short devices (1.4 um2 of gate) instead of 13 um2 long devices, because long lv NMOS devices have a very low threshold, and Cff is 1.54 pF, set by a depth sweep of the extracted core at tt.

The psrr and noise benches run the trim search first and measure at the code found for their corner and seed.

The ADC sampler of the fixture has switches sized for its 1 kS/s rate (about 60 kOhm), which settle the 2 pF in about 1 us; wider switches only turn the charge sharing into a 10 ns event that costs a fifth of the transient time. startup and power set reltol 3e-4 and func 1e-3; func records 160 ms with its window from 60 ms and runs the sampler's holds and resets from 50 ms, and startup records 12 ms and power 10 ms (doc/notes/signoff-time.md).

The plan holds the integrators during reset and wake-up. hoonel_settle holds them from power-up until the bias chain has run its timer out and ignores rst_n, because a timer reset by rst_n needs an lv NMOS on the timer node that leaks more than the timer current at ff, because a hold after every reset release would clamp a loop that has already settled, and because the AC benches and the production trim hold rst_n low, where a hold during reset would short the filter (doc/design_review.rst, section 5).

The start-up and power decks start from the all-off state of a supply ramp, in which the reference current, vcm, every pin and the sampler clocks come up with the supply, so the operating point at t = 0 needs no search. The supply source has a corner every 1 us in the ramp and every 2 us up to 1 ms, because larger steps stopped the slow_cold start-up with 'timestep too small' while the bias chain's cascode gates came up (doc/notes/startup-ramp-step.md, doc/notes/signoff-time.md).

.. ==============================================================================
.. crossings.rst    Hoonel results at the crossing corners
.. ==============================================================================

Hoonel at the crossing corners
==============================

1. Corners and run
------------------

The sign-off corners move process, supply, temperature and passives together. The crossings below are the combinations that the specification's ranges allow and that the sign-off corners do not reach. They are defined in crossings/hoonel_crossings.toml, which includes signoff/hoonel.toml and adds only corners.

=========================== ========== ====== ====== ==========
corner                      MOS        vdd    temp   passives
=========================== ========== ====== ====== ==========
ss_hot_low                  ss         1.08 V 70 C   wcs
ff_hot_low                  ff         1.08 V 70 C   bcs
ff_cold_high                ff         1.32 V 0 C    bcs
ss_fastpassives_cold_low    ss         1.08 V 0 C    bcs
ff_slowpassives_hot_high    ff         1.32 V 70 C   wcs
=========================== ========== ====== ====== ==========

`make crossings` runs crossings/run.sh, which runs each block's shortest bench once at every crossing with `signoff sim` (dac for hoonel_bias, ota_op for the unit OTA in the biquad, stab for the buffer, views for the controller, multiplexer and buffer, trim for the whole notch). The figures below come from one such run on commit 401293a (a clean worktree, `CROSSINGS_JOBS=2 bash crossings/run.sh`, 25 runs, 2026-12-25). hoonel_ota and hoonel_caps were simulated extracted (capacitance only), the other blocks as schematic transistors. The rows of signoff/hoonel.toml that each bench carries were judged at every crossing, and all 110 of them were met. The func, noise, psrr, power and startup benches were not run at the crossings.

2. Notch (trim bench)
---------------------

The trim search runs at 27 C on the crossing's process and supply, and the trimmed notch is measured at the crossing's temperature.

=========================== ====== ========= ========= ======== ======== ========= ========= ==========
corner                      code   untrimmed f0 err 50 f0 err 60 depth 50 depth 60 passband  span
=========================== ====== ========= ========= ======== ======== ========= ========= ==========
ss_hot_low                  26     -9.33 %   0.02 %    0.15 %   50.8 dB  51.6 dB   0.44 dB   0.854-1.155
ff_hot_low                  6      +9.21 %   1.44 %    1.29 %   52.1 dB  56.5 dB   0.47 dB   0.854-1.156
ff_cold_high                6      +9.52 %   0.79 %    0.88 %   63.5 dB  58.0 dB   0.43 dB   0.854-1.156
ss_fastpassives_cold_low    5      +10.68 %  0.61 %    0.59 %   72.8 dB  67.1 dB   0.43 dB   0.854-1.155
ff_slowpassives_hot_high    27     -10.28 %  0.14 %    0.08 %   46.9 dB  48.6 dB   0.44 dB   0.854-1.156
=========================== ====== ========= ========= ======== ======== ========= ========= ==========

The largest frequency error is at ff_hot_low (1.44 % of the 2.5 % limit): the trim at 27 C and 1.08 V leaves the drift of the fast corner from 27 to 70 C. Every trim search was monotonic and took four sweeps.

3. Blocks
---------

The bias chain alone (dac bench, all 32 codes at the corner's temperature, and 0, 27 and 70 C at code 15) and the folding nodes of one OTA in the biquad (ota_op bench) read as follows.

=========================== ============= ============= =========== ========== ============ ============
corner                      smallest step largest step  tail drift  tail, c15  nx - na      ny - nb
=========================== ============= ============= =========== ========== ============ ============
ss_hot_low                  0.996         1.002         0.09 %      1.120 nA   0.13 mV      4.38 mV
ff_hot_low                  0.986         0.994         0.22 %      1.116 nA   3.59 mV      0.13 mV
ff_cold_high                0.993         1.006         0.34 %      0.889 nA   4.06 mV      0.20 mV
ss_fastpassives_cold_low    0.995         1.004         0.09 %      0.890 nA   0.32 mV      5.99 mV
ff_slowpassives_hot_high    0.986         0.994         0.34 %      1.120 nA   3.86 mV      0.48 mV
=========================== ============= ============= =========== ========== ============ ============

The steps are given relative to the design step, and the tail drift is the largest move of the tail current over Iref at code 15 from its 27 C value.

The buffer's loop (stab bench) at both sampler loads:

=========================== ========= ============ ===================
corner                      UGF       phase margin loop gain at 50 Hz
=========================== ========= ============ ===================
ss_hot_low                  83.9 kHz  76.9 deg     64.8 dB
ff_hot_low                  90.4 kHz  69.4 deg     65.0 dB
ff_cold_high                91.5 kHz  68.9 deg     66.2 dB
ss_fastpassives_cold_low    95.5 kHz  70.8 deg     66.4 dB
ff_slowpassives_hot_high    80.9 kHz  74.9 deg     64.1 dB
=========================== ========= ============ ===================

The phase margin is given at the 0.2 pF load; at 2.2 pF it reads within 0.1 degree of it.

4. Test mode (views bench)
--------------------------

The views bench steps NORMAL, BYPASS, BANDPASS, REPLICA and NORMAL through the mapped controller, the multiplexer and the buffer. The follow error is the largest difference between out and the view's own node, the discrimination the smallest margin of the nearest wrong node over it.

=========================== ============ ============== ============ ===========
corner                      follow error discrimination irep on atb  bbm gap
=========================== ============ ============== ============ ===========
ss_hot_low                  0.34 mV      5.81 mV        1.121 nA     0.20 ms
ff_hot_low                  3.52 mV      4.39 mV        1.116 nA     0.20 ms
ff_cold_high                0.35 mV      6.61 mV        0.889 nA     0.20 ms
ss_fastpassives_cold_low    0.37 mV      5.94 mV        0.891 nA     0.20 ms
ff_slowpassives_hot_high    4.21 mV      1.58 mV        1.121 nA     0.20 ms
=========================== ============ ============== ============ ===========

The follow error is largest at the two hot fast corners. At ff_slowpassives_hot_high it comes within 0.8 mV of the 5 mV limit of views_follow; its discrimination (1.58 mV) is the smallest of all corners. irep leaks under 0.2 pA onto atb outside REPLICA.

5. Run times
------------

With two runs at a time on the 8-core machine, the trim bench took 262 to 303 s at four crossings and 736 s at ff_hot_low, where the first attempt at the starting operating point at 70 C (noopiter) failed after about 8 minutes and the plain attempt converged in 18 s. views took 203 to 235 s, ota_op 23 to 30 s, dac 13 to 37 s and stab about 1 s.

.. ==============================================================================
.. model.rst    Hoonel real-number model of the biquad and buffer
.. ==============================================================================

Hoonel real-number model
========================

1. Design
---------

model/hoonel_model.sv is a real-number SystemVerilog model of the notch biquad, its band-pass tap, the output buffer and the 1 kS/s ADC sampler. It is written as the circuit's equations, and every parameter is fitted to block runs of the transistors at the corner where it is used. It runs in Icarus Verilog (iverilog -g2012) with a fixed step of 10 us. Its testbench, model/hoonel_model_tb.sv, drives vin with a tone and an interferer or with a Gaussian pulse, and writes vin and the sampler's held value at the end of every track phase.

The model holds the following parts.

* The two integrators: C1 at n1 and C2 from n2 to vin, with Cff from vin to n1 and the small coupling C12 from n1 to n2. Each OTA pin adds its capacitance and conductance to its node.
* Seven unit OTAs: g2 (two units, vin - n2 into n1), g1 (two units, n1 into n2), gQ, and the tap units gb and gL. Each is the large-signal tanh transfer of its input with the fitted transconductance, linear range and offset, an output conductance, and its excess phase as a first-order lag.
* The band-pass tap nbp, loaded by gL.
* The buffer as its closed-loop response: a lag at the drive node, then the rppd resistor into the cap_cmim low-pass at out.
* The ADC sampler of the fixture: the 2 pF capacitor comes back from reset at vss, shares charge with out at every track start, tracks for 0.5 ms and holds at the end of track.
* Noise: each OTA's input-referred white and flicker noise, the buffer's input-referred noise (rppd included) and the kT/C of the sampling capacitor at each sample. A seed fixes every draw.

The model samples and does not quantize, because the ADC's quantizer is not part of Hoonel.

2. Equations
------------

Each unit OTA gives the output current below, where vd is the voltage between its inputs. Its transconductance part reaches the node through a lag of tau, and its output conductance does not.

::

   i_unit = gm Vl tanh((vd - vos) / Vl)
   tau di/dt = i_unit - i

The inputs are vd = vin - n2 for g2 and gb, n1 - vcm for g1, vcm - n2 for gQ and vcm - nbp for gL. The node equations are

::

   CN1 dn1/dt - C12 dn2/dt = i_g2a + i_g2b - GN1 (n1 - vcm) + e1 + Cff dvin/dt
   CN2 dn2/dt - C12 dn1/dt = i_g1a + i_g1b + i_gQ - GN2 (n2 - vcm) + e2 + C2 dvin/dt
   CNBP dnbp/dt            = i_gb + i_gL - GNBP (nbp - vcm) + e3

   CN1  = C1 + Cff + C12 + 2 Cout + 2 Cin       GN1  = 2 go + 2 gin
   CN2  = C2 + C12 + Cp2 + 3 Cout + 4 Cin       GN2  = 3 go + 4 gin
   CNBP = 20 fF + 2 Cout + Cin                  GNBP = 2 go + gin

where e1, e2 and e3 are the noise currents gm e(t) of the two, three and two units on each node, and Cp2 is the capacitance of n2 to ground in hoonel_caps. The buffer and sampler follow as

::

   tau_b d(drive)/dt = A0 (n2 + vos_b + e_b) - drive
   (Clp + Cs) dout/dt = (drive - out) / R          in track
   Clp dout/dt        = (drive - out) / R          in hold
   out  <- out Clp / (Clp + Cs)                    at every track start, Cs from vss
   sample = out + sqrt(k T / Cs) N(0, 1)           at every end of track

The noise densities are S(f) = white + flicker / f. The white part is drawn every 50 us and held, with variance white / (2 x 50 us). The flicker part is the sum of ten first-order sections, two a decade from 0.05 Hz, each of variance flicker x ln(sqrt(10)), which sums to flicker / f between their corners.

n1 and n2 take forward Euler steps, with the 2 x 2 capacitance system solved at every step. The lags and nbp take backward Euler steps, so each lag keeps its delay tau at low frequency and nbp stays stable although CNBP / gm is near one step. The buffer low-pass takes exact exponential steps. At tt the model's notch frequency moved by 1.5e-7 of itself and its SNDR without noise by 0.01 dB when the step was cut from 10 us to 2.5 us (scratch runs on the tt parameter file of section 5).

3. Parameters
-------------

benches/model.py writes the fitted parameters as hoonel_model_parameters.svh in its run folder, which the model includes. The fits are product code in hoonel_tester.model (fit.py, spectrum.py). The block decks are benches/model_ota_buffer.sp (hoonel_bias at the trimmed code with one unit OTA and the buffer) and benches/model_caps.sp (hoonel_caps and the fixture's sampling capacitor). Each parameter, its block run and its fit are listed below.

================= =============================================== ==========================================================
parameter         block run                                       fit
================= =============================================== ==========================================================
OTA_GM            DC sweep of vd, output held at 0.45 V, in two   slope at the zero crossing, from a cubic through the points
                  halves from vd = 0 to -0.3 and +0.3 V           within 10 mV of it
OTA_VL            the same sweep                                  least squares of gm Vl tanh over the sweep, with an rms
                                                                  residual under 10 % of gm Vl
OTA_OFFSET        the same sweep                                  input at the zero crossing
OTA_TAU           AC into inp, inn and out at AC ground           -arg(Y21) / (2 pi 50 Hz)
OTA_CIN, OTA_GIN  the same AC, current of the inp source          admittance at 50 Hz
OTA_GO, OTA_COUT  AC into out, inputs at AC ground                real part at 1 Hz, imaginary part at 50 Hz
OTA_WHITE,        .noise, output through a noiseless 10 MOhm      white + flicker/f to the input-referred density,
OTA_FLICKER       to 0.45 V                                       relative least squares over 0.1 Hz to 1 kHz
C1, C2, CFF,      AC at 50 Hz of hoonel_caps, every port held     Maxwell matrix, one port driven at a time
C12, CP2          at 0.45 V
CSAMPLE           AC at 50 Hz of a 36.5 um square cap_cmim        imaginary part of the current
BUF_GAIN, BUF_TAU AC of the buffer into in, sampler in track      drive over in at 1 Hz, and the median of
                                                                  tan(-phase)/(2 pi f) over 100 Hz to 3 kHz
BUF_R, BUF_C      AC current into out                             1/Re(Y) and Im(Y)/(2 pi f) - CSAMPLE at 100 Hz
BUF_OFFSET        operating point                                 out - in
BUF_WHITE,        .noise of the buffer, rppd included             as for the OTA
BUF_FLICKER
KELVIN            the temperature of the fit
================= =============================================== ==========================================================

The sampler switches are a 60 kOhm resistor in the buffer deck. A fit that cannot run raises, and so does a missing, empty or garbled run file, a transfer that crosses zero more or less than once, a linear range at the end of its search, a transconductance that leads, a buffer gain outside 0.9 to 1.1 and a capacitance matrix that is not symmetric and positive.

The fitted values at the three corners are listed below (model bench runs of section 5). Each corner is fitted once, at its own temperature, and that fit gives both figures.

======================== ========= ========= =========
figure                   tt        slow_cold fast_hot
                         27 C      0 C       70 C
======================== ========= ========= =========
trimmed code             16        26        8
gm (nS)                  31.28     34.73     28.28
linear range Vl (mV)     95.15     84.03     105.21
go (pS)                  1.42      4.53      5.15
tau (us)                 13.07     11.04     14.04
C1 (pF)                  198.14    217.84    178.46
C2 (pF)                  197.90    217.59    178.22
Cff (pF)                 1.555     1.709     1.401
output pole (Hz)         2584      2143      3166
======================== ========= ========= =========

At tt the inputs load their nodes with 0.131 pF and 5.2 pS each, and an output with 14.7 fF and 1.42 pS. The inputs' gate conductance therefore loads n1 and n2 more than the outputs do. The input-referred OTA noise is 2.28 uV/sqrt(Hz) white with a flicker term of 1.15e-10 V2, which alone is 10.7 uV/sqrt(Hz) at 1 Hz. The buffer's is 0.25 uV/sqrt(Hz) white with 1.0e-11 V2.

4. Model bench
--------------

The bench model of signoff/hoonel.toml runs benches/model.py once a corner. It takes these steps.

1. The trim search at 27 C on the corner's process and supply (hoonel_bench.trim_at_27c), then the whole-circuit AC sweep at out of the chosen code at the corner's temperature, whose notch fit gives the transistors' notch frequency. At tt the trim search's sweep of that code is the same run.
2. The block decks at the corner's temperature and at that code, the fit, and the model's own notch: a 1 mV Gaussian pulse of 2 ms at 0.35 s, 2000 sampler values from 0.3 s, and the notch_frequency_hz fit of DFT(sample) over DFT(vin) between 2 and 200 Hz. f0_agree_pct is the model's notch against the transistors' in percent.
3. A run of the same model with a 20 mVpp 10 Hz tone and a 20 mVpp 50 Hz interferer with every noise source on (seed 1). sndr_db is the tone power over every other bin from 0.5 to 250 Hz of the 2000 sampler values after 0.5 s, with the 50 Hz bin and DC excluded. The record is coherent, so the window is rectangular.

The bench output says before each group of figures whether it comes from the transistors, from the block runs or from the model.

5. Results
----------

The figures of the model bench at each corner are listed below. They come from `signoff sim signoff/hoonel.toml model --corner CORNER --samples 0 -j 1` on the working tree of commit 5b39eb7 with the corner comparison of section 4 (tt on the tree before that change, where the procedure at 27 C is the same), 2026-12-25, with hoonel_ota and hoonel_caps extracted (capacitance only) and the other blocks schematic. sndr_db and f0_model_hz come from the model, and f0_transistors_hz from the transistors. The slow_cold and fast_hot runs shared the machine with a whole sign-off, so their times are wall times on a loaded machine with the CPU time beside them.

===================== ========= =============== =============== ==========
figure                tt        slow_cold       fast_hot        limit
===================== ========= =============== =============== ==========
trim_code             16        26              8
f0_transistors_hz     49.970    50.476          50.119
f0_model_hz           50.049    50.535          50.224
f0_agree_pct          0.159     0.117           0.210           <= 2
sndr_db               42.40     42.72           41.59           >= 32
run time              1 min 56  5 min 22 (4:22) 3 min 55 (3:00) 5 min
===================== ========= =============== =============== ==========

Both rows are met at every corner. The trim search takes most of each run. At slow_cold its first starting deck spends about 55 s in source stepping before gmin stepping finds the start (doc/notes/signoff-time.md), which is why that corner is the slowest.

6. Long records
---------------

`make model-long` (mk/model.mk) runs the model bench at tt into build/model/fit, then model/long_records.py on its 27 C parameter file. It sweeps the tone and the interferer together from 2 to 400 mVpp each, with and without noise, and records 32 s (32000 sampler values, 31.25 mHz bins) at 20 mVpp. CI does not run it. The figures below come from one such run on the tree of section 5 (`make model-long`, 7 min, 2026-12-25), on the model fitted at tt.

The amplitude sweep gave the following figures.

======================= ================ =================== ================
tone and hum, each      SNDR with noise  SNDR without noise  tone out
======================= ================ =================== ================
2 mVpp                  22.62 dB         95.28 dB            0.703 mVrms
5 mVpp                  30.59 dB         79.37 dB            1.758 mVrms
10 mVpp                 36.61 dB         67.33 dB            3.515 mVrms
20 mVpp                 42.40 dB         55.32 dB            7.031 mVrms
50 mVpp                 39.28 dB         39.65 dB            17.568 mVrms
100 mVpp                28.55 dB         28.57 dB            35.107 mVrms
200 mVpp                20.00 dB         20.00 dB            70.443 mVrms
400 mVpp                16.56 dB         16.56 dB            141.905 mVrms
======================= ================ =================== ================

With noise, SNDR grows by 6 dB a doubling up to 20 mVpp, where it peaks at 42.4 dB, and then falls as distortion takes over. Without noise it falls by about 12 dB a doubling up to 100 mVpp, the slope of third-order products, and more slowly above, where the transfers saturate. SNDR is below the specification's 32 dB at 5 mVpp and under (noise) and at 100 mVpp and over (distortion). The row is defined at 20 mVpp, where it is met. The model holds no swing limit (section 8), so the figures from 100 mVpp up say only what the tanh transfers do.

The 32 s record gave the following figures.

=============================== ==================
figure                          value
=============================== ==================
sndr_db                         42.16 dB
rest, 0.5 to 250 Hz             54.86 uVrms
density, 0.5 to 2 Hz            8.65 uV/sqrt(Hz)
density, 2 to 8 Hz              4.82 uV/sqrt(Hz)
density, 8 to 30 Hz             3.87 uV/sqrt(Hz)
density, 30 to 120 Hz           4.43 uV/sqrt(Hz)
density, 120 to 250 Hz          2.25 uV/sqrt(Hz)
=============================== ==================

The 32 s SNDR is 0.24 dB under that of the bench's 2 s record. The densities exclude the tone and 50 Hz bins. The five largest lines over the local noise floor are the products of the tone and the interferer at 70 Hz (-60.3 dBc), 90 Hz (-58.1 dBc) and 110 Hz (-62.5 dBc), and the lines at 30 Hz (-66.4 dBc) and 150 Hz (-72.1 dBc), all relative to the tone.

7. Noise and distortion at tt
-----------------------------

The model's SNDR at tt with one source left out at a time is listed below (scratch runs of the tt parameter file of section 5, seed 1, 2000 sampler values, 20 mVpp tone and interferer). The rest is everything in 0.5 to 250 Hz except the tone, DC and 50 Hz.

================================ ========= =============
run                              SNDR      rest
================================ ========= =============
every source                     42.40 dB  53.3 uVrms
OTA flicker left out             43.37 dB  47.7 uVrms
OTA noise left out               45.27 dB  38.3 uVrms
buffer noise left out            42.56 dB  52.3 uVrms
no noise (distortion only)       55.32 dB  12.0 uVrms
================================ ========= =============

In power, the OTAs give about 37 uVrms (24 uVrms of it flicker), the buffer 10 uVrms, distortion 12 uVrms, and the sampler's kT/C most of the remaining 35 uVrms. The kT/C of 2 pF is 45.5 uVrms over 0 to 500 Hz, and half of its power falls in the band. For comparison, the noise bench reads noise_50 = 42.7 uVrms at tt from .noise (sign-off run r13).

8. Limits of the model
----------------------

The model leaves out the following, so none of its figures covers them.

* The amplifier's 100 kOhm output impedance and 1 pF, because vin is driven directly. They divide the input by a smooth factor and do not move the notch zero.
* The transmission gate of the multiplexer and the buffer's input capacitance on n2.
* Input capacitance with both inputs moving. Each input is loaded as if the other sat at AC ground, which overstates the load that the inn inputs of g2 and gb put on n2 (3 x 0.131 pF at tt, on 198 pF).
* Even-order distortion, because the tanh transfer is odd and an offset only shifts it.
* Swing limits of the OTA output and input common mode, and slewing of the buffer. At 100 mVpp and above the amplitude sweep says only what the tanh transfers do.
* Mismatch samples and the 60 Hz setting. The model rows hold at the corners only.

The model's notch is deeper than the transistors' (about 82 dB below its 5 Hz gain in a scratch pulse run at tt, against 67.3 dB for the transistors in sign-off run r13). No row judges the model's depth.

9. Planted fault
----------------

tests/faults/biquad_g1_unit_left_out.patch leaves Xg1b out of hoonel_biquad, so g1 is one unit instead of two, a slip in editing the cell. The model holds two g1 units, as the design does, so the transistors' notch and the model's part and model_f0 fails. It is the [[fault]] biquad_g1_unit_left_out of signoff/hoonel.toml, aimed at spec:model_f0. The model bench on a patched copy of the tree (`patch -p1` on a copy of the tree of section 5, then `signoff sim signoff/hoonel.toml model --corner CORNER --samples 0 -j 1`) gave the figures below. The trim search ends at code 31 at every corner, because one g1 unit puts the untrimmed notch about 30 % low.

===================== ========= ========= =========
figure                tt        slow_cold fast_hot
===================== ========= ========= =========
trim_code             31        31        31
f0_transistors_hz     40.456    37.021    44.135
f0_model_hz           57.279    52.399    62.513
f0_agree_pct          41.58     41.54     41.64
sndr_db               42.63     42.81     41.82
===================== ========= ========= =========

sndr_db still passes, so the fault is caught by f0_agree_pct alone.

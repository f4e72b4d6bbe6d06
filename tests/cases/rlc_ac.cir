rlc_ac.cir    series RLC notch, band-pass and low-pass taps, writes rlc_ac.txt
* ==============================================================================
* rlc_ac.cir    generator of the wrdata test case rlc_ac.txt
* ==============================================================================

* Run in this folder: ngspice -b rlc_ac.cir
* notch at a = (s^2 LC + s Rs C + 1) / (s^2 LC + s (R1 + Rs) C + 1)
* band-pass = v(in) - v(a), low-pass at c, f0 = 1/(2 pi sqrt(L1 C1))

V1  in 0 dc 0 ac 1
R1  in a  1552     $ R1 + Rs = 1580.6 ohm: Q = 2.0007
Rs  a  b  28.6     $ depth 20 log10(1580.6/28.6) = 34.85 dB
L1  b  c  10       $ f0 = 50.3292 Hz with C1
C1  c  0  1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1 1k
let bandpass = v(in) - v(a)
wrdata rlc_ac.txt v(a) bandpass v(c)
.endc
.end

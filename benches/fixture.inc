* ==============================================================================
* fixture.inc    Hoonel bench surroundings: sources, pins and ADC sampler
* ==============================================================================

* bench controls
.param code=15 sel=0 reset_hold=1 ramp=0
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supplies and references
* supply: with ramp=1 a 100 us ramp from 0, with a corner every 1 us so that the
* integrator cannot step across the span where the devices turn on (a 50 us step
* there ended in 'timestep too small' at slow_cold, doc/notes/startup-ramp-step.md);
* the lines between the markers are typed out by benches/scripts/ramp_pwl.py
* ramp_pwl.py begin
Vdd    vdd  0    PWL(
+ 0 {vdd*(1-ramp)} 1u {vdd*(1-ramp*0.99)} 2u {vdd*(1-ramp*0.98)} 3u {vdd*(1-ramp*0.97)} 4u {vdd*(1-ramp*0.96)} 5u {vdd*(1-ramp*0.95)}
+ 6u {vdd*(1-ramp*0.94)} 7u {vdd*(1-ramp*0.93)} 8u {vdd*(1-ramp*0.92)} 9u {vdd*(1-ramp*0.91)} 10u {vdd*(1-ramp*0.90)} 11u {vdd*(1-ramp*0.89)}
+ 12u {vdd*(1-ramp*0.88)} 13u {vdd*(1-ramp*0.87)} 14u {vdd*(1-ramp*0.86)} 15u {vdd*(1-ramp*0.85)} 16u {vdd*(1-ramp*0.84)} 17u {vdd*(1-ramp*0.83)}
+ 18u {vdd*(1-ramp*0.82)} 19u {vdd*(1-ramp*0.81)} 20u {vdd*(1-ramp*0.80)} 21u {vdd*(1-ramp*0.79)} 22u {vdd*(1-ramp*0.78)} 23u {vdd*(1-ramp*0.77)}
+ 24u {vdd*(1-ramp*0.76)} 25u {vdd*(1-ramp*0.75)} 26u {vdd*(1-ramp*0.74)} 27u {vdd*(1-ramp*0.73)} 28u {vdd*(1-ramp*0.72)} 29u {vdd*(1-ramp*0.71)}
+ 30u {vdd*(1-ramp*0.70)} 31u {vdd*(1-ramp*0.69)} 32u {vdd*(1-ramp*0.68)} 33u {vdd*(1-ramp*0.67)} 34u {vdd*(1-ramp*0.66)} 35u {vdd*(1-ramp*0.65)}
+ 36u {vdd*(1-ramp*0.64)} 37u {vdd*(1-ramp*0.63)} 38u {vdd*(1-ramp*0.62)} 39u {vdd*(1-ramp*0.61)} 40u {vdd*(1-ramp*0.60)} 41u {vdd*(1-ramp*0.59)}
+ 42u {vdd*(1-ramp*0.58)} 43u {vdd*(1-ramp*0.57)} 44u {vdd*(1-ramp*0.56)} 45u {vdd*(1-ramp*0.55)} 46u {vdd*(1-ramp*0.54)} 47u {vdd*(1-ramp*0.53)}
+ 48u {vdd*(1-ramp*0.52)} 49u {vdd*(1-ramp*0.51)} 50u {vdd*(1-ramp*0.50)} 51u {vdd*(1-ramp*0.49)} 52u {vdd*(1-ramp*0.48)} 53u {vdd*(1-ramp*0.47)}
+ 54u {vdd*(1-ramp*0.46)} 55u {vdd*(1-ramp*0.45)} 56u {vdd*(1-ramp*0.44)} 57u {vdd*(1-ramp*0.43)} 58u {vdd*(1-ramp*0.42)} 59u {vdd*(1-ramp*0.41)}
+ 60u {vdd*(1-ramp*0.40)} 61u {vdd*(1-ramp*0.39)} 62u {vdd*(1-ramp*0.38)} 63u {vdd*(1-ramp*0.37)} 64u {vdd*(1-ramp*0.36)} 65u {vdd*(1-ramp*0.35)}
+ 66u {vdd*(1-ramp*0.34)} 67u {vdd*(1-ramp*0.33)} 68u {vdd*(1-ramp*0.32)} 69u {vdd*(1-ramp*0.31)} 70u {vdd*(1-ramp*0.30)} 71u {vdd*(1-ramp*0.29)}
+ 72u {vdd*(1-ramp*0.28)} 73u {vdd*(1-ramp*0.27)} 74u {vdd*(1-ramp*0.26)} 75u {vdd*(1-ramp*0.25)} 76u {vdd*(1-ramp*0.24)} 77u {vdd*(1-ramp*0.23)}
+ 78u {vdd*(1-ramp*0.22)} 79u {vdd*(1-ramp*0.21)} 80u {vdd*(1-ramp*0.20)} 81u {vdd*(1-ramp*0.19)} 82u {vdd*(1-ramp*0.18)} 83u {vdd*(1-ramp*0.17)}
+ 84u {vdd*(1-ramp*0.16)} 85u {vdd*(1-ramp*0.15)} 86u {vdd*(1-ramp*0.14)} 87u {vdd*(1-ramp*0.13)} 88u {vdd*(1-ramp*0.12)} 89u {vdd*(1-ramp*0.11)}
+ 90u {vdd*(1-ramp*0.10)} 91u {vdd*(1-ramp*0.09)} 92u {vdd*(1-ramp*0.08)} 93u {vdd*(1-ramp*0.07)} 94u {vdd*(1-ramp*0.06)} 95u {vdd*(1-ramp*0.05)}
+ 96u {vdd*(1-ramp*0.04)} 97u {vdd*(1-ramp*0.03)} 98u {vdd*(1-ramp*0.02)} 99u {vdd*(1-ramp*0.01)} 100u {vdd*(1-ramp*0.00)})
* ramp_pwl.py end
Vcm    cm   0    0.45
Biref  vdd  iref I={10n*(temper+273.15)/300.15}

* amplifier output model: 1 pF and a noiseless 100 kOhm
Csrc   src  0    1p
Rsrc   src  vin  100k noisy=0

* static pins through 1 kOhm
Vt4    t4s  0    {b4*vdd}
Vt3    t3s  0    {b3*vdd}
Vt2    t2s  0    {b2*vdd}
Vt1    t1s  0    {b1*vdd}
Vt0    t0s  0    {b0*vdd}
Vsel   sels 0    {sel*vdd}
Rt4    t4s  trim4 1k
Rt3    t3s  trim3 1k
Rt2    t2s  trim2 1k
Rt1    t1s  trim1 1k
Rt0    t0s  trim0 1k
Rsel   sels sel60 1k

* test-mode pins: reset released after 20 us with 10 ns edges unless held
Vrst   rsts 0    PWL(0 0 20u 0 20.01u {vdd*(1-reset_hold)})
Vstb   stbs 0    0
Rrst   rsts rst_n  1k
Rstb   stbs strobe 1k

* test bus pin held by the tester
Vatb   atb  0    0.6

* ADC sampler: kit transmission gate onto 2 pF, reset to vss between tracks
Vphi   phis  0   PULSE({vdd} 0 0.5m 1u 1u 0.498m 1m)
Vphib  phibs 0   PULSE(0 {vdd} 0.5m 1u 1u 0.498m 1m)
Vrsp   rsps  0   PULSE(0 {vdd} 0.505m 1u 1u 0.488m 1m)
Rphi   phis  phi  1k
Rphib  phibs phib 1k
Rrsp   rsps  rsp  1k
XTn    out  phi  samp  0   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTp    out  phib samp  vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRs    samp rsp  0     0   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCs    samp 0    cap_cmim w=36.5u l=36.5u

* device under test
Xdut   vdd 0 vin cm iref out atb trim4 trim3 trim2 trim1 trim0 sel60 rst_n strobe hoonel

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
Vdd    vdd  0    PWL(0 {vdd*(1-ramp)} 100u {vdd})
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

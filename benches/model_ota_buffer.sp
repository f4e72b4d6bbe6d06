* ==============================================================================
* model_ota_buffer.sp    unit OTA and buffer on the bias chain, model fits
* ==============================================================================

* The deck around this file sets code, sel and the temperature, and includes the
* corner's header and netlist ahead of it.

.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* KLU gives wrong .noise results
.option sparse

* ------------------------------------------------------------------------------
* Supply, reference and trim pins
* ------------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Biref  vdd    iref   I={10n*(temper+273.15)/300.15}
Vcm    cm     0      0.45

Vt4    t4s    0      {b4*vdd}
Vt3    t3s    0      {b3*vdd}
Vt2    t2s    0      {b2*vdd}
Vt1    t1s    0      {b1*vdd}
Vt0    t0s    0      {b0*vdd}
Vsel   sels   0      {sel*vdd}
Rt4    t4s    trim4  1k
Rt3    t3s    trim3  1k
Rt2    t2s    trim2  1k
Rt1    t1s    trim1  1k
Rt0    t0s    trim0  1k
Rsel   sels   sel60  1k

* ------------------------------------------------------------------------------
* Bias chain
* ------------------------------------------------------------------------------

* In the NORMAL view the steering switch of hoonel_tgmux holds irep between
* 0.23 and 0.46 V.
Xbias  iref trim4 trim3 trim2 trim1 trim0 sel60 vbp vcp vcn ibuf irep vdd 0 hoonel_bias
Virep  irep   0      0.3                        $ inside that range

Cw_vbp vbp    vdd    50f                        $ wire loads of hoonel.spice
Cw_vcp vcp    vdd    50f
Cw_vcn vcn    0      50f

* ------------------------------------------------------------------------------
* Unit OTA
* ------------------------------------------------------------------------------

* The inputs sit at vcm -+ vd/2 with an AC source in each, and the output is
* held at vcm through a sense resistor, so i(vout) is the output current. The
* noise analysis raises the resistor to 10 MOhm, far below the output resistance.
Vd     vd     0      dc 0
Ep     pe     cm     vd  0   0.5
En     ne     cm     vd  0  -0.5
Vpa    inp    pe     dc 0 ac 0
Vna    inn    ne     dc 0 ac 0
Xota   inp    inn    out   vbp vcp vcn vdd 0 hoonel_ota
Rsense out    outs   1 noisy=0                  $ drops under 3 nV at the OTA's largest current
Vout   outs   0      dc 0.45 ac 0

* ------------------------------------------------------------------------------
* Output buffer with the sampler in track
* ------------------------------------------------------------------------------

* Iprobe injects a test current for the output impedance.
Vbin   bin    cm     dc 0 ac 0
Xbuf   bin    bout   ibuf  vdd   0   hoonel_buffer
Rtrack bout   samp   60k noisy=0                $ on-resistance of the fixture's sampler switches
XCsamp samp   0      cap_cmim w=36.5u l=36.5u   $ the fixture's 2 pF sampling capacitor
Iprobe 0      bout   dc 0 ac 0

* ==============================================================================
* model_caps.sp    loop and sampler capacitors, model fits
* ==============================================================================

* Every port sits at vcm and is held by its own source, so each column of the
* capacitance matrix is read from the port currents with one port driven.

Vc1    c1     0      dc 0.45 ac 0
Vc2    c2     0      dc 0.45 ac 0
Vcv    cv     0      dc 0.45 ac 0
Xcaps  c1     c2     cv    0     hoonel_caps

* ADC sampler capacitor
Vcs    cs     0      dc 0.45 ac 0
XCs    cs     0      cap_cmim w=36.5u l=36.5u   $ the fixture's 2 pF sampling capacitor

* ==============================================================================
* hoonel_biquad.spice    gm-C notch loop and band-pass tap
* ==============================================================================

.subckt hoonel_biquad vin vcm n1 n2 nbp vbp vcp vcn vdd vss

* g2, vin - n2 into n1, two units
Xg2a  vin  n2   n1   vbp vcp vcn vdd vss hoonel_ota
Xg2b  vin  n2   n1   vbp vcp vcn vdd vss hoonel_ota

* g1, n1 into n2, two units
Xg1a  n1   vcm  n2   vbp vcp vcn vdd vss hoonel_ota
Xg1b  n1   vcm  n2   vbp vcp vcn vdd vss hoonel_ota

* gQ, damping at n2
XgQ   vcm  n2   n2   vbp vcp vcn vdd vss hoonel_ota

* band-pass tap, nbp = vin - n2
Xgb   vin  n2   nbp  vbp vcp vcn vdd vss hoonel_ota
XgL   vcm  nbp  nbp  vbp vcp vcn vdd vss hoonel_ota

* capacitors
Xcaps n1   n2   vin  vss hoonel_caps

* wire loads
Cw_nbp  nbp  vss  20f

.ends hoonel_biquad

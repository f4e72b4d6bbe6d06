hoonel_ota unit OTA open-loop DC gain from replica bias
* ==============================================================================
* ota.sp    unit OTA DC gain with replica bias
* ==============================================================================

.param vdd=1.2
.param vcm=0.45

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/hoonel_nstack.spice
.include ../cells/hoonel_ota.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd    vdd  0    {vdd}
Vss    vss  0    0

* tail diode of 12 unit tails at 1 nA each
Ibias  vbp  vss  12n
XPd    vbp  vbp  vdd  vdd  sg13_lv_pmos w=6u l=40u ng=12 ad=1.02p as=1.02p pd=13.7u ps=13.7u  $ XP1 and XP1s of hoonel_bias at 50 Hz, 12 units of the 0.5u/40u tail

* vcn replica at half a unit current
XPr1a  r1   vbp  vdd  vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two tail units in series, as in hoonel_bias
XPr1b  vcn  vbp  r1   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNrc1  vcn  vcn  x1   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNrc2  x1   vcn  x2   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNrc3  x2   vcn  x3   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNrc4  x3   vcn  nr   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNr1   nr   nr   vss  hoonel_nstack
XNr2   nr   nr   vss  hoonel_nstack

* vcp replica
XNs1   ns   nr   vss  hoonel_nstack
XNs2   ns   nr   vss  hoonel_nstack
XNsc1  vcp  vcn  z1   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNsc2  z1   vcn  z2   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNsc3  z2   vcn  z3   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNsc4  z3   vcn  ns   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XPl    pl   vcp  vdd  vdd  sg13_lv_pmos w=0.4u l=30u ad=0.14p as=0.14p pd=1.48u ps=1.48u
XPlc   vcp  vcp  pl   vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Unit under test
* ------------------------------------------------------------------------------

* The output closes on inn through 1e18 H, so the operating point is a follower
* at vcm while inn stays at AC ground at the measuring frequency.
Vin    src  vss  dc {vcm} ac 1
Rsrc   src  inp  100k
Lfb    out  inn  1e18
Cfb    inn  vss  1
Cload  out  vss  1p

Xota inp inn out vbp vcp vcn vdd vss hoonel_ota

* tail current copy
* The tail sits inside the cell, so a copy of XMt with its drain held at cs
* carries the tail current into Vtail.
Bcs    cs_copy  vss  v=v(xota.cs)
Vtail  tail     cs_copy  0
XPt    tail     vbp  vdd  vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ one unit, the size of XMt

* ------------------------------------------------------------------------------
* Gain
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let ota_tail_na = i(vtail)*1e9
print v(out) v(vbp) v(vcp) v(vcn)
print ota_tail_na
ac dec 10 1m 10
meas ac dc_gain_db find vdb(out) at=1m
.endc

.end

* ==============================================================================
* hoonel_ota.spice    unit recycling folded cascode OTA
* ==============================================================================

.subckt hoonel_ota inp inn out vbp vcp vcn vdd vss

* tail
XMt   cs    vbp  vdd  vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ one unit of the P1 tail diode, 0.74 nA at code 15

* input pair, split for recycling, wells on cs
XM1a  na    inp  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 50 um2 a half: flicker and offset
XM1b  nx    inp  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2a  nb    inn  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2b  ny    inn  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* recycling mirrors 1:3, each unit a hoonel_nstack
XM3a     na     na    vss    hoonel_nstack  $ short-device stack, so the diode stays saturated at 0.2 nA
XM3b1    ny     na    vss    hoonel_nstack  $ three repeated units for the 1:3 ratio
XM3b2    ny     na    vss    hoonel_nstack
XM3b3    ny     na    vss    hoonel_nstack
XM4a     nb     nb    vss    hoonel_nstack
XM4b1    nx     nb    vss    hoonel_nstack
XM4b2    nx     nb    vss    hoonel_nstack
XM4b3    nx     nb    vss    hoonel_nstack

* NMOS cascodes
XM5   nd    vcn  nx   vss  sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ replica sets nx and ny equal to the diode nodes
XM6   out   vcn  ny   vss  sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PMOS cascode mirror load
XM7   np    nd   vdd  vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ same unit as the tail
XM8   nq    nd   vdd  vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9   nd    vcp  np   vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ low-voltage cascode, vcp from the replica
XM10  out   vcp  nq   vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Cw_cs   cs   vdd  2f
Cw_na   na   vss  1f
Cw_nb   nb   vss  1f
Cw_nx   nx   vss  1f
Cw_ny   ny   vss  1f
Cw_nd   nd   vss  1f
Cw_out  out  vss  3f

.ends hoonel_ota

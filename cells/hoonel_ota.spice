* ==============================================================================
* hoonel_ota.spice    unit recycling folded cascode OTA
* ==============================================================================

.subckt hoonel_ota inp inn out vbp vcp vcn vdd vss

* tail
XMt   cs    vbp  vdd  vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ one unit of the P1 tail diode, 0.98 nA at code 15; L = 40u keeps the diode 8 UT above saturation at ff 70 C

* input pair, split for recycling, wells on cs
XM1a  na    inp  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 50 um2 a half: flicker and offset; W/L = 0.5 keeps the pair in weak inversion over the trim range
XM1b  nx    inp  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2a  nb    inn  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2b  ny    inn  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* drain junction replica
* The input drains leak tail current into the well on cs, and the leak grows
* faster with temperature than the PTAT tail. This device's source and drain
* are p+ on cs in a vdd well, so the same kind of junction gives current back to
* cs. Its gate is on cs too, because a gate at vdd put 0.67 V across the
* overlaps and its tunnelling current compressed the trim span at ff 27 C.
XMj   cs    cs   cs   vdd  sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.7u ps=32.7u  $ 1.6 times the input drains' gate edge: also offsets the slope factor's drift at 70 C

* recycling mirrors 1:3, each unit a hoonel_nstack
XM3a     na     na    vss    hoonel_nstack  $ 24 short devices: the diode sits near 175 mV at ff 70 C
XM3b1    ny     na    vss    hoonel_nstack  $ three repeated units for the 1:3 ratio
XM3b2    ny     na    vss    hoonel_nstack
XM3b3    ny     na    vss    hoonel_nstack
XM4a     nb     nb    vss    hoonel_nstack
XM4b1    nx     nb    vss    hoonel_nstack
XM4b2    nx     nb    vss    hoonel_nstack
XM4b3    nx     nb    vss    hoonel_nstack

* NMOS cascodes, four 0.3u/0.13u in series
XM5a  nd    vcn  x1   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ minimum length: Vgs above 4 UT at ff 70 C, so the replica holds nx at na
XM5b  x1    vcn  x2   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM5c  x2    vcn  x3   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM5d  x3    vcn  nx   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM6a  out   vcn  y1   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM6b  y1    vcn  y2   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM6c  y2    vcn  y3   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM6d  y3    vcn  ny   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* PMOS cascode mirror load
XM7   np    nd   vdd  vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ same unit as the tail
XM8   nq    nd   vdd  vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9   nd    vcp  np   vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ low-voltage cascode, vcp from the replica
XM10  out   vcp  nq   vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends hoonel_ota

* ==============================================================================
* hoonel_ota.spice    unit recycling folded cascode OTA
* ==============================================================================

.subckt hoonel_ota inp inn out vbp vcp vcn vdd vss

* tail
XMt   cs    vbp  vdd  vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ one bias unit: 0.78 nA at the P1 density

* input pair, split for recycling, wells on cs
XM1a  na    inp  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ 50 um2 a half: flicker and offset
XM1b  nx    inp  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2a  nb    inn  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM2b  ny    inn  cs   cs   sg13_lv_pmos w=5u l=10u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* recycling mirrors 1:3, each unit a stack of four short devices
XM3a_1   na      na    m3a_1   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ L = 0.13u has the highest threshold of the lv NMOS, and the stack keeps Vgs near 0.23 V at 0.2 nA
XM3a_2   m3a_1   na    m3a_2   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3a_3   m3a_2   na    m3a_3   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3a_4   m3a_3   na    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b1_1  ny      na    m3b1_1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ three repeated units for the 1:3 ratio
XM3b1_2  m3b1_1  na    m3b1_2  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b1_3  m3b1_2  na    m3b1_3  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b1_4  m3b1_3  na    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b2_1  ny      na    m3b2_1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b2_2  m3b2_1  na    m3b2_2  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b2_3  m3b2_2  na    m3b2_3  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b2_4  m3b2_3  na    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b3_1  ny      na    m3b3_1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b3_2  m3b3_1  na    m3b3_2  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b3_3  m3b3_2  na    m3b3_3  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM3b3_4  m3b3_3  na    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4a_1   nb      nb    m4a_1   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4a_2   m4a_1   nb    m4a_2   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4a_3   m4a_2   nb    m4a_3   vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4a_4   m4a_3   nb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b1_1  nx      nb    m4b1_1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b1_2  m4b1_1  nb    m4b1_2  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b1_3  m4b1_2  nb    m4b1_3  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b1_4  m4b1_3  nb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b2_1  nx      nb    m4b2_1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b2_2  m4b2_1  nb    m4b2_2  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b2_3  m4b2_2  nb    m4b2_3  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b2_4  m4b2_3  nb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b3_1  nx      nb    m4b3_1  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b3_2  m4b3_1  nb    m4b3_2  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b3_3  m4b3_2  nb    m4b3_3  vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XM4b3_4  m4b3_3  nb    vss     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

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

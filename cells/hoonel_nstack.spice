* ==============================================================================
* hoonel_nstack.spice    NMOS mirror unit, 24 short devices in series
* ==============================================================================

.subckt hoonel_nstack d g vss

XN1   d    g  s1   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u  $ minimum length has the highest lv NMOS threshold; 6.9 squares keep a 0.25 nA diode near 170 mV at ff 70 C
XN2   s1   g  s2   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u  $ 1.4 um2 of gate in all, as before, for flicker
XN3   s2   g  s3   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN4   s3   g  s4   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN5   s4   g  s5   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN6   s5   g  s6   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN7   s6   g  s7   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN8   s7   g  s8   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN9   s8   g  s9   vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN10  s9   g  s10  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN11  s10  g  s11  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN12  s11  g  s12  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN13  s12  g  s13  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN14  s13  g  s14  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN15  s14  g  s15  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN16  s15  g  s16  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN17  s16  g  s17  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN18  s17  g  s18  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN19  s18  g  s19  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN20  s19  g  s20  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN21  s20  g  s21  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN22  s21  g  s22  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN23  s22  g  s23  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u
XN24  s23  g  vss  vss  sg13_lv_nmos w=0.45u l=0.13u ad=0.15p as=0.15p pd=1.58u ps=1.58u

.ends hoonel_nstack

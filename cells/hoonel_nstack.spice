* ==============================================================================
* hoonel_nstack.spice    NMOS mirror unit, twelve short devices in series
* ==============================================================================

.subckt hoonel_nstack d g vss

XN1   d    g  s1   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u  $ L = 0.13u has the highest lv NMOS threshold; 0.58 squares keep a 0.2 nA diode near 0.23 V
XN2   s1   g  s2   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u  $ 1.4 um2 of gate in all, for flicker
XN3   s2   g  s3   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN4   s3   g  s4   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN5   s4   g  s5   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN6   s5   g  s6   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN7   s6   g  s7   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN8   s7   g  s8   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN9   s8   g  s9   vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN10  s9   g  s10  vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN11  s10  g  s11  vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u
XN12  s11  g  vss  vss  sg13_lv_nmos w=0.9u l=0.13u ad=0.31p as=0.31p pd=2.48u ps=2.48u

.ends hoonel_nstack

* ==============================================================================
* hoonel_bias.spice    trimmed replica bias for the gm cells
* ==============================================================================

.subckt hoonel_bias iref trim4 trim3 trim2 trim1 trim0 sel60 vbp vcp vcn ibuf irep vdd vss

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------

* NMOS finger: eight 1u/0.13u in series, 1.04 squares and 1 um2 of gate.
* Minimum length has the highest lv threshold, so the diode sits near 160 mV
* at ff 70 C with 1.25 nA a finger; long devices would sit near 10 mV.

* reference diode, 8 fingers at 10 nA
XN0_1  m0     m0    a1     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u  $ 8 fingers: 1.25 nA each
XN0_2  a1     m0    a2     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0_3  a2     m0    a3     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0_4  a3     m0    a4     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0_5  a4     m0    a5     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0_6  a5     m0    a6     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0_7  a6     m0    a7     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0_8  a7     m0    vss    vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u

* cascode diode, its drain iref is the cascode gate of every NMOS output
XN0c1  iref   iref  c1     vss  sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u  $ 4u/1u over three 0.13u: the long top takes the drain swing, the short ones keep Vgs above 4 UT at ff 70 C
XN0c2  c1     iref  c2     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0c3  c2     iref  c3     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0c4  c3     iref  m0     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u

* copy to the DAC reference, 10 nA
XN0o1  o0     m0    b1     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o2  b1     m0    b2     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o3  b2     m0    b3     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o4  b3     m0    b4     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o5  b4     m0    b5     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o6  b5     m0    b6     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o7  b6     m0    b7     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0o8  b7     m0    vss    vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0p1  p0     iref  e1     vss  sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN0p2  e1     iref  e2     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0p3  e2     iref  e3     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0p4  e3     iref  o0     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u

* copy to the switch-gate replica, 2.5 nA
XN0q1  oq     m0    f1     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u  $ 2 fingers
XN0q2  f1     m0    f2     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0q3  f2     m0    f3     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0q4  f3     m0    f4     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0q5  f4     m0    f5     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0q6  f5     m0    f6     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0q7  f6     m0    f7     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0q8  f7     m0    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0r1  pc     iref  g1     vss  sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0r2  g1     iref  g2     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0r3  g2     iref  g3     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u
XN0r4  g3     iref  oq     vss  sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.4u ps=3.4u

* buffer bias, 10 nA untrimmed
XN0b1  ob     m0    h1     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b2  h1     m0    h2     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b3  h2     m0    h3     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b4  h3     m0    h4     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b5  h4     m0    h5     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b6  h5     m0    h6     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b7  h6     m0    h7     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0b8  h7     m0    vss    vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0a1  ibuf   iref  k1     vss  sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN0a2  k1     iref  k2     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0a3  k2     iref  k3     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u
XN0a4  k3     iref  ob     vss  sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p as=1.36p pd=13.4u ps=13.4u

* ------------------------------------------------------------------------------
* Trim DAC, (88 + code) units steered to dac or to vss
* ------------------------------------------------------------------------------

* PMOS unit: 0.5u/20u, 0.29 nA at tt 27 C, Vsg near 160 mV at ff 70 C.
* Every unit conducts in every code. Its switches are cascodes whose gates sit
* at pc when closed, so a closed switch has under 0.4 V across its oxide and
* passes no gate current into dac; pc comes from its own replica, so the
* drivers' leakage never reaches p0.

* DAC reference, 35 units at 10 nA
XP0    p0     p0    vdd    vdd  sg13_lv_pmos w=17.5u l=20u ng=35 ad=3.0p as=3.0p pd=41u ps=41u  $ 35 units: 0.29 nA each

* units
XUf    yf     p0    vdd    vdd  sg13_lv_pmos w=39u l=20u ng=78 ad=6.6p as=6.6p pd=92u ps=92u  $ 78 of the 88 fixed units; the other 10 feed the vc1 shifter
XU0    y0     p0    vdd    vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XU1    y1     p0    vdd    vdd  sg13_lv_pmos w=1u l=20u ng=2 ad=0.17p as=0.17p pd=2.7u ps=2.7u
XU2    y2     p0    vdd    vdd  sg13_lv_pmos w=2u l=20u ng=4 ad=0.34p as=0.34p pd=4.7u ps=4.7u
XU3    y3     p0    vdd    vdd  sg13_lv_pmos w=4u l=20u ng=8 ad=0.68p as=0.68p pd=9.4u ps=9.4u
XU4    y4     p0    vdd    vdd  sg13_lv_pmos w=8u l=20u ng=16 ad=1.36p as=1.36p pd=19u ps=19u

* switch-gate replica, pc = p0 - Vsg of a switch
XPq    q      q     vdd    vdd  sg13_lv_pmos w=4u l=20u ng=8 ad=0.68p as=0.68p pd=9.4u ps=9.4u  $ 8 units at 2.5 nA, density of p0
XPqc   pc     pc    q      vdd  sg13_lv_pmos w=0.6u l=0.5u ng=4 ad=0.09p as=0.09p pd=3u ps=3u  $ 4 switch fingers, 2 units each

* steering switches, a 0.15u/0.5u finger for two units, 0.15u/1u for bit 0
* Minimum width: the drain overlap and junction of a closed switch feed dac
* about 0.5 pA at ff 70 C whatever its length.
XSf    dac    pc    yf     vdd  sg13_lv_pmos w=5.85u l=0.5u ng=39 ad=0.88p as=0.88p pd=29.3u ps=29.3u  $ always closed, so yf sits where y0..y4 sit
XS0    dac    gs0   y0     vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XD0    vss    gd0   y0     vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XS1    dac    gs1   y1     vdd  sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XD1    vss    gd1   y1     vdd  sg13_lv_pmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XS2    dac    gs2   y2     vdd  sg13_lv_pmos w=0.3u l=0.5u ng=2 ad=0.045p as=0.045p pd=1.5u ps=1.5u
XD2    vss    gd2   y2     vdd  sg13_lv_pmos w=0.3u l=0.5u ng=2 ad=0.045p as=0.045p pd=1.5u ps=1.5u
XS3    dac    gs3   y3     vdd  sg13_lv_pmos w=0.6u l=0.5u ng=4 ad=0.09p as=0.09p pd=3u ps=3u
XD3    vss    gd3   y3     vdd  sg13_lv_pmos w=0.6u l=0.5u ng=4 ad=0.09p as=0.09p pd=3u ps=3u
XS4    dac    gs4   y4     vdd  sg13_lv_pmos w=1.2u l=0.5u ng=8 ad=0.18p as=0.18p pd=6u ps=6u
XD4    vss    gd4   y4     vdd  sg13_lv_pmos w=1.2u l=0.5u ng=8 ad=0.18p as=0.18p pd=6u ps=6u

* bit inverters
XI0p   tb0    trim0 vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI0n   tb0    trim0 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI1p   tb1    trim1 vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI1n   tb1    trim1 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI2p   tb2    trim2 vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI2n   tb2    trim2 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI3p   tb3    trim3 vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI3n   tb3    trim3 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI4p   tb4    trim4 vdd    vdd  sg13_lv_pmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XI4n   tb4    trim4 vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* switch drivers, low rail pc; exactly one of each pair is low in every code
XG0sp  gs0    trim0 vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ L = 1u: 30 pA off at ff 70 C into pc
XG0sn  gs0    trim0 pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG0dp  gd0    tb0   vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG0dn  gd0    tb0   pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG1sp  gs1    trim1 vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG1sn  gs1    trim1 pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG1dp  gd1    tb1   vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG1dn  gd1    tb1   pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG2sp  gs2    trim2 vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG2sn  gs2    trim2 pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG2dp  gd2    tb2   vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG2dn  gd2    tb2   pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG3sp  gs3    trim3 vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG3sn  gs3    trim3 pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG3dp  gd3    tb3   vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG3dn  gd3    tb3   pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG4sp  gs4    trim4 vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG4sn  gs4    trim4 pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG4dp  gd4    tb4   vdd    vdd  sg13_lv_pmos w=0.15u l=1u ad=0.05p as=0.05p pd=0.98u ps=0.98u
XG4dn  gd4    tb4   pc     vss  sg13_lv_nmos w=0.15u l=0.5u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* ------------------------------------------------------------------------------
* Sum mirror, dac to the tail diode
* ------------------------------------------------------------------------------

* sum diode, 10 fingers; no cascode, so dac stays low enough for the switches at ss 0 C
XN1_1  dac    dac   j1     vss  sg13_lv_nmos w=10u l=1u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u  $ 10 fingers: 2.9 nA each at code 15; the 1u-long top cuts DIBL, so 4/10 holds within 0.02 % over the codes
XN1_2  j1     dac   j2     vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u
XN1_3  j2     dac   j3     vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u
XN1_4  j3     dac   j4     vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u
XN1_5  j4     dac   j5     vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u
XN1_6  j5     dac   j6     vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u
XN1_7  j6     dac   j7     vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u
XN1_8  j7     dac   vss    vss  sg13_lv_nmos w=10u l=0.13u ng=10 ad=1.7p as=1.7p pd=16.8u ps=16.8u

* output, 4 fingers, cascoded at the diode's Vds
XN1o1  o1     dac   l1     vss  sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u  $ 4/10 with 35 reference units sets f0 at code 15
XN1o2  l1     dac   l2     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1o3  l2     dac   l3     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1o4  l3     dac   l4     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1o5  l4     dac   l5     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1o6  l5     dac   l6     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1o7  l6     dac   l7     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1o8  l7     dac   vss    vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1c1  vbp    vc1   t1     vss  sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1c2  t1     vc1   t2     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1c3  t2     vc1   t3     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u
XN1c4  t3     vc1   o1     vss  sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.7u ps=6.7u

* cascode gate shifter, vc1 = dac + Vgs of one cascode finger
* Ten fixed DAC units flow through it into dac, so vc1 follows dac over the
* code range and o1 stays at the diode's Vds; a fixed replica let the 4/10
* ratio fall 0.4 % from code 0 to code 31.
XPv    vc1    p0    vdd    vdd  sg13_lv_pmos w=5u l=20u ng=10 ad=0.85p as=0.85p pd=11.7u ps=11.7u  $ 10 DAC units: 2.9 nA, one cascode finger's density
XNv1   vc1    vc1   u1     vss  sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNv2   u1     vc1   u2     vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNv3   u2     vc1   u3     vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNv4   u3     vc1   dac    vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Tail diode, 12 units at 50 Hz and 10 at 60 Hz
* ------------------------------------------------------------------------------

XP1    vbp    vbp   vdd    vdd  sg13_lv_pmos w=5u l=40u ng=10 ad=0.85p as=0.85p pd=11.7u ps=11.7u  $ 10 OTA tail units of 0.5u/40u
XP1s   vbp    vbp   s60    vdd  sg13_lv_pmos w=1u l=40u ng=2 ad=0.17p as=0.17p pd=2.7u ps=2.7u  $ 2 more for 50 Hz, source switched

* sel60 pulls the source of the two extra units to vss. They then have zero
* Vsg from vbp and pass under 0.1 % of the diode current, and no switch is in
* series with vbp.
XI60p  s60    sel60 vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2 nA through it drops well under 1 mV
XI60n  s60    sel60 vss    vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Cascode replicas
* ------------------------------------------------------------------------------

* vcn, half a unit current
XPr1a  r1     vbp   vdd    vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two tail units in series give I_u/2
XPr1b  vcn    vbp   r1     vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNrc1  vcn    vcn   x1     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ copy of the OTA cascode stack at its current
XNrc2  x1     vcn   x2     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNrc3  x2     vcn   x3     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNrc4  x3     vcn   nr     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNr1     nr     nr    vss    hoonel_nstack  $ two copies of the OTA mirror diode at I_u/4 each
XNr2     nr     nr    vss    hoonel_nstack

* vcp
XNs1     ns     nr    vss    hoonel_nstack  $ cascoded like the OTA, so Vds equals the diode's
XNs2     ns     nr    vss    hoonel_nstack
XNsc1  vcp    vcn   z1     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNsc2  z1     vcn   z2     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNsc3  z2     vcn   z3     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XNsc4  z3     vcn   ns     vss  sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XPl    pl     vcp   vdd    vdd  sg13_lv_pmos w=0.4u l=30u ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ 1/10 of the cascode's squares: about 3 UT across the load mirror
XPlc   vcp    vcp   pl     vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ copy of the OTA PMOS cascode

* ------------------------------------------------------------------------------
* Test bus replica
* ------------------------------------------------------------------------------

XPrep  irep   vbp   vdd    vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Cw_vbp  vbp  vdd  20f
Cw_vcp  vcp  vdd  20f
Cw_vcn  vcn  vss  20f
Cw_p0   p0   vdd  20f
Cw_pc   pc   vdd  10f
Cw_dac  dac  vss  10f

.ends hoonel_bias

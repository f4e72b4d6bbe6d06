* ==============================================================================
* hoonel_bias.spice    trimmed replica bias for the gm cells
* ==============================================================================

.subckt hoonel_bias iref trim4 trim3 trim2 trim1 trim0 sel60 vbp vcp vcn ibuf irep vdd vss

* reference input, 10 nA PTAT, cascoded so the outputs see the diode's Vds
XN0    m0     m0    vss   vss  sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 0.025 squares: Vgs near 0.2 V at 10 nA
XN0c   iref   iref  m0    vss  sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ DIBL at L = 20u costs 20 % without it
XN0o   o0     m0    vss   vss  sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN0oc  p0     iref  o0    vss  sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN0b   o0b    m0    vss   vss  sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ untrimmed buffer bias
XN0bc  ibuf   iref  o0b   vss  sg13_lv_nmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* trim DAC, (88 + code)/103
XP0    p0     p0    vdd   vdd  sg13_lv_pmos w=51.5u l=30u ng=103 ad=5.3p as=5.3p pd=63u ps=63u  $ 103 units of 0.5u/30u
XP0f   dac    p0    vdd   vdd  sg13_lv_pmos w=44u l=30u ng=88 ad=4.5p as=4.5p pd=54u ps=54u  $ 88 fixed units
XP0b0  d0     p0    vdd   vdd  sg13_lv_pmos w=0.5u l=30u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP0b1  d1     p0    vdd   vdd  sg13_lv_pmos w=1u l=30u ng=2 ad=0.2p as=0.2p pd=2.8u ps=2.8u
XP0b2  d2     p0    vdd   vdd  sg13_lv_pmos w=2u l=30u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u
XP0b3  d3     p0    vdd   vdd  sg13_lv_pmos w=4u l=30u ng=8 ad=0.8p as=0.8p pd=9.6u ps=9.6u
XP0b4  d4     p0    vdd   vdd  sg13_lv_pmos w=8u l=30u ng=16 ad=1.6p as=1.6p pd=19u ps=19u

* bit switches
XS0    d0     trim0 dac   vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ source near 0.4 V, so off means Vgs = -0.4 V
XS1    d1     trim1 dac   vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS2    d2     trim2 dac   vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS3    d3     trim3 dac   vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XS4    d4     trim4 dac   vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* trimmed current to the tail diode, 7/8 sets f0 at code 15
XN1    m1     m1    vss   vss  sg13_lv_nmos w=4u l=20u ng=8 ad=0.68p as=0.68p pd=5.1u ps=5.1u  $ eight 0.5u/20u units
XN1c   dac    dac   m1    vss  sg13_lv_nmos w=4u l=20u ng=8 ad=0.68p as=0.68p pd=5.1u ps=5.1u
XN1o   o1     m1    vss   vss  sg13_lv_nmos w=3.5u l=20u ng=7 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ seven units
XN1oc  vbp    dac   o1    vss  sg13_lv_nmos w=3.5u l=20u ng=7 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* tail diode, 12 units at 50 Hz and 10 at 60 Hz
XP1    vbp    vbp   vdd   vdd  sg13_lv_pmos w=5u l=20u ng=10 ad=1.7p as=1.7p pd=10.7u ps=10.7u  $ 10 OTA tail units
XP1s   s60    vbp   vdd   vdd  sg13_lv_pmos w=1u l=20u ng=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u  $ 2 more for 50 Hz
XS60   s60    sel60 vbp   vdd  sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ opens for sel60 = 1

* vcn replica, half a unit current
XPr1a  r1     vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ two tail units in series give I_u/2
XPr1b  vcn    vbp   r1    vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNrc   vcn    vcn   nr    vss  sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ copy of the OTA cascode at its current
XNr1     nr     nr    vss    hoonel_nstack  $ two copies of the OTA mirror diode at I_u/4 each
XNr2     nr     nr    vss    hoonel_nstack

* vcp replica
XNs1     ns     nr    vss    hoonel_nstack  $ cascoded like the OTA, so Vds equals the diode's
XNs2     ns     nr    vss    hoonel_nstack
XNsc   vcp    vcn   ns    vss  sg13_lv_nmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPq    pq     vcp   vdd   vdd  sg13_lv_pmos w=0.4u l=30u ad=0.14p as=0.14p pd=1.48u ps=1.48u  $ 1/10 of the cascode's squares: about 3 UT across the load mirror
XPd    vcp    vcp   pq    vdd  sg13_lv_pmos w=0.5u l=4u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ copy of the OTA PMOS cascode

* replica current for the test bus
XPrep  irep   vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Cw_vbp  vbp  vdd  20f
Cw_vcp  vcp  vdd  20f
Cw_vcn  vcn  vss  20f
Cw_dac  dac  vss  5f

.ends hoonel_bias

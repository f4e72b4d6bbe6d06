* ==============================================================================
* hoonel_bias.spice    trimmed replica bias for the gm cells
* ==============================================================================

.subckt hoonel_bias iref trim4 trim3 trim2 trim1 trim0 sel60 vbp vcp vcn ibuf irep vdd vss

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------

* Each mirror device is one long NMOS device. Long lv NMOS devices have a low
* threshold, so W/L stays near 1/100 to keep the diode saturated at ff 70 C.
* Their gate current grows with the square of the length (34 pA a 1u/100u
* device at ff 70 C), which caps the length at 100 um.

* reference diode and its cascode diode, iref is the cascode gate of every output
XN0    m0     m0    vss    vss  sg13_lv_nmos w=1u l=100u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 100 um2 for matching; Vgs 177 mV at ff 70 C, 27 mV above saturation
XN0c   iref   iref  m0     vss  sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ narrow and long: Vgs 167 mV at ff 70 C, so the outputs sit within 8 mV of m0

* copy to the DAC reference, 10 nA
XN0o   o0     m0    vss    vss  sg13_lv_nmos w=1u l=100u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN0p   p0     iref  o0     vss  sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* copy to the switch-gate replica, 3.1 nA
* At ss 0 C XN0r has only 74 mV across it and leaves saturation. XN0q keeps
* 290 mV and still sets the current.
XN0q   oq     m0    vss    vss  sg13_lv_nmos w=0.5u l=200u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 0.29 to 0.32 of iref over the corners; 0.25u/100u gave 0.21 to 0.43
XN0r   pc     iref  oq     vss  sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* buffer bias, 10 nA untrimmed
XN0b   ob     m0    vss    vss  sg13_lv_nmos w=1u l=100u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN0a   ibuf   iref  ob     vss  sg13_lv_nmos w=0.3u l=20u ad=0.1p as=0.1p pd=1.28u ps=1.28u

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
XUf    yf     p0    vdd    vdd  sg13_lv_pmos w=44u l=20u ng=88 ad=7.45p as=7.45p pd=104u ps=104u  $ the 88 fixed units
XU0    y0     p0    vdd    vdd  sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XU1    y1     p0    vdd    vdd  sg13_lv_pmos w=1u l=20u ng=2 ad=0.17p as=0.17p pd=2.7u ps=2.7u
XU2    y2     p0    vdd    vdd  sg13_lv_pmos w=2u l=20u ng=4 ad=0.34p as=0.34p pd=4.7u ps=4.7u
XU3    y3     p0    vdd    vdd  sg13_lv_pmos w=4u l=20u ng=8 ad=0.68p as=0.68p pd=9.4u ps=9.4u
XU4    y4     p0    vdd    vdd  sg13_lv_pmos w=8u l=20u ng=16 ad=1.36p as=1.36p pd=19u ps=19u

* switch-gate replica, pc = p0 - Vsg of a switch
XPq    q      q     vdd    vdd  sg13_lv_pmos w=5u l=20u ng=10 ad=0.85p as=0.85p pd=11.7u ps=11.7u  $ 10 units at 3.1 nA, near the density of p0
XPqc   pc     pc    q      vdd  sg13_lv_pmos w=0.75u l=0.5u ng=5 ad=0.11p as=0.11p pd=3.75u ps=3.75u  $ 5 switch fingers, 2 units each

* steering switches, a 0.15u/0.5u finger for two units, 0.15u/1u for bit 0
* Minimum width: the drain overlap and junction of a closed switch feed dac
* about 0.5 pA at ff 70 C whatever its length.
XSf    dac    pc    yf     vdd  sg13_lv_pmos w=6.6u l=0.5u ng=44 ad=0.99p as=0.99p pd=33.1u ps=33.1u  $ always closed, so yf sits where y0..y4 sit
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

* The long sum diode sits low (268 mV at ss 0 C), so a cascode diode fits
* above it and dac still leaves the switches 200 mV at ss 0 C. The two cascodes
* run at one density, so o1 equals m1 at every code.

* sum diode and its cascode diode, dac is the cascode gate of the output
XN1cd  dac    dac   m1     vss  sg13_lv_nmos w=3u l=20u ng=10 ad=0.51p as=0.51p pd=9.7u ps=9.7u  $ 10 fingers of 0.3u/20u at 2.9 nA each, the density of XN1c
XN1    m1     m1    vss    vss  sg13_lv_nmos w=2.5u l=100u ng=5 ad=0.43p as=0.43p pd=5.85u ps=5.85u  $ 5 fingers of 0.5u/100u: 250 um2, 17 mV above saturation at ff 70 C code 0

* output, 2 fingers
XN1o   o1     m1    vss    vss  sg13_lv_nmos w=1u l=100u ng=2 ad=0.17p as=0.17p pd=2.34u ps=2.34u  $ 2/5 with 35 reference units sets f0 at code 15
XN1c   vbp    dac   o1     vss  sg13_lv_nmos w=1.2u l=20u ng=4 ad=0.2p as=0.2p pd=3.88u ps=3.88u  $ 4 fingers of 0.3u/20u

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

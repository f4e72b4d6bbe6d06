* ==============================================================================
* hoonel_buffer.spice    output follower with sampler low-pass
* ==============================================================================

.subckt hoonel_buffer in out ibias vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------

* reference diode
Xref    ibias  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit cell, L=10u for output resistance at 10 nA

* tail source, four units
Xtail1  tail   ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ 4 x Iref sets gm of the pair
Xtail2  tail   ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xtail3  tail   ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xtail4  tail   ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy

* second-stage source, eight units
Xload1  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ 8 x Iref puts gm2 at 4 x gm1
Xload2  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xload3  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xload4  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xload5  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xload6  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xload7  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy
Xload8  drive  ibias  vdd    vdd    sg13_lv_pmos w=1u  l=10u ng=1 ad=0.34p as=0.34p pd=2.68u  ps=2.68u  $ unit copy

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* The n-well of the pair is tied to tail, so vdd ripple cannot reach the gates through Cgb.
Xinp    miller in     tail   tail   sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u $ 100 um2: flicker and offset, weak inversion at 20 nA
Xinn    mirror drive  tail   tail   sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p  as=3.4p  pd=20.68u ps=20.68u $ matches Xinp

* ------------------------------------------------------------------------------
* First-stage mirror
* ------------------------------------------------------------------------------

Xmirror mirror mirror vss    vss    sg13_lv_nmos w=2u  l=8u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u  $ 16 um2 for flicker, mirror pole above 5 x GBW
Xcopy   miller mirror vss    vss    sg13_lv_nmos w=2u  l=8u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u  $ matches Xmirror

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

Xdrive  drive  miller vss    vss    sg13_lv_nmos w=2u  l=2u  ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u  $ short L keeps the Miller node light, Vgs near the mirror's

* Miller capacitor, bottom plate on the low-impedance output
Xcc     miller drive  cap_cmim w=26u l=26u                                                            $ 1.0 pF: GBW near 100 kHz with 20 nA in each input

* ------------------------------------------------------------------------------
* Sampler low-pass
* ------------------------------------------------------------------------------

Xlpr    drive  out    vss    rppd     w=0.5u l=194u b=9                                                 $ 1.0 Mohm: ten 194u legs at 260 ohm/sq
Xlpc1   out    vss    cap_cmim w=71u l=71u                                                            $ 7.56 pF, eight units make 60 pF below the MIM.g limit
Xlpc2   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy
Xlpc3   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy
Xlpc4   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy
Xlpc5   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy
Xlpc6   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy
Xlpc7   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy
Xlpc8   out    vss    cap_cmim w=71u l=71u                                                            $ unit copy

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_in     in     vss  5f
Cw_ibias  ibias  vss  10f
Cw_tail   tail   vss  5f
Cw_mirror mirror vss  3f
Cw_miller miller vss  3f
Cw_drive  drive  vss  20f
Cw_out    out    vss  30f

.ends hoonel_buffer

* ==============================================================================
* hoonel_buffer.spice    output follower with sampler low-pass
* ==============================================================================

.subckt hoonel_buffer in out ibias vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------

Xref     ibias  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit at Iref, L=10u for output resistance

* tail source
Xtail1   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ 7 units: 35 nA a side for the pair's noise
Xtail2   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xtail3   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xtail4   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xtail5   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xtail6   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xtail7   tail   ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy

* second-stage source
Xload1   drive  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ 6 units: gm2 near 1.6 uS against the 1 Mohm load
Xload2   drive  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xload3   drive  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xload4   drive  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xload5   drive  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy
Xload6   drive  ibias  vdd    vdd    sg13_lv_pmos w=1u     l=10u    ng=1 ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u      $ unit copy

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* The n-well is tied to tail, so vdd ripple cannot reach the gates through Cgb.
Xinp     miller in     tail   tail   sg13_lv_pmos w=20u    l=10u    ng=1 ad=6.8p   as=6.8p   pd=40.68u  ps=40.68u     $ 200 um2 for flicker, deep weak inversion
Xinn     mirror drive  tail   tail   sg13_lv_pmos w=20u    l=10u    ng=1 ad=6.8p   as=6.8p   pd=40.68u  ps=40.68u     $ matches Xinp

* ------------------------------------------------------------------------------
* First-stage mirror
* ------------------------------------------------------------------------------

* Moderate inversion lowers gm of the load, which cuts its share of the noise.
Xmirror  mirror mirror vss    vss    sg13_lv_nmos w=0.5u   l=40u    ng=1 ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u      $ gm/Id near 14, 20 um2, mirror pole near 250 kHz
Xcopy    miller mirror vss    vss    sg13_lv_nmos w=0.5u   l=40u    ng=1 ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u      $ matches Xmirror

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* Xdrive takes minimum L, where the NMOS threshold is highest, to hold miller above the
* saturation voltage of Xcopy at fast_hot.
Xdrive   drive  miller vss    vss    sg13_lv_nmos w=0.5u   l=0.13u  ng=1 ad=0.17p  as=0.17p  pd=1.68u   ps=1.68u      $ Vgs 0.23 V at ff 70 C, weak inversion at 60 nA

* Miller capacitor with nulling resistor
Xcc      miller comp   cap_cmim w=26u l=26u                                                                           $ 1.0 pF: GBW near 90 kHz
Xrz      comp   drive  vss    rppd     w=0.5u l=110u b=9                                                              $ 570 kohm near 1/gm2 removes the right-half-plane zero

* ------------------------------------------------------------------------------
* Sampler low-pass
* ------------------------------------------------------------------------------

Xlpr     drive  out    vss    rppd     w=0.5u l=194u b=9                                                              $ 1.0 Mohm in ten legs of 194u at 260 ohm/sq
Xlpc1    out    vss    cap_cmim w=71u l=71u                                                                           $ 7.56 pF, eight units make 60 pF below the MIM.g limit
Xlpc2    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy
Xlpc3    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy
Xlpc4    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy
Xlpc5    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy
Xlpc6    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy
Xlpc7    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy
Xlpc8    out    vss    cap_cmim w=71u l=71u                                                                           $ unit copy

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_in     in     vss  5f
Cw_ibias  ibias  vss  10f
Cw_tail   tail   vss  5f
Cw_mirror mirror vss  3f
Cw_miller miller vss  3f
Cw_comp   comp   vss  3f
Cw_drive  drive  vss  20f
Cw_out    out    vss  30f

.ends hoonel_buffer

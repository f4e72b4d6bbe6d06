* ==============================================================================
* hoonel_tgmux.spice    test bus transmission gates and irep steering
* ==============================================================================

.subckt hoonel_tgmux n2 vin nbp irep tbus atb en_n2 en_vin en_nbp en_irep vdd vss

* ------------------------------------------------------------------------------
* Switches onto tbus
* ------------------------------------------------------------------------------
* The NMOS does the conducting at vcm, and tbus is a gate node, so on-resistance
* does not matter. L = 0.13u is the highest-threshold NMOS in the kit. An open
* gate sees its own terminals near vcm with the gate at vss (Vgs about -0.45 V),
* which keeps the leakage of each source node below 1 pA at every corner.

* n2
XNn2    tbus en_n2     n2  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, lowest leakage and load on n2
XPn2    tbus en_n2_b   n2  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, off with Vsg near -0.8 V
XPIn2   en_n2_b en_n2  vdd  vdd sg13_lv_pmos w=0.15u l=1u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, 30 pA instead of 0.4 nA off at ff 70 C
XNIn2a  en_n2_b en_n2  sn2 vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ stacked pair, 90 pA instead of 0.3 nA off at ff 70 C
XNIn2b  sn2     en_n2  vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ lower half of the stack

* vin
XNvin   tbus en_vin    vin vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, lowest leakage and load on vin
XPvin   tbus en_vin_b  vin vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, off with Vsg near -0.8 V
XPIvin  en_vin_b en_vin vdd vdd sg13_lv_pmos w=0.15u l=1u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, 30 pA instead of 0.4 nA off at ff 70 C
XNIvina en_vin_b en_vin svin vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked pair, 90 pA instead of 0.3 nA off at ff 70 C
XNIvinb svin    en_vin vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ lower half of the stack

* nbp
XNnbp   tbus en_nbp    nbp vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, lowest leakage and load on nbp
XPnbp   tbus en_nbp_b  nbp vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, off with Vsg near -0.8 V
XPInbp  en_nbp_b en_nbp vdd vdd sg13_lv_pmos w=0.15u l=1u    ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, 30 pA instead of 0.4 nA off at ff 70 C
XNInbpa en_nbp_b en_nbp snbp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked pair, 90 pA instead of 0.3 nA off at ff 70 C
XNInbpb snbp    en_nbp vss  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ lower half of the stack

* ------------------------------------------------------------------------------
* irep onto atb, steered to vss otherwise
* ------------------------------------------------------------------------------
* The steering switch is a PMOS with its gate on en_irep. An NMOS to vss would sit
* at Vgs = 0 in the REPLICA view and take 0.18 nA of the 0.8 nA at ff 70 C. The
* PMOS is off with Vsg near -0.8 V instead, and when on it holds irep at 0.23 V
* (ff 70 C) to 0.46 V (ss 0 C), which also keeps the open atb gate at negative Vgs.

XNirep  atb  en_irep   irep vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, carries only 0.8 nA
XPirep  atb  en_irep_b irep vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, conducts if atb sits high
XPIirep en_irep_b en_irep vdd vdd sg13_lv_pmos w=0.15u l=1u  ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, 30 pA instead of 0.4 nA off at ff 70 C
XNIirepa en_irep_b en_irep sirep vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stacked pair, 90 pA instead of 0.3 nA off at ff 70 C
XNIirepb sirep  en_irep vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ lower half of the stack
XPsteer vss  en_irep   irep vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, short L keeps irep low when on

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_tbus      tbus      vss  15f
Cw_atb       atb       vss  10f
Cw_irep      irep      vss  5f
Cw_en_n2_b   en_n2_b   vss  1f
Cw_en_vin_b  en_vin_b  vss  1f
Cw_en_nbp_b  en_nbp_b  vss  1f
Cw_en_irep_b en_irep_b vss  1f

.ends hoonel_tgmux

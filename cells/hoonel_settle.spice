* ==============================================================================
* hoonel_settle.spice    integrator hold at power-up
* ==============================================================================

.subckt hoonel_settle vbp n1 n2 vin vcm vdd vss

* ------------------------------------------------------------------------------
* Timer, 0.5 nA into 1 pF
* ------------------------------------------------------------------------------
* t starts at vss with the supply and charges as soon as the chain conducts and
* drives vbp, which during a slow supply ramp is well before the supply is up.
* After a fast ramp the hold lasts 0.8 to 2 ms once the tail currents are up.
* With iref absent the timer never runs out and the integrators stay held.
* There is no reset device on t: every lv NMOS that could discharge it leaks
* 0.2 to 3 nA at ff 70 C, more than the timer supplies.
XPc1   tc1    vbp    vdd    vdd  sg13_lv_pmos w=0.5u  l=40u   ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ tail unit
XPc2   t      vbp    tc1    vdd  sg13_lv_pmos w=0.5u  l=40u   ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ tail unit in series, half the unit current
XCt    t      vss    cap_cmim w=26u l=26u                                                              $ 1.0 pF: hold of about 1.2 ms at tt, code 16

* threshold
* A latch back onto t stopped the slow_cold start-up deck with 'timestep too
* small' as it fired. Without it t still ends within 2 mV of vdd, because the
* only load on t is XNb's gate, 0.15 nA of tunnelling at ff 70 C.
XPb    tb     t      vdd    vdd  sg13_lv_pmos w=0.15u l=1u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up, limits the crowbar current while t crosses
XNb    tb     t      vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum gate area: little tunnelling with t at vdd

* gate drive, settle follows tb
XPe    te     tb     vdd    vdd  sg13_lv_pmos w=0.15u l=1u    ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L, low leakage with te low
XNe    te     tb     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum
XPs    settle te     vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.1p   as=0.1p   pd=1.28u ps=1.28u  $ charges both switch gates
XNs    settle te     vss    vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum

* ------------------------------------------------------------------------------
* Hold switches
* ------------------------------------------------------------------------------
* Each switch joins two nodes that sit within a few mV of each other once the
* loop runs, and its gate at vss is 0.45 V below the channel, so an open switch
* leaks about 0.1 pA at ff 70 C.
XR1    vcm    r1     vss    rppd     w=0.5u l=194u b=1                                               $ 200 kOhm: C1 draws at most 2.3 uA from vcm when the switch closes
XS1    n1     settle r1     vss  sg13_lv_nmos w=0.3u  l=0.5u  ad=0.1p   as=0.1p   pd=1.28u ps=1.28u  $ 10 to 25 kOhm on
XS2    n2     settle vin    vss  sg13_lv_nmos w=0.3u  l=0.5u  ad=0.1p   as=0.1p   pd=1.28u ps=1.28u  $ shorts C2, so n2 follows vin

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_settle  settle  vss  5f
Cw_t       t       vss  2f

.ends hoonel_settle

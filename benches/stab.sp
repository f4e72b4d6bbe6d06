hoonel_buffer loop gain and phase margin
* ==============================================================================
* stab.sp    buffer loop gain and phase margin
* ==============================================================================

.param vdd=1.2
.param cload=2.2p

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/hoonel_buffer.spice

* ------------------------------------------------------------------------------
* Supply, bias and load
* ------------------------------------------------------------------------------

Vdd    vdd   0    {vdd}
Vss    vss   0    0
Bsink  ibias vss  I=10n*(temper+273.15)/300.15
Vin    in    vss  dc 0.45 ac 1
Cload  out   vss  {cload}

Xbuf in out ibias vdd vss hoonel_buffer

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

* The follower is closed inside the cell, so the deck cannot cut it. The loop gain is
* taken at the op-amp output as T = H/(1 - H), with H from in to xbuf.drive. This holds
* while the pair's common-mode gain is far below its differential gain, and it keeps
* the real operating point.
.control
op
ac dec 100 1 100meg
let follow = v(xbuf.drive)/v(in)
let loop = follow/(1 - follow)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac buffer_ugf_hz when loop_db=0
meas ac buffer_pm_deg find margin at=buffer_ugf_hz
meas ac buffer_loop_gain_50_db find loop_db at=50
.endc

.end

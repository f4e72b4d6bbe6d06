hoonel_buffer sampler kick on out and its recovery within the track
* ==============================================================================
* buffer_block.sp    sampler kick and recovery on out
* ==============================================================================

.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

Vdd    vdd   0    {vdd}
Vss    vss   0    0
Bsink  ibias vss  I=10n*(temper+273.15)/300.15
Vin    in    vss  0.45

Xbuf in out ibias vdd vss hoonel_buffer

* ------------------------------------------------------------------------------
* ADC sampler
* ------------------------------------------------------------------------------

* The fixture's sampler: tracks from t = 0 for 0.5 ms of every 1 ms and is reset
* to vss in between, so the operating point has the 2 pF on out.
Vphi   phi   vss  pulse({vdd} 0 0.5m 1u 1u 0.498m 1m)
Vphib  phib  vss  pulse(0 {vdd} 0.5m 1u 1u 0.498m 1m)
Vrsp   rsp   vss  pulse(0 {vdd} 0.505m 1u 1u 0.488m 1m)
XTn    out   phi   samp  vss  sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ about 60 kOhm on with XTp
XTp    out   phib  samp  vdd  sg13_lv_pmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XRs    samp  rsp   vss   vss  sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCs    samp  vss   cap_cmim w=36.5u l=36.5u  $ 2 pF

* ------------------------------------------------------------------------------
* Kick at the track edge of 1 ms
* ------------------------------------------------------------------------------

* The operating point is the settled track level, reset switch leakage
* included, and every track must end within 1 mV of it.
.control
save v(out)
tran 1u 1.5m 0 2u
meas tran out_track  find v(out) at=0
meas tran out_hold   find v(out) at=0.998m
meas tran out_lowest min  v(out) from=0.999m to=1.1m
meas tran out_end    find v(out) at=1.499m
let recovery_level = out_track - (out_track - out_lowest)/exp(1)
let settle_level   = out_track - 1m
meas tran recovery_at when v(out)=$&recovery_level rise=1 from=0.999m
meas tran settle_at   when v(out)=$&settle_level   rise=1 from=0.999m

let buffer_kick_mv        = (out_hold - out_lowest)*1e3
let buffer_recovery_us    = (recovery_at - 0.999m)*1e6
let buffer_settle_us      = (settle_at - 0.999m)*1e6
let buffer_track_error_mv = abs(out_end - out_track)*1e3
print buffer_kick_mv buffer_recovery_us buffer_settle_us buffer_track_error_mv
.endc

.end

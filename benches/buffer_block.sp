hoonel_buffer supply current, supply rejection, noise and sampler kick
* ==============================================================================
* buffer_block.sp    buffer block characterisation
* ==============================================================================

.param vdd=1.2

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/hoonel_buffer.spice

* KLU gives wrong .noise results
.option sparse
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and input
* ------------------------------------------------------------------------------

Vdd    vdd   0    dc {vdd} ac 0
Vss    vss   0    0
Bsink  ibias vss  I=10n*(temper+273.15)/300.15

* The source resistor is noiseless, so the spectrum holds the buffer's own noise only.
Vsource source vss dc 0.45 ac 0
Rsource source in  100k noisy=0

Xbuf in out ibias vdd vss hoonel_buffer

* ------------------------------------------------------------------------------
* ADC sampler
* ------------------------------------------------------------------------------

* Tracks from t = 0 for 0.5 ms of every 1 ms and is reset to vss in between, so the
* operating point of .ac and .noise has the 2 pF connected.
Vtrack   track   vss  pulse({vdd} 0 0.5m 1u 1u 0.498m 1m)
Vtrack_b track_b vss  pulse(0 {vdd} 0.5m 1u 1u 0.498m 1m)
Vreset   reset   vss  pulse(0 {vdd} 0.501m 1u 1u 0.496m 1m)

Xgate_n  out     track   sample vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xgate_p  out     track_b sample vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xreset   sample  reset   vss    vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Csample  sample  vss     2p

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
op
let idd = -i(vdd)
let buffer_idd_na = idd*1e9
let buffer_offset_mv = (v(out) - v(in))*1e3
print buffer_idd_na buffer_offset_mv

* supply rejection
alter vdd acmag=1
ac dec 50 1 1meg
let rejection_db = -db(v(out))
meas ac buffer_psrr_60_db find rejection_db at=60
meas ac buffer_psrr_100k_db find rejection_db at=100k
alter vdd acmag=0

* output noise, including the rppd's own
alter vsource acmag=1
set sqrnoise
noise v(out) vsource dec 50 0.1 1meg 1
setplot noise1
wrdata buffer_noise.txt onoise_spectrum
setplot noise2
let buffer_noise_uv = sqrt(onoise_total)*1e6
print buffer_noise_uv
print all > buffer_noise_parts.txt
shell grep -h "^onoise_total_n.xbuf.xlpr" buffer_noise_parts.txt
alter vsource acmag=0

* sampler kick at the track edge of 2 ms
tran 1u 3m
meas tran buffer_idd_tran_na avg i(vdd) from=2.5m to=3m
let buffer_idd_tran_na = -buffer_idd_tran_na*1e9
print buffer_idd_tran_na
meas tran out_before find v(out) at=1.998m
meas tran out_settled find v(out) at=2.499m
meas tran out_lowest min v(out) from=2m to=2.1m
let buffer_kick_mv = (out_before - out_lowest)*1e3
print buffer_kick_mv
let threshold = out_settled - 1m
meas tran recovered when v(out)=$&threshold rise=1 from=2m
let buffer_recovery_us = (recovered - 2m)*1e6
print buffer_recovery_us
.endc

.end

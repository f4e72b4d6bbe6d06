* Hoonel supply power with the ADC sampler running
.include ../cells/hoonel_biquad.spice
.include ../cells/hoonel.spice
.include fixture.inc
.include nodeset.inc
.param vdd=1.2 reset_hold=0
Vsig src cm dc 0

.save i(vdd)
.tran 20u 30m 0 50u
.meas tran idd_avg avg i(vdd) from=10m to=30m
.meas tran idle_na param='-idd_avg*1e9'
.meas tran power_uw param='-idd_avg*vdd*1e6'
.end

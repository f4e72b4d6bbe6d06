* Hoonel supply power with the ADC sampler running
.include ../cells/hoonel_biquad.spice
.include ../cells/hoonel.spice
.include fixture.inc
* The record starts from the all-off state of a supply ramp, which needs no
* operating point search, and the power is read over five sampler periods once
* the settle hold has ended and the chain and the loop carry their class-A
* currents. From the fixture's nodesets the circuit with
* ten times the buffer current lost its operating point, so a buffer fault
* would have been caught without a power figure. trtol 1 carries that circuit
* through the reset edge at 120 us, where trtol 7 stopped.
.param vdd=1.2 reset_hold=0 ramp=1
.option reltol=3e-4 trtol=1
Vsig src cm dc 0

.save i(vdd)
.tran 20u 10m 0 50u
.meas tran idd_avg avg i(vdd) from=5m to=10m
.meas tran idle_na param='-idd_avg*1e9'
.meas tran power_uw param='-idd_avg*vdd*1e6'
.end

* Hoonel start-up from a 100 us supply ramp
.include ../cells/hoonel_biquad.spice
.include ../cells/hoonel.spice
.include fixture.inc
.include nodeset.inc
.param vdd=1.2 reset_hold=0 ramp=1
* truncation error tolerance 1 instead of 7: smaller steps where the cascode
* gates come up, after a stop at 0.41 ms at slow_cold (doc/notes/startup-ramp-step.md)
.option trtol=1
Vsig src cm dc 0

.control
set wr_singlescale
set wr_vecnames
save v(samp)
tran 20u 250m 0 50u
wrdata startup.dat v(samp)
.endc
.end

* Hoonel start-up from a 100 us supply ramp
.include ../cells/hoonel_biquad.spice
.include ../cells/hoonel.spice
.include fixture.inc
.param vdd=1.2 reset_hold=0 ramp=1
* The ramp starts with vdd, iref, vcm and every pin at zero, so the operating
* point at t = 0 is the all-off state and needs no nodesets. reltol 3e-4 moved
* no end-of-track sample by more than 2 uV on a 20 ms whole-circuit record.
.option reltol=3e-4
Vsig src cm dc 0

* The record runs 10 ms past the 200 ms limit, so a later settling shows as a
* figure above it or as no settling at all. Steps of up to 50 us stopped the
* slow_cold deck with 'timestep too small' at 51.8 ms, where the band-pass
* node leaves the rail (doc/notes/startup-slow-cold-step.md).
.control
set wr_singlescale
set wr_vecnames
save v(samp) v(xdut.en_n2)
tran 20u 210m 0 20u
wrdata startup.dat v(samp) v(xdut.en_n2)
.endc
.end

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

* hoonel_settle holds n1 and n2 at their operating point until its timer runs
* out 0.9 to 1.5 ms into the record, so out settles within a few ms and 12 ms
* leave at least nine settled samples. A start that has not settled by then
* reads as no settling, which fails the row. Steps of up to 50 us stopped the
* slow_cold deck of the loop without the hold at 51.8 ms, where the band-pass
* node left its rail (doc/notes/startup-slow-cold-step.md), so the step limit
* stays at 20 us.
.control
set wr_singlescale
set wr_vecnames
save v(samp) v(xdut.en_n2) v(xdut.xsettle.settle)
tran 20u 12m 0 20u
wrdata startup.dat v(samp) v(xdut.en_n2) v(xdut.xsettle.settle)
.endc
.end

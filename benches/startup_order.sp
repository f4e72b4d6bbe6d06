* Hoonel start-up with the reference current on, late, early or absent
.include ../cells/hoonel_biquad.spice
.include ../cells/hoonel.spice
.include fixture.inc
.param vdd=1.2 reset_hold=0 ramp=1
* The sign-off's reltol, not the 3e-4 of the startup bench: with iref on before
* the supply, 3e-4 stopped the tt deck with 'timestep too small' at node rst_n
* on the reset edge, and with a 1 us edge at node iref as the hold ended.
.option reltol=1e-4
Vsig src cm dc 0

* record, 12 ms past the arrival of iref
* The hold ends 0.8 to 2 ms after iref arrives and out settles within a few
* sampler periods after it, so 12 ms leave at least eight settled samples.
.csparam record={max(iref_at, 0) + 12m}

.control
set wr_singlescale
set wr_vecnames
save v(samp) v(out) v(vin) v(xdut.n2) v(xdut.xsettle.settle) v(xdut.en_n2)
tran 20u $&record 0 20u
wrdata startup_order.dat v(samp) v(out) v(vin) v(xdut.n2) v(xdut.xsettle.settle) v(xdut.en_n2)
.endc
.end

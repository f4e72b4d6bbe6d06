* Hoonel output noise with the ADC sampler attached
.include ../cells/hoonel_biquad.spice
.include ../cells/hoonel.spice
.include fixture.inc
.include nodeset.inc
.param vdd=1.2
Vsig src cm dc 0 ac 1

* rppd check: a lone resistor fed by a noiseless current, density against 4kTR
XRchk rchk 0 0 rppd w=0.5u l=20u
Ichk  0 rchk dc 1n ac 1

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 0.5 10
wrdata gain50.dat v(out)
noise v(out) vsig dec 20 0.1 1meg
setplot noise1
wrdata noise50.dat onoise_spectrum
setplot ac1
alterparam sel=1
reset
op
ac dec 20 0.5 10
wrdata gain60.dat v(out)
noise v(out) vsig dec 20 0.1 1meg
setplot noise3
wrdata noise60.dat onoise_spectrum
noise v(rchk) ichk dec 1 1k 10k
setplot noise5
wrdata rppd.dat onoise_spectrum
op
wrdata rppd_op.dat v(rchk)
.endc
.end

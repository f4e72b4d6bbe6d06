hoonel_caps loop capacitor values and C2/C1 ratio at 50 Hz
* ==============================================================================
* caps.sp    C1 and C2 by AC at 50 Hz
* ==============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/hoonel_caps.spice

* ------------------------------------------------------------------------------
* Drives and current meters
* ------------------------------------------------------------------------------

* Every port is held by a source, so each plate current is read in its own meter
Vn1    n1   0  dc 0 ac 1
Vvin   vin  0  dc 0 ac 0
Vn2    n2   0  dc 0
Vss    vss  0  dc 0

Xcaps n1 n2 vin vss hoonel_caps

* ------------------------------------------------------------------------------
* C1 from n1 into vss, then C2 from vin into n2
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 50 50
let c1_pf = mag(i(Vss))/(2*pi*50)*1e12
print c1_pf

alter Vn1 acmag=0
alter Vvin acmag=1
ac lin 1 50 50
let c2_pf = mag(i(Vn2))/(2*pi*50)*1e12
let c_ratio_err_pct = 100*abs(c2_pf/ac1.c1_pf - 1)
print c2_pf
print c_ratio_err_pct
.endc

.end

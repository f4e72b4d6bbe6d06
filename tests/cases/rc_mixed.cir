rc_mixed.cir    RC low-pass, complex and real vectors, writes rc_mixed.txt
* ==============================================================================
* rc_mixed.cir    generator of the wrdata test case rc_mixed.txt
* ==============================================================================

* Run in this folder: ngspice -b rc_mixed.cir

V1  in 0 dc 0 ac 1
R1  in out 1k      $ pole at 159.15 Hz with C1
C1  out 0  1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 10 10k
let gain = vdb(out)
wrdata rc_mixed.txt v(out) gain
.endc
.end

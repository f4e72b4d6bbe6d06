hoonel_bias trim DAC steps and tail current drift
* ==============================================================================
* dac.sp    trim DAC steps and tail current drift
* ==============================================================================

.param vdd=1.2

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/hoonel_nstack.spice
.include ../cells/hoonel_bias.spice

* Newton from the previous code's solution lost some operating points at
* ss 0 C (NaN on every node), and so did a fresh start on one of them; going
* straight to gmin stepping found every code.
.option noopiter

* ------------------------------------------------------------------------------
* Supply, reference and pins
* ------------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Biref  vdd   iref  I={10n*(temper+273.15)/300.15}
Btemp  temp  0     V=temper

Vt4    t4s   0     0
Vt3    t3s   0     0
Vt2    t2s   0     0
Vt1    t1s   0     0
Vt0    t0s   0     0
Vsel   sels  0     0
Rt4    t4s   trim4 1k
Rt3    t3s   trim3 1k
Rt2    t2s   trim2 1k
Rt1    t1s   trim1 1k
Rt0    t0s   trim0 1k
Rsel   sels  sel60 1k

Xbias  iref trim4 trim3 trim2 trim1 trim0 sel60 vbp vcp vcn ibuf irep vdd 0 hoonel_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* seven OTA tail units, drains held at the common source of the input pairs
XT1    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT2    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT3    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT4    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT5    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT6    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT7    tail  vbp   vdd   vdd  sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vtail  tail  0     0.65

* buffer bias diode and the test bus pin
XBd    ibuf  ibuf  vdd   vdd  sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Virep  irep  0     0.6

* cascode gates of seven OTAs
Cvcn   vcn   0     50f
Cvcp   vcp   vdd   50f

* ------------------------------------------------------------------------------
* Code sweep at the corner temperature, then code 15 at 0, 27 and 70 C
* ------------------------------------------------------------------------------

* Each operating point's plot is destroyed once read, so a point that fails
* leaves no stale current behind and the run stops on the missing vector.
.control
set num_threads=1
let start = vector(2)
let itail = vector(64)
let ratio = vector(3)
op
let const.start[0] = v(vdd)
let const.start[1] = v(temp)
destroy $curplot
setplot const
let vsup = start[0]
let tcorner = start[1]

let setting = 0
while setting < 2
  let vs = vsup*setting
  alter vsel dc = $&vs
  let code = 0
  while code < 32
    let v4 = vsup*floor(code/16)
    let v3 = vsup*(floor(code/8) - 2*floor(code/16))
    let v2 = vsup*(floor(code/4) - 2*floor(code/8))
    let v1 = vsup*(floor(code/2) - 2*floor(code/4))
    let v0 = vsup*(code - 2*floor(code/2))
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0
    op
    let const.itail[32*setting + code] = i(vtail)/7
    destroy $curplot
    setplot const
    let code = code + 1
  end
  let setting = setting + 1
end

let steps50 = itail[1,31] - itail[0,30]
let steps60 = itail[33,63] - itail[32,62]
let design50 = itail[15]/103
let design60 = itail[47]/103
let dac_min_step_ratio = min(vecmin(steps50)/design50, vecmin(steps60)/design60)
let dac_max_step_ratio = max(vecmax(steps50)/design50, vecmax(steps60)/design60)
let tail_code15_na = itail[15]*1e9

alter vsel dc = 0
alter vt4 dc = 0
alter vt3 dc = $&vsup
alter vt2 dc = $&vsup
alter vt1 dc = $&vsup
alter vt0 dc = $&vsup
let temps = vector(3)
let temps[0] = 27
let temps[1] = 0
let temps[2] = 70
let point = 0
while point < 3
  let tnow = temps[point]
  option temp = $&tnow
  op
  let const.ratio[point] = i(vtail)/7/(10e-9*(v(temp) + 273.15)/300.15)
  destroy $curplot
  setplot const
  let point = point + 1
end
option temp = $&tcorner
let tail_drift_pct = 100*max(abs(ratio[1]/ratio[0] - 1), abs(ratio[2]/ratio[0] - 1))

print dac_min_step_ratio
print dac_max_step_ratio
print tail_drift_pct
print tail_code15_na
.endc

.end

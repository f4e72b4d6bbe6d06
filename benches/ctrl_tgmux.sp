hoonel_ctrl and hoonel_tgmux on transistors with a reset in the middle of each test view
* ==============================================================================
* ctrl_tgmux.sp    reset out of every test view on transistors
* ==============================================================================

.param vdd=1.2

* The flops of the mapped controller settle on the wrong side between coarse
* time points at the default trtol, so trtol is 1 as in every transient that
* contains hoonel_ctrl.
.option trtol=1

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

Vvdd   vdd   0  {vdd}
Vvss   vss   0  0

* strobe and reset, 10 ns edges through 1 kOhm
* Strobe rises at 1, 2, ... 6 us and stays high for 0.4 us. The reset pulses of
* 0.2 us from 1.6, 3.6 and 6.6 us sit in the middle of the strobe-low half of
* BYPASS, BANDPASS and REPLICA, and each view after a reset is stepped to again
* from NORMAL.
Vstb   stb_src 0 pulse(0 {vdd} 1u 10n 10n 0.39u 1u 6)
Rstb   stb_src strobe 1k
Vrst   rst_src 0 pwl(0 0 0.5u 0 0.51u {vdd}
+                    1.6u {vdd} 1.61u 0 1.8u 0 1.81u {vdd}
+                    3.6u {vdd} 3.61u 0 3.8u 0 3.81u {vdd}
+                    6.6u {vdd} 6.61u 0 6.8u 0 6.81u {vdd})
Rrst   rst_src rst_n 1k

* node levels 20 mV apart through 100 kOhm
Vn2    n2_src  0  0.43
Rn2    n2_src  n2  100k
Vvin   vin_src 0  0.45
Rvin   vin_src vin 100k
Vnbp   nbp_src 0  0.47
Rnbp   nbp_src nbp 100k

* replica current, atb held by the tester
Vbias  vbias 0  {vdd}
Iirep  vbias irep 0.8n
Vatb   atb   0  0.6

Cbuf   tbus  vss  50f  $ buffer input gate

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xctrl  rst_n strobe en_n2 en_vin en_nbp en_irep vdd vss hoonel_ctrl
Xmux   n2 vin nbp irep tbus atb en_n2 en_vin en_nbp en_irep vdd vss hoonel_tgmux

* ------------------------------------------------------------------------------
* Switch drives, fraction of vdd
* ------------------------------------------------------------------------------

* A switch is driven by whichever of its two gates is nearer to on, so the lag
* of the local inverters counts.
Bdn2   d_n2   0 v = max(v(en_n2),   {vdd} - v(xmux.en_n2_b))   / {vdd}
Bdvin  d_vin  0 v = max(v(en_vin),  {vdd} - v(xmux.en_vin_b))  / {vdd}
Bdnbp  d_nbp  0 v = max(v(en_nbp),  {vdd} - v(xmux.en_nbp_b))  / {vdd}
Bdirep d_irep 0 v = max(v(en_irep), {vdd} - v(xmux.en_irep_b)) / {vdd}
Brst   rst    0 v = v(rst_n) / {vdd}

* NORMAL: n2 driven and every other switch open
Bnorm  normal 0 v = min(v(d_n2), 1 - max(max(v(d_vin), v(d_nbp)), v(d_irep)))

* switches that neither the old view nor NORMAL drives, one reset each
Bsbyp  stray_bypass   0 v = max(v(d_nbp), v(d_irep))
Bsbnd  stray_bandpass 0 v = max(v(d_vin), v(d_irep))
Bsrep  stray_replica  0 v = max(v(d_vin), v(d_nbp))

.save v(rst) v(d_n2) v(d_vin) v(d_nbp) v(d_irep) v(normal)
+     v(stray_bypass) v(stray_bandpass) v(stray_replica)
.tran 2n 7u

* ------------------------------------------------------------------------------
* Reset in BYPASS, BANDPASS and REPLICA
* ------------------------------------------------------------------------------

* rst_n falling through half of vdd
.meas tran rst_bypass      when v(rst)=0.5 fall=1 from=1.5u
.meas tran rst_bandpass    when v(rst)=0.5 fall=1 from=3.5u
.meas tran rst_replica     when v(rst)=0.5 fall=1 from=6.5u

* old view's switch letting go, and n2 driven
.meas tran break_bypass    when v(d_vin)=0.5  fall=1 from=1.5u
.meas tran break_bandpass  when v(d_nbp)=0.5  fall=1 from=3.5u
.meas tran break_replica   when v(d_irep)=0.5 fall=1 from=6.5u
.meas tran make_bypass     when v(d_n2)=0.5   rise=1 from=1.5u
.meas tran make_bandpass   when v(d_n2)=0.5   rise=1 from=3.5u

* last entry into NORMAL before the release
.meas tran normal_bypass   when v(normal)=0.9 rise=last from=1.5u to=1.8u
.meas tran normal_bandpass when v(normal)=0.9 rise=last from=3.5u to=3.8u
.meas tran normal_replica  when v(normal)=0.9 rise=last from=6.5u to=6.8u
.meas tran held_bypass     min v(normal) from=1.79u to=1.8u
.meas tran held_bandpass   min v(normal) from=3.79u to=3.8u
.meas tran held_replica    min v(normal) from=6.79u to=6.8u

* other switches from before the reset to 0.1 us after its release
.meas tran stray_max_bypass   max v(stray_bypass)   from=1.55u to=1.9u
.meas tran stray_max_bandpass max v(stray_bandpass) from=3.55u to=3.9u
.meas tran stray_max_replica  max v(stray_replica)  from=6.55u to=6.9u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A reset that has left NORMAL again by its release counts as the whole
* 0.2 us pulse.
.meas tran reset_normal_bypass_ns   param='(held_bypass   >= 0.9 ? normal_bypass   - rst_bypass   : 0.2u) * 1e9'
.meas tran reset_normal_bandpass_ns param='(held_bandpass >= 0.9 ? normal_bandpass - rst_bandpass : 0.2u) * 1e9'
.meas tran reset_normal_replica_ns  param='(held_replica  >= 0.9 ? normal_replica  - rst_replica  : 0.2u) * 1e9'
.meas tran reset_normal_ns          param='max(max(reset_normal_bypass_ns, reset_normal_bandpass_ns), reset_normal_replica_ns)'

.meas tran reset_gap_bypass_ns      param='(make_bypass   - break_bypass)   * 1e9'
.meas tran reset_gap_bandpass_ns    param='(make_bandpass - break_bandpass) * 1e9'
.meas tran reset_release_replica_ns param='(break_replica - rst_replica)    * 1e9'
.meas tran reset_bbm_ns             param='min(reset_gap_bypass_ns, reset_gap_bandpass_ns)'

.meas tran reset_stray              param='max(max(stray_max_bypass, stray_max_bandpass), stray_max_replica)'

.end

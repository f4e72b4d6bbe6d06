ctrl_tgmux: view controller and test multiplexer on transistors
* ==============================================================================
* ctrl_tgmux.sp    view sequence through ctrl and tgmux
* ==============================================================================

.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/ctrl/hoonel_ctrl.spice
.include ../cells/hoonel_tgmux.spice

* With the default trtol and reltol, latches in the flops flip between time
* points (seen at tt and ff), so both are tightened instead of the time step.
* abstol below 1e-13 stops ss with 'timestep too small'.
.option abstol=1e-13
.option method=gear trtol=1 reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
Vvdd   vdd   0  {vdd}
Vvss   vss   0  0
Vbias  vbias 0  {vdd}

* Reset and strobe, 10 ns edges through 1 kOhm
* Strobe rises at 2, 3, ... 8 us and falls 0.4 us later. Reset is low until 1 us,
* then from 6.6 to 6.9 us (strobe low, BYPASS) and from 8.2 to 8.5 us (strobe
* high until 8.4 us, BANDPASS gates open).
Vrst   rst_src 0 pwl(0 0 1u 0 1.01u {vdd} 6.6u {vdd} 6.61u 0 6.9u 0 6.91u {vdd}
+                    8.2u {vdd} 8.21u 0 8.5u 0 8.51u {vdd})
Rrst   rst_src rst_n 1k
Vstb   stb_src 0 pulse(0 {vdd} 2u 10n 10n 0.39u 1u 7)
Rstb   stb_src strobe 1k

* Node levels 20 mV apart, 100 kOhm source resistance
Vn2    n2_src  0  0.43
Rn2    n2_src  n2_m  100k
Vn2m   n2_m    n2    0
Vvin   vin_src 0  0.45
Rvin   vin_src vin 100k
Vnbp   nbp_src 0  0.47
Rnbp   nbp_src nbp_m 100k
Vnbpm  nbp_m   nbp   0

* Replica current from the bias block, atb held by the tester at vcm
Iirep  vbias irep 0.8n
Vatb   atb   0    0.45

* Buffer input gate on tbus
Cbuf   tbus  vss  50f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xctrl  rst_n strobe en_n2 en_vin en_nbp en_irep vdd vss hoonel_ctrl
Xmux   n2 vin nbp irep tbus atb en_n2 en_vin en_nbp en_irep vdd vss hoonel_tgmux

* ------------------------------------------------------------------------------
* Enables and gate drive of each switch
* ------------------------------------------------------------------------------
* A switch counts as driven by whichever of its two gates is nearer to on,
* normalised to vdd, so the lag of the local inverters is included.
Ben2   e_n2   0 v = v(en_n2)   / {vdd}
Benvin e_vin  0 v = v(en_vin)  / {vdd}
Benbp  e_nbp  0 v = v(en_nbp)  / {vdd}
Beirep e_irep 0 v = v(en_irep) / {vdd}
Bdn2   d_n2   0 v = max(v(en_n2),   {vdd} - v(xmux.en_n2_b))   / {vdd}
Bdvin  d_vin  0 v = max(v(en_vin),  {vdd} - v(xmux.en_vin_b))  / {vdd}
Bdnbp  d_nbp  0 v = max(v(en_nbp),  {vdd} - v(xmux.en_nbp_b))  / {vdd}
Bdirep d_irep 0 v = max(v(en_irep), {vdd} - v(xmux.en_irep_b)) / {vdd}

* Conflicting pairs are any two of n2, vin and nbp, and irep with vin or nbp
Bencon en_conflict 0 v = max(max(min(v(e_n2), v(e_vin)), min(v(e_n2), v(e_nbp))),
+                            max(min(v(e_vin), v(e_nbp)), max(min(v(e_irep), v(e_vin)), min(v(e_irep), v(e_nbp)))))
Btgcon tg_conflict 0 v = max(max(min(v(d_n2), v(d_vin)), min(v(d_n2), v(d_nbp))),
+                            max(min(v(d_vin), v(d_nbp)), max(min(v(d_irep), v(d_vin)), min(v(d_irep), v(d_nbp)))))
Bopen  driven  0 v = max(max(v(d_n2), v(d_vin)), max(v(d_nbp), v(d_irep)))

.tran 2n 9.4u

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* tbus against the source of each view, mV
.meas tran tbus_normal      find v(tbus)       at=1.9u
.meas tran tbus_bypass      find v(tbus)       at=2.9u
.meas tran tbus_bandpass    find v(tbus)       at=3.9u
.meas tran tbus_replica     find v(tbus)       at=4.9u
.meas tran tbus_normal2     find v(tbus)       at=5.9u
.meas tran n2_level         find v(n2)         at=1.9u
.meas tran vin_level        find v(vin)        at=2.9u
.meas tran nbp_level        find v(nbp)        at=3.9u
.meas tran err_normal_mv    param='(tbus_normal   - n2_level)  * 1e3'
.meas tran err_bypass_mv    param='(tbus_bypass   - vin_level) * 1e3'
.meas tran err_bandpass_mv  param='(tbus_bandpass - nbp_level) * 1e3'
.meas tran err_replica_mv   param='(tbus_replica  - n2_level)  * 1e3'
.meas tran err_normal2_mv   param='(tbus_normal2  - n2_level)  * 1e3'

* tbus held on its own capacitance while every gate is open, mV
.meas tran tbus_break       find v(tbus)       at=2.35u
.meas tran hold_step_mv     param='(tbus_break - tbus_normal) * 1e3'

* Current into atb, nA
.meas tran iatb_normal      avg i(vatb) from=1.6u to=1.95u
.meas tran iatb_bypass      avg i(vatb) from=2.6u to=2.95u
.meas tran iatb_bandpass    avg i(vatb) from=3.6u to=3.95u
.meas tran iatb_replica     avg i(vatb) from=4.6u to=4.95u
.meas tran iatb_normal2     avg i(vatb) from=5.6u to=5.95u
.meas tran iatb_normal_na   param='iatb_normal   * 1e9'
.meas tran iatb_bypass_na   param='iatb_bypass   * 1e9'
.meas tran iatb_bandpass_na param='iatb_bandpass * 1e9'
.meas tran iatb_replica_na  param='iatb_replica  * 1e9'
.meas tran iatb_normal2_na  param='iatb_normal2  * 1e9'
.meas tran irep_steered_v   find v(irep)       at=1.9u

* Make after break, ns from the old switch let go to the new one driven
.meas tran break_bypass     when v(d_n2)=0.5   fall=1 td=1.5u
.meas tran make_bypass      when v(d_vin)=0.5  rise=1 td=1.5u
.meas tran break_bandpass   when v(d_vin)=0.5  fall=1 td=2.5u
.meas tran make_bandpass    when v(d_nbp)=0.5  rise=1 td=2.5u
.meas tran break_replica    when v(d_nbp)=0.5  fall=1 td=3.5u
.meas tran make_replica     when v(d_irep)=0.5 rise=1 td=3.5u
.meas tran break_normal     when v(d_irep)=0.5 fall=1 td=4.5u
.meas tran make_normal      when v(d_n2)=0.5   rise=1 td=4.5u
.meas tran gap_bypass_ns    param='(make_bypass   - break_bypass)   * 1e9'
.meas tran gap_bandpass_ns  param='(make_bandpass - break_bandpass) * 1e9'
.meas tran gap_replica_ns   param='(make_replica  - break_replica)  * 1e9'
.meas tran gap_normal_ns    param='(make_normal   - break_normal)   * 1e9'

* Largest level of two conflicting enables at once over the whole run, and of
* two conflicting switch drives outside the reset pulses, fraction of vdd
.meas tran en_conflict_max  max v(en_conflict) from=1.1u  to=9.4u
.meas tran tg_conflict_a    max v(tg_conflict) from=1.1u  to=6.55u
.meas tran tg_conflict_b    max v(tg_conflict) from=6.95u to=8.15u
.meas tran tg_conflict_max  param='max(tg_conflict_a, tg_conflict_b)'
.meas tran tg_conflict_rst  max v(tg_conflict) from=6.55u to=6.95u

* Largest switch drive while strobe is high, from 50 ns after each rising edge
.meas tran open_1           max v(driven) from=2.05u to=2.39u
.meas tran open_2           max v(driven) from=3.05u to=3.39u
.meas tran open_3           max v(driven) from=4.05u to=4.39u
.meas tran open_4           max v(driven) from=5.05u to=5.39u
.meas tran open_5           max v(driven) from=6.05u to=6.39u
.meas tran open_6           max v(driven) from=7.05u to=7.39u
.meas tran open_7           max v(driven) from=8.05u to=8.19u
.meas tran open_max         param='max(max(max(open_1, open_2), max(open_3, open_4)), max(max(open_5, open_6), open_7))'

* Reset in BYPASS with strobe low, and with strobe high after the next strobe
.meas tran reset_low_n2     find v(d_n2)       at=6.85u
.meas tran reset_low_vin    find v(d_vin)      at=6.85u
.meas tran next_view_vin    find v(d_vin)      at=7.9u
.meas tran reset_high_n2    find v(d_n2)       at=8.35u
.meas tran reset_high_nbp   find v(d_nbp)      at=8.35u
.meas tran after_reset_n2   find v(d_n2)       at=9.3u
.meas tran after_reset_nbp  find v(d_nbp)      at=9.3u

* Node leakage into the open switches, pA
.meas tran leak_n2          avg i(vn2m)  from=2.6u to=2.95u
.meas tran leak_nbp         avg i(vnbpm) from=2.6u to=2.95u
.meas tran leak_n2_pa       param='leak_n2  * 1e12'
.meas tran leak_nbp_pa      param='leak_nbp * 1e12'

* Supply current in NORMAL, nA
.meas tran idle_vdd         avg i(vvdd)  from=1.6u to=1.95u
.meas tran idle_vdd_na      param='-idle_vdd * 1e9'

.end

* ==============================================================================
* hoonel.spice    Hoonel 50/60 Hz notch, top level
* ==============================================================================

.subckt hoonel vdd vss vin vcm iref out atb trim4 trim3 trim2 trim1 trim0 sel60 rst_n strobe

* bias and trim
Xbias  iref trim4 trim3 trim2 trim1 trim0 sel60 vbp vcp vcn ibuf irep vdd vss hoonel_bias

* notch loop and band-pass tap
Xbq    vin vcm n1 n2 nbp vbp vcp vcn vdd vss hoonel_biquad

* integrator hold at power-up
Xsettle vbp n1 n2 vin vcm vdd vss hoonel_settle

* test mode
Xctrl  rst_n strobe en_n2 en_vin en_nbp en_irep vdd vss hoonel_ctrl
Xmux   n2 vin nbp irep tbus atb en_n2 en_vin en_nbp en_irep vdd vss hoonel_tgmux

* output buffer
Xbuf   tbus out ibuf vdd vss hoonel_buffer

* wire loads
Cw_vbp   vbp   vdd  50f
Cw_vcp   vcp   vdd  50f
Cw_vcn   vcn   vss  50f
Cw_tbus  tbus  vss  20f
Cw_out   out   vss  50f

.ends hoonel

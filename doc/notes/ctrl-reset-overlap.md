# Overlap of two test-bus switches on a reset

## 1. Failure

The ctrl_tgmux bench pulses rst_n low for 0.2 us in the middle of BYPASS, BANDPASS and REPLICA on the mapped controller and hoonel_tgmux. The own row ctrl_reset_bbm (at least 0 ns) reads 0.019 ns at tt and 0.141 ns at slow_cold, but -0.063 ns at fast_hot (runs r21 and r22, schematic). A rerun at fast_hot with a 0.02 ns step limit read -0.064 ns, so the figure is not a step artefact.

## 2. Cause

A strobe parts the views by protocol: its rising edge opens every gate and its falling edge closes the new one. A reset has no such pause. The controller's asynchronous reset drops the old view's enable and raises en_n2 on the same edge, so only gate delay parts them. In the BYPASS reset at fast_hot en_vin falls through vdd/2 at 1605.70 ns, but the mux's local inverter pulls en_vin_b up through its 0.15u/1u PMOS (kept long for 30 pA of off current at ff 70 C) and crosses vdd/2 only at 1605.93 ns, while en_n2 rises through vdd/2 at 1605.87 ns. The old PMOS and the new NMOS then conduct together for about 64 ps.

## 3. Fix

None yet. The overlap joins vin and n2 through tbus (about 20 fF) for 64 ps, which moves n2 by far less than anything the sampler can see, so the row stays in signoff/pending. A fix needs the reset path of hoonel_ctrl (for example NORMAL's enable held back by the other enables' inverted copies) or faster local inverters in the mux, whose leakage must then be checked again at ff 70 C.

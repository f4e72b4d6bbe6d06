# ==============================================================================
# constraint.sdc    hoonel_ctrl timing against the tester
# ==============================================================================

current_design hoonel_ctrl

# ------------------------------------------------------------------------------
# Tester strobe
# ------------------------------------------------------------------------------
# Times are in ns. The strobe rises every 2 ms and stays high for 0.5 ms.
create_clock -name strobe -period 2000000 -waveform {0 500000} [get_ports strobe]

# The tester's 1 us edge lies far beyond the 2.5 ns end of the library's tables,
# so the delay of the strobe buffer is extrapolated. The edge itself is simulated
# on the mapped transistors by the views bench.
set_input_transition 1000 [get_ports strobe]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# The tester moves rst_n only while strobe is low, no sooner than one strobe
# edge (1 us) after the fall and no later than 1 us before the next rise.
# Recovery and removal are timed against that window.
set_input_transition 10 [get_ports rst_n]
set_input_delay -clock strobe -clock_fall -min 1000    [get_ports rst_n]
set_input_delay -clock strobe -clock_fall -max 1499000 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Loads and derate
# ------------------------------------------------------------------------------
# gates of one transmission gate and its inverter, with their wire
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# restore_clock.tcl    strobe waveform back after global routing
# ==============================================================================

# The stock global-route step writes its reference SDC and then recreates the
# clock from its period alone, which moves the strobe's fall from 0.5 ms to 1 ms
# for every later step. The constraints are read again here to undo that.
read_sdc $::env(FLOW_SDC_FILE)
set_propagated_clock [all_clocks]

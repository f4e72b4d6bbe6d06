# ==============================================================================
# figures.tcl    routing violations and worst slack of the routed block
# ==============================================================================

package require json

set results $::env(FLOW_RESULTS)
set logs    $::env(FLOW_LOGS)
set library $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

proc need { path } {
    if { ![file exists $path] } {
        puts stderr "figures.tcl: $path is missing"
        exit 1
    }
    return $path
}

# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
set channel [open [need $logs/5_2_route.json]]
set metrics [json::json2dict [read $channel]]
close $channel
if { ![dict exists $metrics detailedroute__route__drc_errors] } {
    puts stderr "figures.tcl: 5_2_route.json holds no violation count"
    exit 1
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if { ![string is integer -strict $violations] } {
    puts stderr "figures.tcl: violation count '$violations' is not a number"
    exit 1
}

# ------------------------------------------------------------------------------
# Timing at both corners
# ------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow [need $library/sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [need $library/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [need $results/6_final.odb]

# The project's constraints are read rather than the flow's last SDC, so the
# derate and the strobe waveform are exactly those of constraint.sdc.
read_sdc [need $::env(FLOW_SDC_FILE)]
set_propagated_clock [all_clocks]
read_spef [need $results/6_final.spef]

set setup 1e30
set hold  1e30
foreach corner {slow fast} {
    set corner_setup [worst_slack -max -corner $corner]
    set corner_hold  [worst_slack -min -corner $corner]
    puts stderr [format "%-5s setup %10.1f ns   hold %10.1f ns" $corner $corner_setup $corner_hold]
    set setup [expr { min($setup, $corner_setup) }]
    set hold  [expr { min($hold, $corner_hold) }]
}

# An unconstrained design reports an infinite slack, which must not pass.
if { $setup > 1e29 || $hold > 1e29 } {
    puts stderr "figures.tcl: no constrained path was timed"
    exit 1
}

# OpenSTA keeps times in single precision, so near the 2 ms period a slack is
# good to about 0.2 ns and is printed to 0.1 ns.
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.1f" $setup]
puts [format "hold_slack_ns = %.1f" $hold]

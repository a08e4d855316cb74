# ==============================================================================
# flow_delays.tcl  --  clock-to-port delays of the routed logic
# ==============================================================================

# Usage: tclsh scripts/flow_delays.tcl FLOW_FOLDER
# Prints the longest clock-pin-to-port delay of the control ports at the
# slow, typical and fast Liberty, and the port that has it.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/flow_delays.tcl FLOW_FOLDER"
    exit 2
}
set work [file normalize [lindex $argv 0]]

set env(FLOW_RESULTS) [file join $work results ihp-sg13g2 sar_logic base]
set env(FLOW_PATHS)   [file join $work paths]
file delete -force $env(FLOW_PATHS)
exec openroad -no_splash -exit [file join $root scripts flow_paths.tcl] > [file join $work paths.log] 2>@1

foreach corner {slow typical fast} {
    set delays [flow_report::port_delays [flow_report::read_text [file join $env(FLOW_PATHS) $corner.json]]]
    lassign [flow_report::slowest_port $delays] port delay
    puts [format "port_delay_%s_ns = %.3f (%s, %d control ports)" $corner $delay $port [dict size $delays]]
}

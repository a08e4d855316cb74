# ==============================================================================
# flow_slack.tcl  --  worst slack of the routed logic at each corner
# ==============================================================================

# Run in openroad with FLOW_RESULTS set. report_worst_slack refuses -corner,
# so the worst path of each corner is found with find_timing_paths.

set results   $::env(FLOW_RESULTS)
set platform  $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -corner $corner -path_delay $delay \
            -group_path_count 1 -sort_by_slack]
        if {[llength $ends] == 0} {
            puts "slack $corner $check none"
            continue
        }
        set worst [get_property [lindex $ends 0] slack]
        puts "slack $corner $check $worst [get_full_name [get_property [lindex $ends 0] endpoint]]"
    }
}

# ==============================================================================
# flow.tcl  --  slack and route violations of the routed logic
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]

set run_folder $env(SIGNOFF_DIR)
set corners {slow fast}

# ------------------------------------------------------------------------------
# Stock flow in this run's own folder
# ------------------------------------------------------------------------------

set work [file join $run_folder flow]
exec tclsh [file join $root scripts flow.tcl] $work >@ stdout 2>@ stderr

set results [file join $work results ihp-sg13g2 sar_logic base]
set logs    [file join $work logs ihp-sg13g2 sar_logic base]

# ------------------------------------------------------------------------------
# Slack at each corner, from the routed database and its parasitics
# ------------------------------------------------------------------------------

set env(FLOW_RESULTS) $results
set slack_report [file join $run_folder slack.txt]
exec openroad -no_splash -exit [file join $root scripts flow_slack.tcl] > $slack_report 2>@1

set figures [flow_report::slack [flow_report::read_text $slack_report] $corners]
foreach corner $corners {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.4f" $check $corner [dict get $figures [list $corner $check]]]
    }
}
puts [format "setup_slack_ns = %.4f" [flow_report::worst $figures $corners setup]]
puts [format "hold_slack_ns = %.4f" [flow_report::worst $figures $corners hold]]

# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------

set route [flow_report::read_text [file join $logs 5_2_route.json]]
puts "route_violations = [flow_report::route_violations $route]"

# ==============================================================================
# flow.test  --  tests of the routed logic's slack and route figures
# ==============================================================================

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts flow_report.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    flow_report::read_text [file join $::cases $name]
}

# ------------------------------------------------------------------------------
# Slack per corner
# ------------------------------------------------------------------------------

test slack-known {each corner and check reads its own line} -body {
    set figures [flow_report::slack [case_text flow_slack.txt] {slow fast}]
    list [dict get $figures {slow setup}] [dict get $figures {slow hold}] \
        [dict get $figures {fast setup}] [dict get $figures {fast hold}]
} -result {0.1234 0.0567 0.8910 0.0212}

test slack-worst {the worst of both corners, each check on its own} -body {
    set figures [flow_report::slack [case_text flow_slack.txt] {slow fast}]
    list [flow_report::worst $figures {slow fast} setup] \
        [flow_report::worst $figures {slow fast} hold]
} -result {0.1234 0.0212}

test slack-worst-swapped {the corners in the other order give the same worst} -body {
    set figures [flow_report::slack [case_text flow_slack_swapped.txt] {fast slow}]
    list [flow_report::worst $figures {fast slow} setup] \
        [flow_report::worst $figures {fast slow} hold]
} -result {0.1234 0.0212}

test slack-repeated {a repeated corner and check keeps its worst, negative included} -body {
    set figures [flow_report::slack [case_text flow_slack_repeated.txt] {slow fast}]
    list [dict get $figures {slow setup}] [dict get $figures {fast hold}]
} -result {-0.0500 0.0100}

test slack-garbled {a slack that is not a number fails} -body {
    flow_report::slack [case_text flow_slack_garbled.txt] {slow fast}
} -returnCodes error -result {no hold slack at corner slow: 'none'}

test slack-missing-check {a corner without its hold line fails} -body {
    flow_report::slack [case_text flow_slack_short.txt] {slow fast}
} -returnCodes error -result {no hold slack at corner fast}

test slack-empty {a report with no slack line fails} -body {
    flow_report::slack "OpenROAD v2.0\n" {slow fast}
} -returnCodes error -result {no setup slack at corner slow}

test slack-missing-report {a missing report fails} -body {
    case_text flow_slack_none.txt
} -returnCodes error -match glob -result {no report *flow_slack_none.txt}

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

test route-known {the count of detailed-route violations} -body {
    flow_report::route_violations [case_text flow_route.json]
} -result 3

test route-missing {metrics without the count fail} -body {
    flow_report::route_violations [case_text flow_route_missing.json]
} -returnCodes error -result {route metrics hold no detailedroute__route__drc_errors}

test route-garbled {a cut-off metrics file fails} -body {
    flow_report::route_violations [case_text flow_route_garbled.json]
} -returnCodes error -result {route metrics are not JSON}

test route-not-count {a count that is not a whole number fails} -body {
    flow_report::route_violations {{"detailedroute__route__drc_errors": 2.5}}
} -returnCodes error -result {route violations are '2.5', not a count}

# ------------------------------------------------------------------------------
# Clock-to-port delays
# ------------------------------------------------------------------------------

test delays-known {delay counts from the launching edge at the clock port} -body {
    set delays [flow_report::port_delays [case_text flow_paths.json]]
    list [format %.3f [dict get $delays ptr_a\[5\]]] [format %.3f [dict get $delays en_r]]
} -result {1.431 1.785}

test delays-slowest {the longest delay is found in either order} -body {
    set first [flow_report::slowest_port [flow_report::port_delays [case_text flow_paths.json]]]
    set second [flow_report::slowest_port [flow_report::port_delays [case_text flow_paths_swapped.json]]]
    list [lindex $first 0] [format %.3f [lindex $first 1]] \
        [lindex $second 0] [format %.3f [lindex $second 1]]
} -result {en_r 1.785 en_r 1.785}

test delays-garbled {a time that is not a number fails} -body {
    flow_report::port_delays [case_text flow_paths_garbled.json]
} -returnCodes error -result {path to ptr_a[5] has a garbled time}

test delays-no-edge {a path without its clock edge fails} -body {
    flow_report::port_delays [case_text flow_paths_no_edge.json]
} -returnCodes error -result {path to ptr_a[5] has no launching edge}

test delays-empty {a report with no path fails} -body {
    flow_report::port_delays {{"checks": []}}
} -returnCodes error -result {path report holds no path}

test delays-not-json {a text report in place of JSON fails} -body {
    flow_report::port_delays "Startpoint: ptr_a\[5\]\n"
} -returnCodes error -result {path report is not a JSON report_checks}

cleanupTests

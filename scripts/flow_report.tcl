# ==============================================================================
# flow_report.tcl  --  slack and route figures of the routed logic
# ==============================================================================

package require json

namespace eval flow_report {}

# A plain decimal number; nan and inf are refused
proc flow_report::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Lines "slack CORNER setup|hold VALUE [ENDPOINT]" from flow_slack.tcl, in ns.
# Where a corner and check appear more than once, the worst is kept.
proc flow_report::slack {text corners} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^slack\s+(\S+)\s+(setup|hold)\s+(\S+)} $line -> corner check value]} {
            continue
        }
        if {![is_number $value]} {
            error "no $check slack at corner $corner: '$value'"
        }
        set key [list $corner $check]
        if {![dict exists $figures $key] || $value < [dict get $figures $key]} {
            dict set figures $key $value
        }
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $figures [list $corner $check]]} {
                error "no $check slack at corner $corner"
            }
        }
    }
    return $figures
}

proc flow_report::worst {figures corners check} {
    set worst {}
    foreach corner $corners {
        set value [dict get $figures [list $corner $check]]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Detailed-route violations from the flow's 5_2_route.json
proc flow_report::route_violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "route metrics are not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "route metrics hold no $key"
    }
    set count [dict get $metrics $key]
    if {![string is entier -strict $count] || $count < 0} {
        error "route violations are '$count', not a count"
    }
    return $count
}

proc flow_report::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Clock-pin-to-port delay of every path in a JSON report_checks, in ns: the
# data arrival less the launching edge at the clock port
proc flow_report::port_delays {text} {
    if {[catch {json::json2dict $text} report] || ![dict exists $report checks]} {
        error "path report is not a JSON report_checks"
    }
    set delays [dict create]
    foreach check [dict get $report checks] {
        foreach key {endpoint data_arrival_time source_clock_path} {
            if {![dict exists $check $key]} {
                error "path report has a path without $key"
            }
        }
        set clock_path [dict get $check source_clock_path]
        if {[llength $clock_path] == 0 || ![dict exists [lindex $clock_path 0] arrival]} {
            error "path to [dict get $check endpoint] has no launching edge"
        }
        set edge [dict get [lindex $clock_path 0] arrival]
        set arrival [dict get $check data_arrival_time]
        if {![is_number $edge] || ![is_number $arrival]} {
            error "path to [dict get $check endpoint] has a garbled time"
        }
        dict set delays [dict get $check endpoint] [expr {1e9 * ($arrival - $edge)}]
    }
    if {[dict size $delays] == 0} {
        error "path report holds no path"
    }
    return $delays
}

# The port with the longest delay, and that delay
proc flow_report::slowest_port {delays} {
    set worst_port {}
    dict for {port delay} $delays {
        if {$worst_port eq {} || $delay > [dict get $delays $worst_port]} {
            set worst_port $port
        }
    }
    return [list $worst_port [dict get $delays $worst_port]]
}

# ==============================================================================
# measure.tcl  --  channel figures from the bench's files
# ==============================================================================

namespace eval measure {}

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] \
            || [string match -nocase *inf* $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# ------------------------------------------------------------------------------
# Output record
# ------------------------------------------------------------------------------

# Strobed codes less the ones read before any conversion and the discarded
# samples, cut to the record length.
proc measure::record {codes skipped length} {
    set needed [expr {$skipped + $length}]
    if {[llength $codes] < $needed} {
        error "[llength $codes] codes, need $needed ($skipped skipped and $length kept)"
    }
    return [lrange $codes $skipped [expr {$needed - 1}]]
}

# ------------------------------------------------------------------------------
# Reference error
# ------------------------------------------------------------------------------

# Rows of "time period error_a error_b" in volts, one per falling clock edge.
# A evaluates in its periods 1 to 7 and B four periods later, so each
# reference is judged only at its own sub-SAR's edges after the given time.
proc measure::reference_error {path from} {
    set worst_a ""
    set worst_b ""
    set line_number 0
    foreach line [split [read_text $path] "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[llength $line] != 4} {
            error "$path:$line_number: expected four columns, got '$line'"
        }
        lassign $line time period error_a error_b
        set time    [number $time "$path:$line_number time"]
        set period  [number $period "$path:$line_number period"]
        set error_a [number $error_a "$path:$line_number error_a"]
        set error_b [number $error_b "$path:$line_number error_b"]
        if {$period != round($period) || $period < 0 || $period > 7} {
            error "$path:$line_number: period '$period' outside 0 .. 7"
        }
        if {$time < $from} continue

        set period [expr {int(round($period))}]
        if {$period != 0 && ($worst_a eq "" || abs($error_a) > $worst_a)} {
            set worst_a [expr {abs($error_a)}]
        }
        set period_b [expr {($period + 4) % 8}]
        if {$period_b != 0 && ($worst_b eq "" || abs($error_b) > $worst_b)} {
            set worst_b [expr {abs($error_b)}]
        }
    }
    if {$worst_a eq "" || $worst_b eq ""} {
        error "$path: no comparator edge of both sub-SARs after $from s"
    }
    return [list $worst_a $worst_b]
}

# ------------------------------------------------------------------------------
# Logic power
# ------------------------------------------------------------------------------

# Total of OpenSTA's report_power, in watts
proc measure::sta_total_power {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%} $line -> internal switching leakage total]} {
            return [number $total "report_power total"]
        }
    }
    error "report_power printed no Total line"
}

# ------------------------------------------------------------------------------
# Single values
# ------------------------------------------------------------------------------

proc measure::single_value {path} {
    set words [regexp -all -inline {\S+} [read_text $path]]
    if {[llength $words] != 1} {
        error "$path: expected one number, got '[join $words]'"
    }
    return [number [lindex $words 0] $path]
}

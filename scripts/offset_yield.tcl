# ==============================================================================
# offset_yield.tcl  --  yield of the A-B comparator offset difference
# ==============================================================================

namespace eval offset_yield {}

# ------------------------------------------------------------------------------
# Offsets of the comparator_offset row, in sample order
# ------------------------------------------------------------------------------

proc offset_yield::offsets {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [split [lindex $lines 0] ,]
    set row_column   [lsearch -exact $header row]
    set where_column [lsearch -exact $header where]
    set value_column [lsearch -exact $header value]
    if {$row_column < 0 || $where_column < 0 || $value_column < 0} {
        error "$path: no row, where and value columns"
    }

    set samples {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields $row_column] ne "comparator_offset"} continue
        set where [lindex $fields $where_column]
        set value [lindex $fields $value_column]
        if {![regexp {(\d+)$} $where -> sample]} {
            error "$path: '$where' names no sample"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$path: sample $sample has no offset ('$value')"
        }
        lappend samples [list [scan $sample %d] $value]
    }
    if {[llength $samples] < 2} {
        error "$path: fewer than two comparator_offset samples"
    }
    return [lmap pair [lsort -integer -index 0 $samples] {lindex $pair 1}]
}

# ------------------------------------------------------------------------------
# Pairs of consecutive samples stand for comparators A and B
# ------------------------------------------------------------------------------

proc offset_yield::pairs {offsets limit} {
    if {[llength $offsets] % 2} {
        set offsets [lrange $offsets 0 end-1]
    }
    set count 0
    set passed 0
    set worst 0.0
    foreach {a b} $offsets {
        set difference [expr {abs($a - $b)}]
        incr count
        if {$difference < $limit} {
            incr passed
        }
        set worst [expr {max($worst, $difference)}]
    }
    return [dict create pairs $count passed $passed \
                yield [expr {double($passed) / $count}] worst $worst]
}

# ------------------------------------------------------------------------------
# Command line: values.csv and the limit in mV
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "offset_yield.tcl"} {
    lassign $argv path limit
    if {![string is double -strict $limit] || $limit <= 0} {
        puts stderr "usage: tclsh offset_yield.tcl values.csv limit_mv"
        exit 2
    }
    if {[catch {offset_yield::pairs [offset_yield::offsets $path] $limit} result]} {
        puts stderr "offset_yield: $result"
        exit 1
    }
    puts [format "offset_pairs = %d" [dict get $result pairs]]
    puts [format "offset_pairs_within_%s_mv = %d" $limit [dict get $result passed]]
    puts [format "offset_pair_yield = %.4f" [dict get $result yield]]
    puts [format "offset_pair_worst_mv = %.3f" [dict get $result worst]]
}

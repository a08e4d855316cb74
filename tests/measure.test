# ==============================================================================
# measure.test  --  tests of the dump reader and channel figures
# ==============================================================================

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts vcd.tcl]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Value change dumps
# ------------------------------------------------------------------------------

test codes-msb-first {codes at each strobe, first name most significant} -body {
    vcd::codes [vcd::read [file join $cases strobe.vcd]] strobe {b2 b1 b0}
} -result {4 1 3}

test codes-lsb-first {reversed bit order reverses the weights} -body {
    vcd::codes [vcd::read [file join $cases strobe.vcd]] strobe {b0 b1 b2}
} -result {1 4 6}

test dump-times {times are scaled to seconds} -body {
    set dump [vcd::read [file join $cases strobe.vcd]]
    list [dict get $dump seconds] [near [dict get $dump end] 6e-9 1e-18]
} -result {1e-15 1}

test unknown-bit {an unknown bit at a strobe is an error} -body {
    vcd::codes [vcd::read [file join $cases strobe_unknown.vcd]] strobe {b0}
} -returnCodes error -match glob -result {bit 'b0' is 'x'*}

test time-backwards {a dump whose time runs backwards is an error} -body {
    vcd::read [file join $cases garbled.vcd]
} -returnCodes error -match glob -result {*runs backwards}

test missing-dump {a missing dump is an error} -body {
    vcd::read [file join $cases none.vcd]
} -returnCodes error -match glob -result {no value change dump*}

test missing-signal {asking for a signal that is not dumped is an error} -body {
    vcd::codes [vcd::read [file join $cases strobe.vcd]] strobe {b3 b1 b0}
} -returnCodes error -result {no signal 'b3' in the dump}

test rewrite {a rewritten dump reads back with its new names} -body {
    set dump [vcd::read [file join $cases strobe.vcd]]
    set path [makeFile {} rewritten.vcd]
    vcd::write $dump $path top {strobe dvalid b2 {dout[2]}}
    set again [vcd::read $path]
    list [dict get $again seconds] [dict get $again changes dout\[2\]]
} -result {1e-12 {{0.0 0} {1e-9 1} {3e-9 0}}}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

test record-cut {skipped codes are dropped and the record cut to length} -body {
    measure::record {9 9 9 9 1 2 3 4 5} 4 3
} -result {1 2 3}

test record-short {too few codes is an error} -body {
    measure::record {9 9 9 9 1 2} 4 3
} -returnCodes error -result {6 codes, need 7 (4 skipped and 3 kept)}

# ------------------------------------------------------------------------------
# Reference error
# ------------------------------------------------------------------------------

test vref-own-edges {each reference is judged only at its own sub-SAR's edges} -body {
    lmap value [measure::reference_error [file join $cases vref_edges.txt] 2e-9] {format %.4f $value}
} -result {0.0100 0.0025}

test vref-own-edges-swapped {the same with the larger errors on the other side} -body {
    lmap value [measure::reference_error [file join $cases vref_edges_swapped.txt] 2e-9] {format %.4f $value}
} -result {0.0025 0.0009}

test vref-garbled {a row that is not four numbers is an error} -body {
    measure::reference_error [makeFile "1e-9 1 0.001\n" vref_short.txt] 0
} -returnCodes error -match glob -result {*expected four columns*}

test vref-bad-period {a period outside 0 to 7 is an error} -body {
    measure::reference_error [makeFile "1e-9 9 0.001 0.002\n" vref_period.txt] 0
} -returnCodes error -match glob -result {*outside 0 .. 7}

test vref-empty {no edge in the window is an error} -body {
    measure::reference_error [file join $cases vref_edges.txt] 1e-6
} -returnCodes error -match glob -result {*no comparator edge*}

# ------------------------------------------------------------------------------
# Logic power and single values
# ------------------------------------------------------------------------------

test sta-total {the Total line of report_power is read in watts} -body {
    measure::sta_total_power [measure::read_text [file join $cases sta_power.txt]]
} -result 0.000705

test sta-missing {a report without a Total line is an error} -body {
    measure::sta_total_power "Group Internal\nSequential 1 2 3 4 90.0%\n"
} -returnCodes error -result {report_power printed no Total line}

test single-value {one number is read} -body {
    measure::single_value [makeFile "  1.2345e-01\n" one.txt]
} -result 0.12345

test single-garbled {anything but one number is an error} -body {
    measure::single_value [makeFile "1.0 2.0\n" two.txt]
} -returnCodes error -match glob -result {*expected one number*}

test single-nan {nan is an error} -body {
    measure::single_value [makeFile "nan\n" nan.txt]
} -returnCodes error -match glob -result {*is not a number}

cleanupTests

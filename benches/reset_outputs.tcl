# ==============================================================================
# reset_outputs.tcl  --  unknown outputs in the reset testbench's log
# ==============================================================================

namespace eval reset {}

proc reset::read_log {path} {
    if {![file readable $path]} {
        error "no reset test log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The log holds one line of output names, one line of output bits for every
# sample (x and z are unknown) and a closing line. Returns a dict of the
# sample count and the names of the outputs unknown in any sample, in port
# order. A log that stops early or holds a malformed sample is an error.
proc reset::unknown_outputs {text} {
    set names {}
    set samples 0
    set unknown [dict create]
    set finished 0

    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^names (.+)$} $line -> list]} {
            set names $list
        } elseif {[regexp {^outputs (\S*)$} $line -> bits]} {
            incr samples
            if {![llength $names]} {
                error "sample $samples comes before the output names"
            }
            if {[string length $bits] != [llength $names]} {
                error "sample $samples has [string length $bits] bits, expected [llength $names]"
            }
            if {![regexp {^[01xXzZ]+$} $bits]} {
                error "sample $samples is not made of 0, 1, x and z: '$bits'"
            }
            foreach name $names value [split $bits {}] {
                if {$value ni {0 1}} {
                    dict set unknown $name 1
                }
            }
        } elseif {$line eq "end of reset test"} {
            set finished 1
        }
    }

    if {!$samples} {
        error "the reset test wrote no samples"
    }
    if {!$finished} {
        error "the reset test stopped after $samples samples"
    }
    set ordered {}
    foreach name $names {
        if {[dict exists $unknown $name]} { lappend ordered $name }
    }
    return [dict create samples $samples unknown $ordered]
}

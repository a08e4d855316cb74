# ==============================================================================
# vcd.tcl  --  read and rewrite value change dumps of the logic
# ==============================================================================

namespace eval vcd {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict: seconds (length of one time unit), end (last time, s) and
# changes, a dict from signal name to a list of {time value} pairs in order.
proc vcd::read {path} {
    if {![file readable $path]} {
        error "no value change dump $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set units {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    set seconds ""
    set names [dict create]
    set changes [dict create]
    set time 0
    set in_header 1
    set tokens [regexp -all -inline {\S+} $text]
    set count [llength $tokens]

    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        if {$in_header} {
            switch -- $token {
                {$timescale} {
                    set scale ""
                    while {[set word [lindex $tokens [incr index]]] ne {$end}} {
                        if {$index >= $count} { error "$path: unterminated \$timescale" }
                        append scale $word
                    }
                    if {![regexp {^(1|10|100)(s|ms|us|ns|ps|fs)$} $scale -> number unit]} {
                        error "$path: timescale '$scale' not understood"
                    }
                    set seconds [expr {$number * [dict get $units $unit]}]
                }
                {$var} {
                    lassign [lrange $tokens $index+1 $index+4] kind width code name
                    if {$width ne "1"} {
                        error "$path: signal '$name' is $width bits wide, only scalars are read"
                    }
                    incr index 4
                    while {[set word [lindex $tokens [incr index]]] ne {$end}} {
                        if {$index >= $count} { error "$path: unterminated \$var" }
                        append name $word
                    }
                    dict set names $code $name
                    dict set changes $name {}
                }
                {$enddefinitions} {
                    set in_header 0
                    incr index
                }
                default {
                    if {[string index $token 0] eq "\$" && $token ne {$end}} {
                        while {[lindex $tokens [incr index]] ne {$end}} {
                            if {$index >= $count} { error "$path: unterminated $token" }
                        }
                    }
                }
            }
            continue
        }

        if {$token in {{$dumpvars} {$end} {$dumpall} {$dumpon} {$dumpoff}}} continue
        if {[regexp {^#(\d+)$} $token -> stamp]} {
            if {$stamp < $time} {
                error "$path: time #$stamp runs backwards"
            }
            set time $stamp
        } elseif {[regexp {^([01xXzZ])(.+)$} $token -> value code]} {
            if {![dict exists $names $code]} {
                error "$path: change of unknown signal '$code'"
            }
            dict lappend changes [dict get $names $code] [list $time [string tolower $value]]
        } else {
            error "$path: cannot read '$token'"
        }
    }

    if {$seconds eq ""} {
        error "$path: no \$timescale"
    }
    if {$in_header} {
        error "$path: no \$enddefinitions"
    }
    dict for {name list} $changes {
        dict set changes $name [lmap change $list {
            list [expr {[lindex $change 0] * $seconds}] [lindex $change 1]
        }]
    }
    return [dict create seconds $seconds end [expr {$time * $seconds}] changes $changes]
}

# Value of one signal at a time, after every change at that time
proc vcd::value_at {dump name time} {
    if {![dict exists $dump changes $name]} {
        error "no signal '$name' in the dump"
    }
    set value x
    foreach change [dict get $dump changes $name] {
        if {[lindex $change 0] > $time} break
        set value [lindex $change 1]
    }
    return $value
}

# ------------------------------------------------------------------------------
# Output codes
# ------------------------------------------------------------------------------

# The code on the bit names (most significant first) at every rising edge of
# the strobe. An unknown bit at a strobe is an error.
proc vcd::codes {dump strobe bit_names} {
    set codes {}
    set previous x
    foreach change [dict get $dump changes $strobe] {
        lassign $change time value
        if {$previous eq "0" && $value eq "1"} {
            set code 0
            foreach name $bit_names {
                set bit [value_at $dump $name $time]
                if {$bit ni {0 1}} {
                    error "bit '$name' is '$bit' at the strobe at $time s"
                }
                set code [expr {2 * $code + $bit}]
            }
            lappend codes $code
        }
        set previous $value
    }
    return $codes
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

# Writes the signals renamed by the map (old name to new name) under one scope,
# in picoseconds, for OpenSTA's read_vcd.
proc vcd::write {dump path scope rename} {
    set events [dict create]
    set codes [dict create]
    set number 0
    dict for {old new} $rename {
        if {![dict exists $dump changes $old]} {
            error "no signal '$old' in the dump"
        }
        set code [format "s%d" $number]
        incr number
        dict set codes $old $code
        foreach change [dict get $dump changes $old] {
            set stamp [expr {round([lindex $change 0] / 1e-12)}]
            dict lappend events $stamp "[lindex $change 1]$code"
        }
    }

    set channel [open $path w]
    puts $channel "\$timescale 1ps \$end"
    puts $channel "\$scope module $scope \$end"
    dict for {old new} $rename {
        puts $channel "\$var wire 1 [dict get $codes $old] $new \$end"
    }
    puts $channel "\$upscope \$end"
    puts $channel "\$enddefinitions \$end"
    foreach stamp [lsort -integer [dict keys $events]] {
        puts $channel "#$stamp"
        foreach event [dict get $events $stamp] {
            puts $channel $event
        }
    }
    puts $channel "#[expr {round([dict get $dump end] / 1e-12)}]"
    close $channel
}

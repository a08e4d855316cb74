# ==============================================================================
# logic_codes.tcl  --  ideal quantizer and code check of the logic testbench
# ==============================================================================

namespace eval logic {}

# ------------------------------------------------------------------------------
# Ideal quantizer
# ------------------------------------------------------------------------------

# Reads the model's parameter file (name and value a line, # for comments)
proc logic::read_parameters {path} {
    if {![file readable $path]} {
        error "no model parameter file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "$path:$number: expected a name and a value"
        }
        lassign $line name value
        if {![string is double -strict $value]} {
            error "$path:$number: value '$value' of $name is not a number"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# Input LSB in volts: the DAC step on the top plates over the follower's gain.
# An ideal quantizer has one LSB, so the gains of A and B must be equal.
proc logic::lsb {parameters} {
    foreach name {vref dac_attenuation follower_gain_a follower_gain_b} {
        if {![dict exists $parameters $name]} {
            error "parameter '$name' missing"
        }
        if {[dict get $parameters $name] <= 0} {
            error "parameter '$name' must be positive"
        }
    }
    dict with parameters {
        if {$follower_gain_a != $follower_gain_b} {
            error "follower gains $follower_gain_a and $follower_gain_b differ"
        }
        return [expr {$vref * $dac_attenuation / (64.0 * $follower_gain_a)}]
    }
}

# Offset-binary code of a differential input, clipped to 0 and 127
proc logic::quantize {input lsb} {
    set code [expr {64 + int(floor($input / $lsb))}]
    return [expr {min(127, max(0, $code))}]
}

# ------------------------------------------------------------------------------
# Code check
# ------------------------------------------------------------------------------

# The log lists "expect TIME INPUT" for every code due at a falling edge (time
# in ps, sampled input in volts), "strobe TIME CODE" for every falling edge
# with dvalid high (CODE is x when dout or dvalid is unknown) and a closing
# line. Returns a dict: checked (codes due), differing, extra (strobes that
# are not due) and missing (codes due without a strobe).
proc logic::compare {text lsb} {
    set due [dict create]
    set strobes [dict create]
    set finished 0
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^expect (\d+) (\S+)$} $line -> time input]} {
            if {![string is double -strict $input]} {
                error "line $number: input '$input' is not a number"
            }
            if {[dict exists $due $time]} {
                error "line $number: two codes due at $time ps"
            }
            dict set due $time $input
        } elseif {[regexp {^strobe (\d+) (\d+|x)$} $line -> time code]} {
            if {$code ne "x" && $code > 127} {
                error "line $number: code $code is not a 7-bit code"
            }
            dict set strobes $time $code
        } elseif {$line eq "end of logic test"} {
            set finished 1
        } elseif {[regexp {^(expect|strobe)\M} $line]} {
            error "line $number: cannot read '$line'"
        }
    }

    if {![dict size $due]} {
        error "the logic test listed no code"
    }
    if {!$finished} {
        error "the logic test stopped after [dict size $due] codes"
    }

    set differing 0
    set missing 0
    dict for {time input} $due {
        if {![dict exists $strobes $time]} {
            incr missing
        } elseif {[dict get $strobes $time] ne [logic::quantize $input $lsb]} {
            incr differing
        }
    }
    set extra 0
    foreach time [dict keys $strobes] {
        if {![dict exists $due $time]} {
            incr extra
        }
    }
    return [dict create checked [dict size $due] differing $differing extra $extra missing $missing]
}

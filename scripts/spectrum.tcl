# ==============================================================================
# spectrum.tcl  --  coherent FFT figures: SNDR, SFDR, ENOB, THD
# ==============================================================================

namespace eval spectrum {
    namespace export read_samples powers analyse
}

# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

# Lines of "index value", indices 0 .. count-1 in order. Anything else is an
# error, so a truncated or garbled record never turns into a figure.
proc spectrum::read_samples {path count} {
    if {![file readable $path]} {
        error "no sample file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "$path:$line_number: expected index and value, got '$line'"
        }
        lassign $line index value
        if {![string is integer -strict $index] || $index != [llength $samples]} {
            error "$path:$line_number: index '$index' out of sequence"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "$path:$line_number: value '$value' is not a number"
        }
        lappend samples [expr {double($value)}]
    }
    if {[llength $samples] != $count} {
        error "$path: [llength $samples] samples, expected $count"
    }
    return $samples
}

# ------------------------------------------------------------------------------
# One-sided power per bin
# ------------------------------------------------------------------------------

# Bin 0 and the Nyquist bin appear once in a real spectrum, every other bin
# twice, so only the inner bins are doubled.
proc spectrum::powers {samples} {
    set count [llength $samples]
    if {$count < 4 || $count % 2} {
        error "record of $count samples: need an even count of at least 4"
    }
    set pi [expr {acos(-1.0)}]
    set half [expr {$count / 2}]
    set result {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2.0 * $pi * (($bin * $index) % $count) / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        set power [expr {($real * $real + $imaginary * $imaginary) / double($count * $count)}]
        if {$bin != 0 && $bin != $half} {
            set power [expr {2.0 * $power}]
        }
        lappend result $power
    }
    return $result
}

# Bin of harmonic h of a tone in bin k, folded into 0 .. count/2
proc spectrum::alias {harmonic signal_bin count} {
    set bin [expr {($harmonic * $signal_bin) % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# THD sums harmonics 2 to 9 where they fold onto distinct bins other than DC
# and the tone itself. Two sub-ADCs in turn put their gain and timing mismatch
# at fs/2 - fin, bin count/2 - k for a tone in bin k, which image_dbc gives.
proc spectrum::analyse {samples signal_bin} {
    set count [llength $samples]
    set half [expr {$count / 2}]
    if {$signal_bin < 1 || $signal_bin >= $half} {
        error "signal bin $signal_bin outside 1 .. [expr {$half - 1}]"
    }
    set power [powers $samples]
    set signal [lindex $power $signal_bin]
    set total [tcl::mathop::+ {*}$power]
    if {$signal <= 1e-12 * $total || $signal == 0.0} {
        error "no signal in bin $signal_bin"
    }

    set rest 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $signal_bin} continue
        set value [lindex $power $bin]
        set rest [expr {$rest + $value}]
        if {$value > $spur} {
            set spur $value
        }
    }

    set harmonics 0.0
    set used [list 0 $signal_bin]
    for {set harmonic 2} {$harmonic <= 9} {incr harmonic} {
        set bin [alias $harmonic $signal_bin $count]
        if {$bin in $used} continue
        lappend used $bin
        set harmonics [expr {$harmonics + [lindex $power $bin]}]
    }

    # Floors keep a perfect record finite instead of dividing by zero
    set floor [expr {$signal * 1e-30}]
    set sndr [expr {10.0 * log10($signal / max($rest, $floor))}]
    set sfdr [expr {10.0 * log10($signal / max($spur, $floor))}]
    set thd  [expr {10.0 * log10(max($harmonics, $floor) / $signal)}]
    set enob [expr {($sndr - 1.76) / 6.02}]
    set image [expr {10.0 * log10(max([lindex $power [expr {$half - $signal_bin}]], $floor) / $signal)}]
    return [dict create sndr_db $sndr sfdr_db $sfdr thd_dbc $thd enob_bits $enob \
                image_dbc $image signal [expr {sqrt(2.0 * $signal)}]]
}

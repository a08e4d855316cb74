# ==============================================================================
# linearity.tcl  --  DNL, INL and code density of the model from a long ramp
# ==============================================================================

# tclsh model/linearity.tcl PARAMETERS OUTPUT [SAMPLES]

source [file join [file dirname [info script]] model.tcl]

proc main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        error "usage: linearity.tcl PARAMETERS OUTPUT ?SAMPLES?"
    }
    lassign $arguments parameter_file output samples
    if {$samples eq ""} {
        set samples 32768
    }
    set parameters [model::read_parameters $parameter_file]

    # The ramp runs 4 % past the input range of the weaker sub-SAR on both ends
    set gain [expr {min([dict get $parameters follower_gain_a], [dict get $parameters follower_gain_b])}]
    set range [expr {[dict get $parameters vref] * [dict get $parameters dac_attenuation] / $gain}]
    set folder [file dirname $output]
    file mkdir $folder
    set program [model::compile $folder]
    set codes [model::record $program $parameter_file [file rootname $output].codes 0 \
                   [expr {1.04 * $range}] $samples ramp]
    lassign [model::code_density $codes] hits dnl inl

    set worst_dnl 0.0
    set worst_inl 0.0
    foreach value $dnl {
        set worst_dnl [expr {max($worst_dnl, abs($value))}]
    }
    foreach value $inl {
        set worst_inl [expr {max($worst_inl, abs($value))}]
    }

    set channel [open $output w]
    puts $channel "# code hits dnl_lsb inl_lsb, ramp of $samples samples over +-[format %.4f [expr {1.04 * $range}]] V"
    for {set code 1} {$code <= 126} {incr code} {
        puts $channel [format "%3d %6d %8.4f %8.4f" $code [lindex $hits $code] \
                           [lindex $dnl [expr {$code - 1}]] [lindex $inl [expr {$code - 1}]]]
    }
    close $channel

    puts [format "dnl_max_lsb = %.3f" $worst_dnl]
    puts [format "inl_max_lsb = %.3f" $worst_inl]

    # Codes 16 and 112 lie at minus and plus 3/4 of full scale
    foreach {name centre} {minus 16 plus 112} {
        set window {}
        for {set code [expr {$centre - 4}]} {$code <= $centre + 4} {incr code} {
            lappend window [format "%+.2f" [lindex $dnl [expr {$code - 1}]]]
        }
        puts "dnl around code $centre ($name 3/4 of full scale): $window"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "linearity: $message"
    exit 1
}

# ==============================================================================
# logic.tcl  --  sar_logic around the channel model, against an ideal quantizer
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic_codes.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set run_folder $env(SIGNOFF_DIR)
} else {
    set run_folder [file join $root build logic]
}
file mkdir $run_folder

set parameters [file join $root tests cases model_ideal.params]
set lsb [logic::lsb [logic::read_parameters $parameters]]

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

set sources [list [file join $root benches logic_bench.sv] \
    [file join $root model channel_model.sv] [file join $root rtl sar_logic.sv]]
foreach source $sources {
    if {![file readable $source]} {
        error "no source $source"
    }
}
set program [file join $run_folder logic.vvp]
file delete -force $program
exec iverilog -g2012 -o $program {*}$sources >& [file join $run_folder logic_compile.log]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Full-scale sine at 479/1024 of the sample rate, and a triangle 5% past full
# scale at both ends so that codes 0 and 127 are reached. Each run holds two
# segments of 1024 codes, one after the start-up reset and one after a reset
# in mid-conversion, released in a high phase for the sine and in a low phase
# for the ramp.
set runs {
    sine {+shape=sine +amplitude=0.4  +frequency=58.4716796875e6 +release=high}
    ramp {+shape=ramp +amplitude=0.44 +release=low}
}

set total 0
set checked 0
foreach {name settings} $runs {
    set log [file join $run_folder logic_$name.log]
    file delete -force $log
    exec vvp -n $program +model_params=$parameters +samples=1024 {*}$settings >& $log

    set channel [open $log r]
    set result [logic::compare [read $channel] $lsb]
    close $channel

    set labels {
        checked    codes_checked
        differing  codes_differing
        extra      strobes_extra
        missing    strobes_missing
    }
    foreach {figure label} $labels {
        puts [format "%s_%s = %d" $name $label [dict get $result $figure]]
    }
    incr checked [dict get $result checked]
    incr total [expr {[dict get $result differing] + [dict get $result extra] + [dict get $result missing]}]
}

puts "codes_checked = $checked"
puts "code_errors = $total"

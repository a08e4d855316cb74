# ==============================================================================
# model.tcl  --  block runs, parameters and SNDR of the channel model
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The specification's record: 1024 points, 479 cycles at 125 MS/s
set record_points  1024
set record_cycles  479
set sample_rate    125e6
set amplitude      0.4

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc main {} {
    global env record_points record_cycles sample_rate amplitude
    set folder $env(SIGNOFF_DIR)
    set started [clock seconds]

    lassign [model::block_runs $folder] parameters sources
    set parameter_file [file join $folder model.params]
    model::write_parameters $parameter_file $parameters $sources

    model::print_parameters $parameters

    set program [model::compile $folder]
    set frequency [expr {$sample_rate * $record_cycles / $record_points}]
    set codes [model::record $program $parameter_file [file join $folder model_codes.txt] \
                   $frequency $amplitude $record_points]
    set figures [model::tone_figures $codes $record_cycles]

    set difference [expr {1e3 * ([dict get $parameters comparator_offset_a] \
                                 - [dict get $parameters comparator_offset_b])}]
    puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
    puts [format "enob_bits = %.3f" [dict get $figures enob_bits]]
    puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
    puts [format "amplitude_lsb = %.2f" [dict get $figures signal]]
    puts [format "offset_difference_mv = %.3f" $difference]
    puts "note: block runs and model took [expr {[clock seconds] - $started}] s"
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}

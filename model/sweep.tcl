# ==============================================================================
# sweep.tcl  --  model SNDR against input frequency, one CSV row per tone
# ==============================================================================

# tclsh model/sweep.tcl OUTPUT.csv CORNER=PARAMETERS ...

source [file join [file dirname [info script]] model.tcl]

# Odd cycle counts of a 1024-point record, from near DC to near fs/2
set record_points 1024
set sample_rate   125e6
set amplitude     0.4
set cycle_counts  {7 31 63 127 191 255 319 383 447 479 511}

proc main {arguments} {
    global record_points sample_rate amplitude cycle_counts
    if {[llength $arguments] < 2} {
        error "usage: sweep.tcl OUTPUT.csv CORNER=PARAMETERS ..."
    }
    set output [lindex $arguments 0]
    set folder [file dirname $output]
    file mkdir $folder
    set program [model::compile $folder]

    set channel [open $output w]
    puts $channel "corner,cycles,frequency_hz,sndr_db,enob_bits,sfdr_db"
    foreach argument [lrange $arguments 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner parameter_file]} {
            close $channel
            error "'$argument' is not CORNER=PARAMETERS"
        }
        model::read_parameters $parameter_file
        foreach cycles $cycle_counts {
            set frequency [expr {$sample_rate * $cycles / $record_points}]
            set codes [model::record $program $parameter_file \
                           [file join $folder sweep_${corner}_$cycles.codes] \
                           $frequency $amplitude $record_points]
            set figures [spectrum::analyse $codes $cycles]
            set row [format "%s,%d,%.6e,%.3f,%.3f,%.3f" $corner $cycles $frequency \
                         [dict get $figures sndr_db] [dict get $figures enob_bits] [dict get $figures sfdr_db]]
            puts $channel $row
            puts $row
        }
    }
    close $channel
}

if {[catch {main $argv} message]} {
    puts stderr "sweep: $message"
    exit 1
}

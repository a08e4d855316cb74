# ==============================================================================
# yield.tcl  --  model SNDR over drawn comparator offsets of A and B
# ==============================================================================

# tclsh model/yield.tcl PARAMETERS SIGMA OUTPUT.csv [DRAWS]

source [file join [file dirname [info script]] model.tcl]

set record_points 1024
set record_cycles 479
set sample_rate   125e6
set amplitude     0.4
set limit_db      34.0

# Normal draws from a fixed seed (Box-Muller on Tcl's seeded rand)
proc normal {} {
    set first [expr {1.0 - rand()}]
    set second [expr {rand()}]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1.0) * $second)}]
}

proc main {arguments} {
    global record_points record_cycles sample_rate amplitude limit_db
    if {[llength $arguments] ni {3 4}} {
        error "usage: yield.tcl PARAMETERS SIGMA OUTPUT.csv ?DRAWS?"
    }
    lassign $arguments parameter_file sigma output draws
    if {$draws eq ""} {
        set draws 300
    }
    set sigma [model::number $sigma sigma]
    set parameters [model::read_parameters $parameter_file]
    set folder [file dirname $output]
    file mkdir $folder
    set program [model::compile $folder]
    set frequency [expr {$sample_rate * $record_cycles / $record_points}]
    expr {srand(1)}

    set channel [open $output w]
    puts $channel "draw,offset_a_mv,offset_b_mv,sndr_db"
    set passed 0
    set worst ""
    for {set draw 1} {$draw <= $draws} {incr draw} {
        dict set parameters comparator_offset_a [expr {$sigma * [normal]}]
        dict set parameters comparator_offset_b [expr {$sigma * [normal]}]
        set drawn [file join $folder yield_draw.params]
        model::write_parameters $drawn $parameters {}
        set codes [model::record $program $drawn [file join $folder yield_draw.codes] \
                       $frequency $amplitude $record_points sine $draw]
        set sndr [dict get [spectrum::analyse $codes $record_cycles] sndr_db]
        puts $channel [format "%d,%.4f,%.4f,%.3f" $draw \
                           [expr {1e3 * [dict get $parameters comparator_offset_a]}] \
                           [expr {1e3 * [dict get $parameters comparator_offset_b]}] $sndr]
        if {$sndr >= $limit_db} {
            incr passed
        }
        if {$worst eq "" || $sndr < $worst} {
            set worst $sndr
        }
    }
    close $channel
    puts [format "draws = %d" $draws]
    puts [format "passing_draws = %d" $passed]
    puts [format "yield = %.4f" [expr {double($passed) / $draws}]]
    puts [format "worst_sndr_db = %.3f" $worst]
}

if {[catch {main $argv} message]} {
    puts stderr "yield: $message"
    exit 1
}

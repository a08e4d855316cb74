# ==============================================================================
# reset.tcl  --  Icarus reset test of the RTL and the synthesised logic
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches reset_outputs.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set run_folder $env(SIGNOFF_DIR)
} else {
    set run_folder [file join $root build reset]
}
file mkdir $run_folder

set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set views [list \
    rtl   [list [file join $root rtl sar_logic.sv]] \
    gates [list [file join $root build synth sar_logic.v] \
               [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]]

# ------------------------------------------------------------------------------
# Simulate each view
# ------------------------------------------------------------------------------

# Icarus warns that the kit cells' ifnone edge paths are not supported. The
# cells carry zero delays, so those paths change nothing, and only the exit
# status of iverilog and vvp is judged.
set total 0
foreach {view sources} $views {
    foreach source $sources {
        if {![file readable $source]} {
            error "no $view source $source"
        }
    }
    set program [file join $run_folder reset_$view.vvp]
    set log [file join $run_folder reset_$view.log]
    file delete -force $program $log

    exec iverilog -g2012 -o $program [file join $root benches reset_bench.sv] \
        {*}$sources >& [file join $run_folder reset_${view}_compile.log]
    exec vvp -n $program >& $log

    set result [reset::unknown_outputs [reset::read_log $log]]
    set count [llength [dict get $result unknown]]
    if {$count} {
        puts "$view: unknown after reset: [dict get $result unknown]"
    }
    puts [format "unknown_outputs_%s = %d" $view $count]
    puts [format "samples_%s = %d" $view [dict get $result samples]]
    incr total $count
}

puts "unknown_outputs = $total"

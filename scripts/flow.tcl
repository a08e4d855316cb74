# ==============================================================================
# flow.tcl  --  sar_logic through the stock OpenROAD flow
# ==============================================================================

# Usage: tclsh scripts/flow.tcl RUN_FOLDER
# The flow writes under its own folder when started inside $FLOW_HOME, so it
# always runs in RUN_FOLDER, which is emptied first because the flow's make
# does not see a changed SDC or setting.

set root [file normalize [file join [file dirname [info script]] ..]]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/flow.tcl RUN_FOLDER"
    exit 2
}
set run_folder [file normalize [lindex $argv 0]]

foreach stale {logs objects reports results flow.log} {
    file delete -force [file join $run_folder $stale]
}
file mkdir $run_folder
cd $run_folder

set log [file join $run_folder flow.log]
set start [clock seconds]
set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$run_folder NUM_CORES=2 finish]

if {[catch {exec {*}$command >& $log}]} {
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
    puts stderr "flow failed, see $log"
    exit 1
}

set results [file join $run_folder results ihp-sg13g2 sar_logic base]
foreach product {6_final.odb 6_final.sdc 6_final.spef 6_final.v} {
    if {![file exists [file join $results $product]]} {
        puts stderr "flow wrote no $product"
        exit 1
    }
}
puts "flow: [expr {[clock seconds] - $start}] s, results in $results"

# ==============================================================================
# spectrum_table.tcl  --  output spectrum of a channel record as CSV
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh spectrum_table.tcl RECORD SAMPLE_RATE_HZ OUTPUT_CSV"
    exit 1
}
lassign $argv record_path sample_rate output_path

set samples [spectrum::read_samples $record_path 32]
set power [spectrum::powers $samples]

# Levels in dB below the largest bin other than DC, which is the tone
set peak [tcl::mathfunc::max {*}[lrange $power 1 end]]
set count [llength $samples]

set channel [open $output_path w]
puts $channel "frequency_hz,level_dbc"
for {set bin 1} {$bin < [llength $power]} {incr bin} {
    set level [expr {10.0 * log10(max([lindex $power $bin], 1e-30 * $peak) / $peak)}]
    puts $channel [format "%.6e,%.3f" [expr {$bin * $sample_rate / $count}] $level]
}
close $channel

# ==============================================================================
# channel_post.tcl  --  ENOB, power and reference error of the channel
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts vcd.tcl]
source [file join $root scripts measure.tcl]

set run_folder $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Spectrum of the output codes
# ------------------------------------------------------------------------------

set bit_names {d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0}
set dump [vcd::read [file join $run_folder logic.vcd]]
set codes [measure::record [vcd::codes $dump d_dvalid $bit_names] 1 32]
set figures [spectrum::analyse $codes 15]

set record [open [file join $run_folder record.txt] w]
set index 0
foreach code $codes {
    puts $record "$index $code"
    incr index
}
close $record

puts [format "enob_bits = %.3f" [dict get $figures enob_bits]]
puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
puts [format "amplitude_lsb = %.2f" [dict get $figures signal]]

# Interleaving image of A against B, fs/2 - fin
puts [format "bin1_spur_dbc = %.2f" [dict get $figures image_dbc]]

# ------------------------------------------------------------------------------
# Power: analog from the deck, logic from the routed database
# ------------------------------------------------------------------------------

# The logic draws no current in ngspice, so its share is report_power on the
# routed logic at the typical Liberty, with its clock tree and parasitics and
# this run's port activity.
set rename {d_clk clk d_rst_n rst_n
    d_en_r en_r d_en_s en_s d_sel_a sel_a d_sel_b sel_b
    d_clr_a clr_a d_clr_b clr_b d_en_a en_a d_en_b en_b d_dvalid dvalid}
lappend rename d_held_a held_a d_held_b held_b
foreach bit {6 5 4 3 2 1} {
    lappend rename d_bits_a$bit bits_a\[$bit\] d_bits_b$bit bits_b\[$bit\]
}
foreach bit {6 5 4 3 2 1 0} {
    lappend rename d_ptr_a$bit ptr_a\[$bit\] d_ptr_b$bit ptr_b\[$bit\] d_dout$bit dout\[$bit\]
}
set activity [file join $run_folder logic_activity.vcd]
vcd::write $dump $activity sar_logic $rename

set env(LOGIC_RESULTS) [file join $root build flow results ihp-sg13g2 sar_logic base]
set env(LOGIC_VCD) $activity
if {![file readable [file join $env(LOGIC_RESULTS) 6_final.odb]]} {
    error "no routed logic in $env(LOGIC_RESULTS)"
}
set report [exec openroad -no_splash -exit [file join $root scripts logic_power.tcl] 2>@1]
set logic_mw [expr {1000.0 * [measure::sta_total_power $report]}]
set analog_mw [measure::single_value [file join $run_folder power.txt]]

puts [format "power_analog_mw = %.4f" $analog_mw]
puts [format "power_logic_mw = %.4f" $logic_mw]
puts [format "power_mw = %.4f" [expr {$analog_mw + $logic_mw}]]

# ------------------------------------------------------------------------------
# Reference error at the comparator edges
# ------------------------------------------------------------------------------

# Edges from the first recorded sample's conversion on (A's sample at 23 ns)
lassign [measure::reference_error [file join $run_folder vref.txt] 23e-9] error_a error_b
puts [format "vref_error_a_mv = %.3f" [expr {1000.0 * $error_a}]]
puts [format "vref_error_b_mv = %.3f" [expr {1000.0 * $error_b}]]
puts [format "vref_error_mv = %.3f" [expr {1000.0 * max($error_a, $error_b)}]]

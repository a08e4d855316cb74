# ==============================================================================
# agreement.tcl  --  ENOB of the model against the transistor channel
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root scripts vcd.tcl]
source [file join $root scripts measure.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The channel bench's record: 32 points, 15 cycles at 125 MS/s, from the
# first strobe after 38 ns, which both records share whatever the logic
# strobes after reset
set record_points  32
set record_cycles  15
set sample_rate    125e6
set amplitude      0.4
set record_start   38e-9

set bit_names {d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0}

# ------------------------------------------------------------------------------
# Transistor channel
# ------------------------------------------------------------------------------

# The channel bench's own lines with its includes read in, less its title
proc deck_lines {path} {
    global root
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> name]} {
            lappend lines {*}[deck_lines [file join [file dirname $path] $name]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return $lines
}

proc start_channel {folder} {
    global root env
    set deck [file join $folder channel.sp]
    set channel [open $deck w]
    puts $channel "* agreement: whole channel on transistors, as the channel bench"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $channel [join [lrange [deck_lines [file join $root benches channel.sp]] 1 end] "\n"]
    close $channel
    file delete [file join $folder channel.status]
    return [exec sh -c "cd '$folder' && ngspice -b channel.sp > channel.log 2>&1; echo \$? > channel.status" &]
}

# A bench that fails while the channel still runs must not leave it behind
proc stop_channel {shell} {
    catch {exec kill {*}[exec pgrep -P $shell]}
    catch {exec kill $shell}
}

# The channel runs beside the block runs, and is waited for by its status
proc channel_codes {folder} {
    global record_start record_points bit_names
    set status [file join $folder channel.status]
    while {![file exists $status] || [file size $status] == 0} {
        after 2000
    }
    set code [string trim [measure::read_text $status]]
    set log [measure::read_text [file join $folder channel.log]]
    if {$code ne "0" || [regexp -nocase -line {^\s*error|simulation interrupted|timestep too small} $log]} {
        error "the channel run failed (exit $code), see channel.log"
    }
    set dump [vcd::read [file join $folder logic.vcd]]
    set skipped [model::strobes_before $dump d_dvalid $record_start]
    return [measure::record [vcd::codes $dump d_dvalid $bit_names] $skipped $record_points]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc compare {folder started} {
    global record_points record_cycles sample_rate amplitude
    lassign [model::block_runs $folder] parameters sources

    # Transistors are silent in a transient, so the gap is taken with the
    # model's noise off; the gap with its noise is printed beside it
    set noisy [file join $folder model.params]
    model::write_parameters $noisy $parameters $sources
    set silent [file join $folder model_silent.params]
    set quiet $parameters
    foreach name {sampling_noise comparator_noise_a comparator_noise_b} {
        dict set quiet $name 0.0
    }
    model::write_parameters $silent $quiet $sources

    model::print_parameters $parameters

    set program [model::compile $folder]
    set frequency [expr {$sample_rate * $record_cycles / $record_points}]
    set model_silent [dict get [spectrum::analyse [model::record $program $silent \
        [file join $folder model_silent.codes] $frequency $amplitude $record_points] $record_cycles] enob_bits]
    set model_noisy [dict get [spectrum::analyse [model::record $program $noisy \
        [file join $folder model_noisy.codes] $frequency $amplitude $record_points] $record_cycles] enob_bits]

    set transistor [dict get [spectrum::analyse [channel_codes $folder] $record_cycles] enob_bits]

    puts [format "transistor_enob_bits = %.3f" $transistor]
    puts [format "model_enob_bits = %.3f" $model_silent]
    puts [format "model_noisy_enob_bits = %.3f" $model_noisy]
    puts [format "enob_gap_bits = %.3f" [expr {$model_silent - $transistor}]]
    puts "note: the gap below keeps the model's noise, which transistors in a transient do not have"
    puts [format "enob_gap_noisy_bits = %.3f" [expr {$model_noisy - $transistor}]]
    puts "note: channel, block runs and model took [expr {[clock seconds] - $started}] s"
}

proc main {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set started [clock seconds]
    set shell [start_channel $folder]
    if {[catch {compare $folder $started} message]} {
        stop_channel $shell
        error $message
    }
}

if {[catch main message]} {
    puts stderr "agreement: $message"
    exit 1
}

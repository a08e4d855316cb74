# ==============================================================================
# model.tcl  --  parameters, block runs and records of the channel model
# ==============================================================================

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Order of the parameter file, as channel_model.sv reads it
    variable names {
        vref dac_attenuation
        follower_gain_a follower_gain_b follower_offset_a follower_offset_b
        follower_tau top_open_delay reset_memory_a reset_memory_b sampling_noise
        comparator_offset_a comparator_offset_b
        comparator_noise_a comparator_noise_b comparator_resolution
        comparator_imbalance
    }

    variable boltzmann 1.380649e-23

    # A decision must come 0.1 ns before clk rises to set its bit latch (design
    # notes, note 18: 0.93 ns after the falling edge was too late at ss_cold)
    variable deadline 0.9e-9

    # Decision times of the comparator runs are taken 1 mV and 10 mV past each
    # offset
    variable small_input 1e-3
    variable large_input 10e-3
}

source [file join $model::root scripts spectrum.tcl]

# ------------------------------------------------------------------------------
# Numbers and figures
# ------------------------------------------------------------------------------

proc model::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] \
            || [string match -nocase *inf* $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Figures printed as "name = number" in a log, each exactly once
proc model::figures {path names} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*$" $text]
        if {[llength $found] != 2} {
            error "$path: [expr {[llength $found] / 2}] values of $name, expected one"
        }
        dict set result $name [number [lindex $found 1] "$path: $name"]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

# Writes every parameter in the model's order; a missing one is an error.
proc model::write_parameters {path parameters sources} {
    variable names
    set channel [open $path w]
    puts $channel "# Parameters of the channel model, SI units"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "parameter $name has no value"
        }
        set value [number [dict get $parameters $name] $name]
        if {[dict exists $sources $name]} {
            puts $channel "# [dict get $sources $name]"
        }
        puts $channel [format "%-22s %.6e" $name $value]
    }
    close $channel
}

# Every parameter as a figure of the bench, with the noise labelled as an
# estimate
proc model::print_parameters {parameters} {
    puts "note: comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis"
    dict for {name value} $parameters {
        puts [format "param_%s = %.6g" $name $value]
    }
}

# Reads a parameter file as the model does: every name once, each a number
proc model::read_parameters {path} {
    variable names
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "$path:$line_number: expected a name and a value, got '$line'"
        }
        lassign $line name value
        if {$name ni $names} {
            error "$path:$line_number: unknown parameter '$name'"
        }
        if {[dict exists $parameters $name]} {
            error "$path:$line_number: parameter '$name' given twice"
        }
        dict set parameters $name [number $value "$path:$line_number $name"]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path: parameter '$name' missing"
        }
    }
    return $parameters
}

# ------------------------------------------------------------------------------
# Figures of the block runs
# ------------------------------------------------------------------------------

# Residue still undecided when the bit latch must be set: the decision time
# grows by tau ln(v1/v) as the input falls from v1, with tau from the times at
# two inputs past the offset.
proc model::resolution {small large delay_small delay_large deadline} {
    if {$delay_small <= $delay_large || $large <= $small} {
        error "decision at $small V ($delay_small s) not slower than at $large V ($delay_large s)"
    }
    set tau [expr {($delay_small - $delay_large) / log($large / $small)}]
    return [expr {$small * exp(-($deadline - $delay_small) / $tau)}]
}

# kT/C of the hold node through the follower and of the top plates, on the
# differential held sample
proc model::sampling_noise {temperature_c hold top gain} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temperature_c + 273.15)}]
    return [expr {sqrt(2.0 * $kt / $hold * $gain * $gain + 2.0 * $kt / $top)}]
}

# Capacitance of the cap_cmim devices from node to other (glob patterns) in a
# netlist, by the kit's density of 1.5 fF/um2 and 40 aF/um of perimeter (m
# multiplies)
proc model::mim_capacitance {path node other} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total 0.0
    set count 0
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> first second rest]} continue
        if {!(([string match $node $first] && [string match $other $second]) \
              || ([string match $node $second] && [string match $other $first]))} continue
        set width ""
        set length ""
        set multiplier 1
        foreach {whole key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            switch -- [string tolower $key] {
                w { set width [length_um $value] }
                l { set length [length_um $value] }
                m { set multiplier [number $value "$path: m"] }
            }
        }
        if {$width eq "" || $length eq ""} {
            error "$path: cap_cmim without w and l: $line"
        }
        set total [expr {$total + $multiplier * (1.5e-15 * $width * $length \
                                                  + 0.04e-15 * 2.0 * ($width + $length))}]
        incr count
    }
    if {$count == 0} {
        error "$path: no cap_cmim from $node to $other"
    }
    return $total
}

# A length in um from a SPICE value with or without its unit
proc model::length_um {text} {
    if {[regexp -nocase {^([-+0-9.eE]+)u$} $text -> value]} {
        return [number $value $text]
    }
    return [expr {[number $text $text] * 1e6}]
}

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

# A deck for the run folder: the corner's header and cells, the kit's
# standard cells and the bench's own lines
proc model::write_deck {path title body {parameters {}}} {
    global env
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    dict for {name value} $parameters {
        puts $channel ".param $name = $value"
    }
    puts $channel ".include $body"
    puts $channel ".end"
    close $channel
}

# Runs ngspice on one thread in the deck's folder; any error voids the run
proc model::ngspice {deck log} {
    set folder [file dirname $deck]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]'" > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small} $line]} {
            error "ngspice: $deck: [string trim $line]"
        }
    }
}

# Compiles the model with the logic and its record bench
proc model::compile {folder} {
    variable root
    set program [file join $folder channel_model.vvp]
    exec iverilog -g2012 -o $program \
        [file join $root model channel_model.sv] \
        [file join $root model channel_model_bench.sv] \
        [file join $root rtl sar_logic.sv] 2>@1
    return $program
}

# One record of the model: codes, and the inputs that they were sampled from
proc model::record {program parameters codes frequency amplitude count {shape sine} {seed 1}} {
    set inputs [file rootname $codes].inputs
    set output [exec vvp -n $program +model_params=$parameters +codes=$codes +inputs=$inputs \
                    +frequency=$frequency +amplitude=$amplitude +samples=$count \
                    +shape=$shape +noise_seed=$seed 2>@1]
    if {[regexp -nocase {fatal|error} $output]} {
        error "model: $output"
    }
    return [lmap value [spectrum::read_samples $codes $count] {
        if {$value != round($value) || $value < 0 || $value > 127} {
            error "$codes: '$value' is no code"
        }
        expr {int($value)}
    }]
}

# Figures of a coherent record, with the signal in the given bin
proc model::tone_figures {codes signal_bin} {
    return [spectrum::analyse $codes $signal_bin]
}

# DNL and INL in LSB from the hits of codes 1 to 126, the end codes taking
# what lies beyond the range
proc model::code_density {codes} {
    set hits [lrepeat 128 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            error "'$code' is no code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 126]
    set mean [expr {[tcl::mathop::+ {*}$inner] / 126.0}]
    if {$mean == 0} {
        error "no code between 1 and 126 was hit"
    }
    set dnl {}
    set inl {}
    set sum 0.0
    foreach count $inner {
        set value [expr {$count / $mean - 1.0}]
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $sum
    }
    return [list $hits $dnl $inl]
}

# Strobes of the logic's dump that fall before a time, so that a record can
# start at the same conversion whatever the logic strobes after reset
proc model::strobes_before {dump strobe time} {
    set count 0
    set previous x
    foreach change [dict get $dump changes $strobe] {
        lassign $change moment value
        if {$moment >= $time} break
        if {$previous eq "0" && $value eq "1"} {
            incr count
        }
        set previous $value
    }
    return $count
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

proc model::block_runs {folder} {
    global env
    variable root
    variable small_input
    variable large_input
    variable deadline

    set comparator_deck [file join $folder model_comparator.sp]
    write_deck $comparator_deck "model: comparator offsets and decision times" \
        [file join $root benches model_comparator.sp]
    ngspice $comparator_deck [file join $folder model_comparator.log]
    set comparator [figures [file join $folder model_comparator.log] {
        offset_a_mv offset_b_mv delay_small_a_ns delay_small_b_ns delay_large_a_ns delay_large_b_ns
    }]

    # The comparator integrates its input until it decides, so its noise
    # bandwidth is that of an integrator over its decision time
    set decision [expr {max([dict get $comparator delay_large_a_ns], \
                            [dict get $comparator delay_large_b_ns]) * 1e-9}]
    set band [expr {1.0 / (2.0 * $decision)}]
    set noise_deck [file join $folder model_noise.sp]
    write_deck $noise_deck "model: comparator noise from .noise" \
        [file join $root benches model_noise.sp] [dict create noise_band $band]
    ngspice $noise_deck [file join $folder model_noise.log]
    set noise [figures [file join $folder model_noise.log] {noise_a_uv noise_b_uv}]

    set follower_deck [file join $folder model_follower.sp]
    write_deck $follower_deck "model: follower gain, offset and settling" \
        [file join $root benches model_follower.sp]
    ngspice $follower_deck [file join $folder model_follower.log]
    set follower [figures [file join $folder model_follower.log] {
        follower_gain_a follower_gain_b follower_offset_a_mv follower_offset_b_mv
        follower_tau_ns top_open_ns reset_memory_a reset_memory_b dac_attenuation
        held_common_v
    }]

    # The comparator on the held plates after bits 6 to 4 went to one side,
    # preset from the follower run's common mode and DAC step
    set reference 0.47
    set span [expr {$reference * [dict get $follower dac_attenuation] * 56.0 / 64.0}]
    set imbalance_deck [file join $folder model_imbalance.sp]
    write_deck $imbalance_deck "model: decision threshold against switched imbalance" \
        [file join $root benches model_imbalance.sp] \
        [dict create vcm [dict get $follower held_common_v] span $span]
    ngspice $imbalance_deck [file join $folder model_imbalance.log]
    set imbalance [figures [file join $folder model_imbalance.log] {comparator_imbalance_mv}]

    # Parameters, each with its source
    set resolution 0.0
    foreach side {a b} {
        set value [resolution $small_input $large_input \
                       [expr {[dict get $comparator delay_small_${side}_ns] * 1e-9}] \
                       [expr {[dict get $comparator delay_large_${side}_ns] * 1e-9}] $deadline]
        set resolution [expr {max($resolution, $value)}]
    }
    set gain [expr {([dict get $follower follower_gain_a] + [dict get $follower follower_gain_b]) / 2.0}]
    set hold [mim_capacitance $env(SIGNOFF_NETLIST) hold_p vss]
    set top  [mim_capacitance $env(SIGNOFF_NETLIST) top_p *]

    set parameters [dict create \
        vref                  $reference \
        dac_attenuation       [dict get $follower dac_attenuation] \
        follower_gain_a       [dict get $follower follower_gain_a] \
        follower_gain_b       [dict get $follower follower_gain_b] \
        follower_offset_a     [expr {[dict get $follower follower_offset_a_mv] * 1e-3}] \
        follower_offset_b     [expr {[dict get $follower follower_offset_b_mv] * 1e-3}] \
        follower_tau          [expr {[dict get $follower follower_tau_ns] * 1e-9}] \
        top_open_delay        [expr {[dict get $follower top_open_ns] * 1e-9}] \
        reset_memory_a        [dict get $follower reset_memory_a] \
        reset_memory_b        [dict get $follower reset_memory_b] \
        sampling_noise        [sampling_noise $env(SIGNOFF_TEMP) $hold $top $gain] \
        comparator_offset_a   [expr {[dict get $comparator offset_a_mv] * 1e-3}] \
        comparator_offset_b   [expr {[dict get $comparator offset_b_mv] * 1e-3}] \
        comparator_noise_a    [expr {[dict get $noise noise_a_uv] * 1e-6}] \
        comparator_noise_b    [expr {[dict get $noise noise_b_uv] * 1e-6}] \
        comparator_resolution $resolution \
        comparator_imbalance  [expr {[dict get $imbalance comparator_imbalance_mv] * 1e-3}]]
    set sources [dict create \
        vref                  "the bench's reference, as in the channel bench" \
        dac_attenuation       "bit 6 step of cdac A on topa_p, model_follower" \
        follower_gain_a       "held A at +0.3 V and -0.3 V, model_follower" \
        follower_gain_b       "held B at +0.3 V and -0.3 V, model_follower" \
        follower_offset_a     "held A at +0.3 V and -0.3 V, model_follower" \
        follower_offset_b     "held B at +0.3 V and -0.3 V, model_follower" \
        follower_tau          "output from 1/2 to 9/10 of the held value in track, model_follower" \
        top_open_delay        "sampling edge to top-plate switch opening, model_follower" \
        reset_memory_a        "four samples of A, two at each input, model_follower" \
        reset_memory_b        "four samples of B, two at each input, model_follower" \
        sampling_noise        [format "kT/C of %.1f fF hold node and %.1f fF array, cells' cap_cmim" \
                                   [expr {$hold * 1e15}] [expr {$top * 1e15}]] \
        comparator_offset_a   "trim search, model_comparator" \
        comparator_offset_b   "trim search, model_comparator" \
        comparator_noise_a    [format "estimate from .noise to %.2f GHz, model_noise" [expr {$band * 1e-9}]] \
        comparator_noise_b    [format "estimate from .noise to %.2f GHz, model_noise" [expr {$band * 1e-9}]] \
        comparator_resolution "decision times 1 mV and 10 mV past the offsets, model_comparator" \
        comparator_imbalance  "bit 3's threshold after bits 6 to 4 on either side, model_imbalance"]
    return [list $parameters $sources]
}

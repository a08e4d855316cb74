# ==============================================================================
# model.test  --  known answers and bad input of the channel model
# ==============================================================================

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]
source [file join $root scripts vcd.tcl]
set cases [file join $root tests cases]
set ideal [file join $cases model_ideal.params]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

set folder [file join [temporaryDirectory] model]
file mkdir $folder
set program [model::compile $folder]

set points    1024
set cycles    479
set frequency [expr {125e6 * $cycles / $points}]

# Top-plate LSB of the ideal file, vref k / 64, and its input LSB
set lsb       [expr {0.47 * 0.8 / 64}]
set input_lsb [expr {$lsb / 0.9}]

# The ideal file with some values replaced
proc parameters_with {name changes} {
    global ideal folder
    set path [file join $folder $name.params]
    set channel [open $ideal r]
    set text [read $channel]
    close $channel
    set output [open $path w]
    foreach line [split $text "\n"] {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set line "$key [dict get $changes $key]"
        }
        puts $output $line
    }
    close $output
    return $path
}

proc tone {parameters name {seed 1}} {
    global program folder frequency points
    model::record $program $parameters [file join $folder $name.codes] $frequency 0.4 $points sine $seed
}

proc ideal_quantizer {inputs lsb} {
    lmap value $inputs {expr {min(127, max(0, 64 + int(floor($value / $lsb))))}}
}

proc enob {codes} {
    global cycles
    dict get [spectrum::analyse $codes $cycles] enob_bits
}

set ideal_codes [tone $ideal ideal]
set ideal_enob  [enob $ideal_codes]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test ideal-codes {with every impairment at zero each code is the ideal quantizer's} -body {
    set inputs [spectrum::read_samples [file join $folder ideal.inputs] $points]
    set expected [ideal_quantizer $inputs $input_lsb]
    set differing 0
    foreach code $ideal_codes value $expected {
        if {$code != $value} { incr differing }
    }
    list $differing [near $ideal_enob [enob $expected] 1e-9]
} -result {0 1}

test ideal-enob {a tone 0.36 V high on a 0.376 V range reads 6.937 bit} -body {
    # 7 bits with the tone 20 log10(61.28 / 64) below full scale
    near $ideal_enob [expr {(6.02 * 7 + 1.76 + 20 * log10(0.36 / $lsb / 64) - 1.76) / 6.02}] 0.02
} -result 1

test ramp-codes {a ramp past both ends gives every code once in order} -body {
    set codes [model::record $program $ideal [file join $folder ramp.codes] 0 0.45 512 ramp]
    set sorted [expr {$codes eq [lsort -integer $codes]}]
    list $sorted [llength [lsort -unique -integer $codes]] [lindex $codes 0] [lindex $codes end]
} -result {1 128 0 127}

# 0.3 LSB rms on 1/12 LSB^2 of quantization noise: 10 log10(1 + 12 0.09) / 6.02
set noise_drop [expr {10 * log10(1 + 12 * 0.09) / 6.02}]

test sampling-noise {0.3 LSB rms on the held sample costs 0.53 bit} -body {
    set noisy [parameters_with sampling_noise [dict create sampling_noise [expr {0.3 * $lsb}]]]
    set drop [expr {$ideal_enob - ([enob [tone $noisy sampling 1]] + [enob [tone $noisy sampling 2]]) / 2}]
    near $drop $noise_drop 0.05
} -result 1

test comparator-noise {0.3 LSB rms at every decision of both comparators costs 0.53 bit} -body {
    set noisy [parameters_with comparator_noise [dict create \
        comparator_noise_a [expr {0.3 * $lsb}] comparator_noise_b [expr {0.3 * $lsb}]]]
    set drop [expr {$ideal_enob - ([enob [tone $noisy comparator 1]] + [enob [tone $noisy comparator 2]]) / 2}]
    near $drop $noise_drop 0.05
} -result 1

test noise-seeded {the same seed gives the same codes} -body {
    set noisy [parameters_with seeded [dict create sampling_noise [expr {0.3 * $lsb}]]]
    expr {[tone $noisy seeded_first 5] eq [tone $noisy seeded_second 5]}
} -result 1

test offset-difference {A and B offsets 8.5 mV apart take SNDR to 35.0 dB} -body {
    # The fs/2 tone is 4.25 mV on a 61.28 LSB tone, with the ideal's
    # quantization noise beside it
    set offsets [parameters_with offsets [dict create comparator_offset_a 4.25e-3 comparator_offset_b -4.25e-3]]
    set sndr [dict get [spectrum::analyse [tone $offsets offsets] $cycles] sndr_db]
    set spur [expr {pow(4.25e-3 / $lsb, 2) / (pow(0.36 / $lsb, 2) / 2)}]
    set expected [expr {-10 * log10($spur + pow(10, -[dict get [spectrum::analyse $ideal_codes $cycles] sndr_db] / 10))}]
    near $sndr $expected 0.5
} -result 1

test offset-sign {swapping the A and B offsets leaves SNDR alone} -body {
    set first [parameters_with swap_first [dict create comparator_offset_a 4.25e-3 comparator_offset_b -4.25e-3]]
    set second [parameters_with swap_second [dict create comparator_offset_a -4.25e-3 comparator_offset_b 4.25e-3]]
    near [enob [tone $first swap_first]] [enob [tone $second swap_second]] 0.05
} -result 1

test common-offset {an offset common to A and B leaves ENOB alone} -body {
    set common [parameters_with common [dict create comparator_offset_a 4.25e-3 comparator_offset_b 4.25e-3]]
    near [enob [tone $common common]] $ideal_enob 0.05
} -result 1

test gain-difference {A's gain 4 % above B's puts an image at fs/2 - fin} -body {
    set gains [parameters_with gains [dict create follower_gain_a 0.918 follower_gain_b 0.882]]
    set codes [tone $gains gains]
    set power [spectrum::powers $codes]
    set image [spectrum::alias 1 [expr {$points / 2 - $cycles}] $points]
    # The image holds half the gain difference, 26 dB below the tone
    near [expr {10 * log10([lindex $power $cycles] / [lindex $power $image])}] [expr {-20 * log10(0.02)}] 1.0
} -result 1

test resolution-default {a resolution wider than the residues stores the n side} -body {
    # Every residue within 10 V is undecided, so every bit defaults to 0
    set wide [parameters_with wide [dict create comparator_resolution 10]]
    lsort -unique [tone $wide wide]
} -result 0

test imbalance-outward {a threshold that leans to the switched side widens the tone} -body {
    # Each bit after the first is pushed towards the side of those before
    # it, so the codes move away from mid-scale
    set leaning [parameters_with leaning [dict create comparator_imbalance [expr {0.5 * $lsb}]]]
    set wide [dict get [spectrum::analyse [tone $leaning leaning] $cycles] signal]
    set plain [dict get [spectrum::analyse $ideal_codes $cycles] signal]
    expr {$wide > $plain + 0.1}
} -result 1

test imbalance-ramp {a lean of 0.2 LSB keeps a ramp's codes in order and every code} -body {
    set leaning [parameters_with leaning_ramp [dict create comparator_imbalance [expr {0.2 * $lsb}]]]
    set codes [model::record $program $leaning [file join $folder leaning_ramp.codes] 0 0.45 512 ramp]
    list [expr {$codes eq [lsort -integer $codes]}] [llength [lsort -unique -integer $codes]]
} -result {1 128}

# ------------------------------------------------------------------------------
# Figures of the block runs
# ------------------------------------------------------------------------------

test resolution-known {tau 39 ps from 0.5 and 0.41 ns, 1 mV decided 0.4 ns early} -body {
    # tau = 0.09 ns / ln 10, and 1 mV exp(-0.4 / 0.039)
    set value [model::resolution 1e-3 10e-3 0.5e-9 0.41e-9 0.9e-9]
    near $value [expr {1e-3 * exp(-0.4 / (0.09 / log(10)))}] 1e-12
} -result 1

test resolution-order {a faster small-input decision is refused} -body {
    model::resolution 1e-3 10e-3 0.41e-9 0.5e-9 0.9e-9
} -returnCodes error -match glob -result {*not slower*}

test sampling-noise-known {kT/C of 100 fF and 260 fF at 27 C} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    near [model::sampling_noise 27 100e-15 260e-15 0.83] \
        [expr {sqrt(2 * $kt / 100e-15 * 0.83 * 0.83 + 2 * $kt / 260e-15)}] 1e-12
} -result 1

test mim-capacitance {an 8 um square MIM and two 1.6 um units} -body {
    set netlist [makeFile [join {
        "XCHOLD_P hold_p vss cap_cmim w=8u l=8u m=1"
        "X4 top_p bot_1 cap_cmim w=1.6e-6 l=1.6e-6 m=2"
        "XC9 other vss cap_cmim w=3u l=3u m=1"
    } "\n"] mim.spice]
    list [near [model::mim_capacitance $netlist hold_p vss] [expr {(1.5 * 64 + 0.04 * 32) * 1e-15}] 1e-20] \
         [near [model::mim_capacitance $netlist top_p *] [expr {2 * (1.5 * 2.56 + 0.04 * 6.4) * 1e-15}] 1e-20]
} -result {1 1}

test mim-missing {no MIM between the nodes is an error} -body {
    model::mim_capacitance [makeFile "XC1 a b cap_cmim w=1u l=1u" none.spice] hold_p vss
} -returnCodes error -match glob -result {*no cap_cmim*}

test figures-read {figures are read by name} -body {
    set log [makeFile [join {"offset_a_mv = 1.5" "noise = -2e-3" "other text"} "\n"] figures.log]
    model::figures $log {noise offset_a_mv}
} -result {noise -0.002 offset_a_mv 1.5}

test figures-missing {a figure the run did not print is an error} -body {
    model::figures [makeFile "offset_a_mv = 1.5" missing.log] {offset_a_mv offset_b_mv}
} -returnCodes error -match glob -result {*0 values of offset_b_mv*}

test figures-empty {a figure printed without a value is an error} -body {
    model::figures [makeFile "offset_a_mv = " empty.log] {offset_a_mv}
} -returnCodes error -match glob -result {*is not a number}

test figures-twice {a figure printed twice is an error} -body {
    model::figures [makeFile "gain = 1\ngain = 2" twice.log] {gain}
} -returnCodes error -match glob -result {*2 values of gain*}

test strobes-before {strobes are counted up to a time, in both orders of edges} -body {
    set dump [vcd::read [file join $cases strobe.vcd]]
    list [model::strobes_before $dump strobe 0.5e-9] [model::strobes_before $dump strobe 3e-9] \
         [model::strobes_before $dump strobe 7e-9]
} -result {0 1 3}

test density-flat {equal hits on every code give zero DNL and INL} -body {
    set codes {}
    for {set code 0} {$code < 128} {incr code} {
        lappend codes $code $code
    }
    lassign [model::code_density $codes] hits dnl inl
    list [lindex $hits 5] [expr {max(abs([tcl::mathfunc::max {*}$dnl]), abs([tcl::mathfunc::min {*}$dnl]))}] \
        [expr {abs([lindex $inl end])}]
} -result {2 0.0 0.0}

test density-wide-code {a code twice as wide reads DNL +1 and a narrow one -1} -body {
    set codes {}
    for {set code 0} {$code < 128} {incr code} {
        set count [expr {$code == 16 ? 8 : ($code == 112 ? 0 : 4)}]
        lappend codes {*}[lrepeat $count $code]
    }
    lassign [model::code_density $codes] hits dnl inl
    list [format %.3f [lindex $dnl 15]] [format %.3f [lindex $dnl 111]] [format %.3f [lindex $inl 15]]
} -result {1.000 -1.000 1.000}

test density-garbled {a code outside 0 to 127 is an error} -body {
    model::code_density {1 2 128}
} -returnCodes error -result {'128' is no code}

# ------------------------------------------------------------------------------
# Bad parameter files
# ------------------------------------------------------------------------------

proc run_with {path} {
    global program folder
    exec vvp -n $program +model_params=$path +codes=[file join $folder bad.codes] \
        +frequency=1e6 +amplitude=0.4 +samples=8 2>@1
}

proc ideal_without {name} {
    global ideal
    set channel [open $ideal r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] "\n"] "^$name\\s"]
    close $channel
    return [join $lines "\n"]
}

test file-missing {a missing parameter file stops the model} -body {
    run_with [file join $folder none.params]
} -returnCodes error -match glob -result {*cannot open parameter file*}

test file-not-named {no parameter file named stops the model} -body {
    exec vvp -n $program +codes=[file join $folder bad.codes] +frequency=1e6 +amplitude=0.4 +samples=8 2>@1
} -returnCodes error -match glob -result {*no parameter file*}

test parameter-missing {a parameter left out stops the model} -body {
    run_with [makeFile [ideal_without comparator_resolution] short.params]
} -returnCodes error -match glob -result {*parameter 'comparator_resolution' missing*}

test parameter-unknown {an unknown name stops the model} -body {
    run_with [makeFile "[ideal_without vref]\nvreference 0.47" unknown.params]
} -returnCodes error -match glob -result {*unknown parameter 'vreference'*}

test parameter-garbled {a value that is not a number stops the model} -body {
    run_with [makeFile "[ideal_without vref]\nvref 0.x7" garbled.params]
} -returnCodes error -match glob -result {*value '0.x7' of vref is not a number*}

test parameter-twice {a name given twice stops the model} -body {
    run_with [makeFile "[ideal_without nothing]\nvref 0.47" twice.params]
} -returnCodes error -match glob -result {*'vref' given twice*}

test read-garbled {the bench's reader refuses the same garbled file} -body {
    model::read_parameters [makeFile "[ideal_without vref]\nvref 0.x7" garbled_read.params]
} -returnCodes error -match glob -result {*is not a number}

test read-missing {the bench's reader refuses a file with a name left out} -body {
    model::read_parameters [makeFile [ideal_without sampling_noise] short_read.params]
} -returnCodes error -match glob -result {*'sampling_noise' missing}

test read-ideal {the ideal file reads back with every name} -body {
    llength [dict keys [model::read_parameters $ideal]]
} -result 17

test write-missing {writing a parameter set with a name left out is an error} -body {
    set parameters [model::read_parameters $ideal]
    dict unset parameters vref
    model::write_parameters [file join $folder written.params] $parameters {}
} -returnCodes error -result {parameter vref has no value}

file delete -force $folder
cleanupTests

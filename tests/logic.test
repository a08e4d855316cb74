# ==============================================================================
# logic.test  --  tests of the logic testbench's quantizer, check and runner
# ==============================================================================

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic_codes.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Parameters and LSB
# ------------------------------------------------------------------------------

test lsb-round {10 mV from round parameters} -body {
    format %.6f [logic::lsb [logic::read_parameters [file join $cases logic_lsb.params]]]
} -result 0.010000

test lsb-model {the model's ideal parameters give vref k / (64 gain)} -body {
    format %.4e [logic::lsb [logic::read_parameters [file join $cases model_ideal.params]]]
} -result 6.5278e-03

test lsb-incomplete {a missing parameter is an error} -body {
    logic::lsb [logic::read_parameters [file join $cases logic_incomplete.params]]
} -returnCodes error -result {parameter 'follower_gain_a' missing}

test lsb-unequal {unequal follower gains of A and B are an error} -body {
    logic::lsb [logic::read_parameters [file join $cases logic_unequal.params]]
} -returnCodes error -result {follower gains 0.9 and 0.91 differ}

test lsb-garbled {a value that is not a number is an error} -body {
    logic::read_parameters [file join $cases logic_garbled.params]
} -returnCodes error -match glob -result {*:2: value '0,8' of dac_attenuation is not a number}

test lsb-missing-file {a missing parameter file is an error} -body {
    logic::read_parameters [file join $cases none.params]
} -returnCodes error -match glob -result {no model parameter file *}

# ------------------------------------------------------------------------------
# Quantizer
# ------------------------------------------------------------------------------

test quantize-zero {zero input is the first code above mid-scale} -body {
    list [logic::quantize 0.0 0.01] [logic::quantize -0.0001 0.01] [logic::quantize 0.0099 0.01]
} -result {64 63 64}

test quantize-steps {one LSB per code, with the sign of the input} -body {
    list [logic::quantize 0.0101 0.01] [logic::quantize 0.3 0.01] [logic::quantize -0.3 0.01]
} -result {65 94 34}

test quantize-clip {inputs past full scale clip at 0 and 127} -body {
    list [logic::quantize -0.625 0.01] [logic::quantize -0.635 0.01] [logic::quantize -0.7 0.01] \
        [logic::quantize 0.625 0.01] [logic::quantize 0.7 0.01]
} -result {1 0 0 126 127}

# ------------------------------------------------------------------------------
# Code check
# ------------------------------------------------------------------------------

test compare-known {one code differs, one is unknown, one is missing, two strobes are extra} -body {
    logic::compare [case_text logic_strobes.log] 0.01
} -result {checked 6 differing 2 extra 2 missing 1}

test compare-lsb {twice the LSB moves every code but the one at mid-scale} -body {
    dict get [logic::compare [case_text logic_strobes.log] 0.02] differing
} -result 4

test compare-unfinished {a log without its closing line is an error} -body {
    logic::compare [case_text logic_unfinished.log] 0.01
} -returnCodes error -result {the logic test stopped after 2 codes}

test compare-garbled {a strobe line that cannot be read is an error} -body {
    logic::compare [case_text logic_garbled.log] 0.01
} -returnCodes error -result {line 2: cannot read 'strobe 32000 7 6'}

test compare-empty {a log without codes is an error} -body {
    logic::compare "end of logic test\n" 0.01
} -returnCodes error -result {the logic test listed no code}

test compare-wide {a code past 127 is an error} -body {
    logic::compare "expect 32000 0.1\nstrobe 32000 200\nend of logic test\n" 0.01
} -returnCodes error -result {line 2: code 200 is not a 7-bit code}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

# A copy of the bench with its own RTL and model
proc bench_copy {name rtl model} {
    set copy [makeDirectory $name]
    foreach folder {benches rtl model tests/cases} {
        file mkdir [file join $copy $folder]
    }
    foreach file {logic.tcl logic_codes.tcl logic_bench.sv} {
        file copy -force [file join $::root benches $file] [file join $copy benches]
    }
    file copy -force [file join $::cases model_ideal.params] [file join $copy tests cases]
    file copy -force $rtl [file join $copy rtl sar_logic.sv]
    if {$model ne ""} {
        file copy -force $model [file join $copy model channel_model.sv]
    }
    return $copy
}

proc run_copy {copy} {
    set ::env(SIGNOFF_DIR) [file join $copy run]
    set status [catch {exec tclsh [file join $copy benches logic.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    regexp -line {^code_errors = (\d+)$} $output -> errors
    return [list $status [expr {[info exists errors] ? $errors : "none"}]]
}

set rtl [file join $root rtl sar_logic.sv]
set model [file join $root model channel_model.sv]
set source [case_text ../../rtl/sar_logic.sv]

test runner-clean {the design reads no error} -body {
    run_copy [bench_copy clean $rtl $model]
} -result {0 0}

test runner-early-strobes {strobes from the start of reset on: three extra after each of four resets} -body {
    set early [makeFile [string map {"<= strobe_enable;" "<= 1'b1;"} $source] early.sv]
    run_copy [bench_copy early $early $model]
} -result {0 12}

test runner-no-model {a missing model fails and prints no figure} -body {
    run_copy [bench_copy no_model $rtl ""]
} -result {1 none}

test runner-broken {logic that does not compile fails and prints no figure} -body {
    set broken [makeFile "module sar_logic (input logic clk\n" broken.sv]
    run_copy [bench_copy broken $broken $model]
} -result {1 none}

cleanupTests

# ==============================================================================
# reset.test  --  tests of the reset test's log reader and runner
# ==============================================================================

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches reset_outputs.tcl]

proc log_text {args} {
    return [join [list "names en_r en_s ptr_a1 dvalid" {*}$args "end of reset test"] \n]
}

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

test reset-known {all outputs known} -body {
    reset::unknown_outputs [log_text "outputs 0000" "outputs 1011"]
} -result {samples 2 unknown {}}

test reset-unknown {each unknown output counts once, in port order} -body {
    reset::unknown_outputs [log_text "outputs 0010" "outputs 00z0" "outputs x000" "outputs 0X00"]
} -result {samples 4 unknown {en_r en_s ptr_a1}}

test reset-last-bit {an unknown strobe in the last sample counts} -body {
    reset::unknown_outputs [log_text "outputs 0000" "outputs 000Z"]
} -result {samples 2 unknown dvalid}

test reset-width {a sample of the wrong width is an error} -body {
    reset::unknown_outputs [log_text "outputs 0000" "outputs 000"]
} -returnCodes error -result {sample 2 has 3 bits, expected 4}

test reset-garbled {a sample with other characters is an error} -body {
    reset::unknown_outputs [log_text "outputs 0u00"]
} -returnCodes error -match glob -result {sample 1 is not made of*}

test reset-unfinished {a log without its closing line is an error} -body {
    reset::unknown_outputs "names en_r en_s\noutputs 00\noutputs 01\n"
} -returnCodes error -result {the reset test stopped after 2 samples}

test reset-empty {a log without samples is an error} -body {
    reset::unknown_outputs [log_text]
} -returnCodes error -result {the reset test wrote no samples}

test reset-no-names {a sample before the names is an error} -body {
    reset::unknown_outputs "outputs 00\nend of reset test\n"
} -returnCodes error -result {sample 1 comes before the output names}

test reset-missing-log {a missing log is an error} -body {
    reset::read_log [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result {no reset test log *}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

# A copy of the bench with its own RTL and synthesised netlist
proc bench_copy {name rtl gates} {
    set copy [makeDirectory $name]
    file mkdir [file join $copy benches] [file join $copy rtl] [file join $copy build synth]
    foreach file {reset.tcl reset_outputs.tcl reset_bench.sv} {
        file copy -force [file join $::root benches $file] [file join $copy benches]
    }
    file copy -force $rtl [file join $copy rtl sar_logic.sv]
    if {$gates ne ""} {
        file copy -force $gates [file join $copy build synth sar_logic.v]
    }
    return $copy
}

proc run_copy {copy} {
    set status [catch {exec tclsh [file join $copy benches reset.tcl] 2>@1} output]
    return [list $status [regexp -line {^unknown_outputs = } $output]]
}

set broken [makeFile "module sar_logic (input logic clk\n" broken.sv]
set no_reset [makeFile [string map {"period <= 3'd7;" "period <= period;"} \
    [exec cat [file join $root rtl sar_logic.sv]]] no_reset.sv]

test reset-runner-broken {RTL that does not compile fails and prints no figure} -setup {
    set copy [bench_copy broken $broken [file join $root rtl sar_logic.sv]]
    set env(SIGNOFF_DIR) [file join $copy run]
} -body {
    run_copy $copy
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {1 0}

test reset-runner-no-netlist {a missing synthesised netlist fails and prints no figure} -setup {
    set copy [bench_copy no_netlist [file join $root rtl sar_logic.sv] ""]
    set env(SIGNOFF_DIR) [file join $copy run]
} -body {
    run_copy $copy
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {1 0}

test reset-runner-unknown {a counter without its reset value is counted} -setup {
    set copy [bench_copy no_reset $no_reset [file join $root rtl sar_logic.sv]]
    set env(SIGNOFF_DIR) [file join $copy run]
} -body {
    set output [exec tclsh [file join $copy benches reset.tcl]]
    regexp -line {^unknown_outputs_rtl = (\d+)$} $output -> count
    expr {$count > 0}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result 1

cleanupTests

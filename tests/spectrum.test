# ==============================================================================
# spectrum.test  --  known-answer tests of the FFT figures
# ==============================================================================

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts spectrum.tcl]

proc tone {count bin amplitude {phase 0.0}} {
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$amplitude * sin(2.0 * $pi * $bin * $index / $count + $phase)}]
    }
    return $result
}

proc add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_record {name lines} {
    makeFile [join $lines "\n"] $name
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test nyquist-once {unit sine plus 0.01 alternating offset reads 37.0 dB} -body {
    set alternating [lmap index [lsearch -all [lrepeat 32 x] x] {expr {$index % 2 ? -0.01 : 0.01}}]
    set figures [spectrum::analyse [add [tone 32 15 1.0] $alternating] 15]
    list [near [dict get $figures sndr_db] 36.99 0.01] [near [dict get $figures sfdr_db] 36.99 0.01]
} -result {1 1}

test spur-level {a 0.01 spur in bin 5 gives 40 dB of SNDR and SFDR} -body {
    set figures [spectrum::analyse [add [tone 32 15 1.0] [tone 32 5 0.01 0.3]] 15]
    list [near [dict get $figures sndr_db] 40.0 0.01] [near [dict get $figures sfdr_db] 40.0 0.01] \
        [near [dict get $figures enob_bits] [expr {(40.0 - 1.76) / 6.02}] 0.001]
} -result {1 1 1}

test amplitude {a half-scale spur is 6.02 dB above a quarter-scale one} -body {
    set large [spectrum::analyse [add [tone 32 15 1.0] [tone 32 3 0.02]] 15]
    set small [spectrum::analyse [add [tone 32 15 1.0] [tone 32 3 0.01]] 15]
    near [expr {[dict get $small sndr_db] - [dict get $large sndr_db]}] 6.02 0.01
} -result 1

test signal-amplitude {amplitude of the tone is read back} -body {
    near [dict get [spectrum::analyse [tone 32 15 0.36 0.7] 15] signal] 0.36 1e-9
} -result 1

test thd-harmonics {second at -40 dBc and third at -50 dBc sum to -39.59 dBc} -body {
    set record [add [tone 32 15 1.0] [add [tone 32 30 0.01] [tone 32 45 0.00316227766]]]
    set figures [spectrum::analyse $record 15]
    near [dict get $figures thd_dbc] -39.586 0.01
} -result 1

test thd-ignores-noise {a spur outside the harmonic bins leaves THD alone} -body {
    set figures [spectrum::analyse [add [tone 32 15 1.0] [tone 32 3 0.01]] 15]
    expr {[dict get $figures thd_dbc] < -200.0}
} -result 1

test thd-sign {THD of a distorted tone is negative, in dBc} -body {
    set figures [spectrum::analyse [add [tone 32 15 1.0] [tone 32 45 0.1]] 15]
    near [dict get $figures thd_dbc] -20.0 0.01
} -result 1

test worst-spur-order {SFDR takes the larger spur whichever bin holds it} -body {
    set first [spectrum::analyse [add [tone 32 15 1.0] [add [tone 32 3 0.02] [tone 32 9 0.01]]] 15]
    set second [spectrum::analyse [add [tone 32 15 1.0] [add [tone 32 3 0.01] [tone 32 9 0.02]]] 15]
    list [near [dict get $first sfdr_db] 33.98 0.01] [near [dict get $second sfdr_db] 33.98 0.01]
} -result {1 1}

test folded-harmonic {harmonic 2 of bin 15 in 32 points folds to bin 2} -body {
    list [spectrum::alias 2 15 32] [spectrum::alias 3 15 32] [spectrum::alias 2 479 1024]
} -result {2 13 66}

test image-level {a 0.01 image of bin 15 in bin 1 reads -40 dBc} -body {
    set record [add [tone 32 15 1.0] [add [tone 32 1 0.01 0.4] [tone 32 5 0.05]]]
    near [dict get [spectrum::analyse $record 15] image_dbc] -40.0 0.01
} -result 1

test image-bin {the image of bin 13 in 32 points is bin 3} -body {
    near [dict get [spectrum::analyse [add [tone 32 13 0.5] [tone 32 3 0.005]] 13] image_dbc] -40.0 0.01
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test missing-file {a missing record is an error} -body {
    spectrum::read_samples [file join [temporaryDirectory] none.txt] 32
} -returnCodes error -match glob -result {no sample file*}

test garbled-value {a value that is not a number is an error} -body {
    spectrum::read_samples [write_record garbled.txt {"0 0.1" "1 0.x2" "2 0.3"}] 3
} -returnCodes error -match glob -result {*is not a number}

test nan-value {a nan is an error} -body {
    spectrum::read_samples [write_record nan.txt {"0 0.1" "1 nan" "2 0.3"}] 3
} -returnCodes error -match glob -result {*is not a number}

test short-record {a record with a sample missing is an error} -body {
    spectrum::read_samples [write_record short.txt {"0 0.1" "1 0.2"}] 3
} -returnCodes error -match glob -result {*2 samples, expected 3}

test order {an index out of sequence is an error} -body {
    spectrum::read_samples [write_record order.txt {"0 0.1" "2 0.2" "1 0.3"}] 3
} -returnCodes error -match glob -result {*out of sequence}

test good-record {a good record reads back} -body {
    spectrum::read_samples [write_record good.txt {"0 0.1" "1 -0.2" "2 3e-3"}] 3
} -result {0.1 -0.2 0.003}

test odd-count {an odd record length is refused} -body {
    spectrum::powers {1 2 3}
} -returnCodes error -match glob -result {record of 3 samples*}

test empty-tone {no power in the signal bin is an error} -body {
    spectrum::analyse [tone 32 3 1.0] 15
} -returnCodes error -result {no signal in bin 15}

test image-no-signal {an image with no tone to refer to is an error} -body {
    spectrum::analyse [tone 32 1 0.01] 15
} -returnCodes error -result {no signal in bin 15}

test image-no-record {an empty record gives no image level} -body {
    spectrum::analyse {} 15
} -returnCodes error -match glob -result {signal bin 15 outside*}

cleanupTests

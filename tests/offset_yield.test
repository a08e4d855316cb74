# ==============================================================================
# offset_yield.test  --  tests of the A-B offset pairing
# ==============================================================================

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts offset_yield.tcl]
set cases [file join $root tests cases]

# ------------------------------------------------------------------------------
# Reading the samples
# ------------------------------------------------------------------------------

test offsets-sample-order {samples are taken in sample order, other rows skipped} -body {
    offset_yield::offsets [file join $cases offsets.csv]
} -result {1.0 -2.0 5.0 -4.0 0.5 8.8}

test offsets-garbled {a sample without a number is an error} -body {
    offset_yield::offsets [file join $cases offsets_garbled.csv]
} -returnCodes error -match glob -result {*sample 2 has no offset*}

test offsets-missing {a missing file is an error} -body {
    offset_yield::offsets [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no file *}

# ------------------------------------------------------------------------------
# Pairing
# ------------------------------------------------------------------------------

# Differences of 3.0, 9.0 and 8.3 mV, the larger value first in one pair and
# second in another, against 8.2 mV.
test pairs-known-answer {one pair of three lies within the limit} -body {
    set result [offset_yield::pairs {1.0 -2.0 5.0 -4.0 0.5 8.8} 8.2]
    list [dict get $result pairs] [dict get $result passed] \
         [format %.4f [dict get $result yield]] [format %.2f [dict get $result worst]]
} -result {3 1 0.3333 9.00}

test pairs-limit-scale {twice the limit takes in every pair} -body {
    dict get [offset_yield::pairs {1.0 -2.0 5.0 -4.0 0.5 8.8} 16.4] passed
} -result 3

test pairs-odd-count {an odd last sample is left out} -body {
    dict get [offset_yield::pairs {1.0 -2.0 5.0} 8.2] pairs
} -result 1

cleanupTests

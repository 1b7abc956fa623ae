# ------------------------------------------------------------------------------
# tester.test: code choice and test-pulse sequence of the tester procedure
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. meas tester.tcl]

# peaking times of a part whose code 8 lands at tp8, 2.6% per code
proc sweep {tp8} {
    set peaking {}
    for {set code 0} {$code < 16} {incr code} {
        dict set peaking $code [expr {$tp8 * (1 + 0.06 * ($code - 8)) / 1.0}]
    }
    return $peaking
}

test pick-1 {a centred part keeps code 8} -body {
    tester::pick [sweep 180e-9]
} -result {8 1.8e-7}

test pick-2 {a fast part takes a higher code} -body {
    lindex [tester::pick [sweep 150e-9]] 0
} -result 11

test pick-3 {a slow part takes a lower code} -body {
    lindex [tester::pick [sweep 210e-9]] 0
} -result 6

test pick-4 {nearest wins whether it lies above or below the target} -body {
    set above [dict create 0 181e-9]
    set below [dict create 0 178e-9]
    for {set code 1} {$code < 16} {incr code} {
        dict set above $code [expr {100e-9 + $code * 1e-9}]
        dict set below $code [expr {100e-9 + $code * 1e-9}]
    }
    dict set above 15 178e-9
    dict set below 15 181e-9
    list [lindex [tester::pick $above] 0] [lindex [tester::pick $below] 0]
} -result {0 15}

test pick-5 {a missing code fails} -body {
    set peaking [sweep 180e-9]
    dict unset peaking 5
    tester::pick $peaking
} -returnCodes error -result {tester: no peaking time for code 5}

test pick-6 {a garbled peaking time fails} -body {
    set peaking [sweep 180e-9]
    dict set peaking 3 nan
    tester::pick $peaking
} -returnCodes error -result {tester: peaking time of code 3 is not a positive number}

test sequence-1 {fire held 2 us and 250 us of wait is accepted} -body {
    tester::check_sequence 2e-6 250e-6
} -result 1

test sequence-2 {fire held 100 ns is rejected} -body {
    tester::check_sequence 100e-9 250e-6
} -returnCodes error -match glob -result {tester: fire held 1e-07 s*}

test sequence-3 {2 us of wait after clearing fire is rejected} -body {
    tester::check_sequence 1e-3 2e-6
} -returnCodes error -match glob -result {tester: 2e-06 s after clearing fire*}

cleanupTests

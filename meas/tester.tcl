# ------------------------------------------------------------------------------
# tester.tcl: production trim procedure for the peaking time
# ------------------------------------------------------------------------------
package provide tester 1.0
source [file join [file dirname [info script]] shaper.tcl]

namespace eval tester {
    variable target 180e-9
    variable codes 16

    # test-pulse sequence limits
    variable fire_hold_min 2e-6
    variable fire_wait_min 250e-6
}

# Picks the code whose peaking time lies nearest the target. peaking is a dict
# of code to peaking time in s and must hold every code. On a tie the lower code
# wins. Returns a list: code, its peaking time.
proc tester::pick {peaking} {
    variable target
    variable codes
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $peaking $code]} {
            error "tester: no peaking time for code $code"
        }
        set value [dict get $peaking $code]
        if {![shaper::is_number $value] || $value <= 0} {
            error "tester: peaking time of code $code is not a positive number"
        }
    }
    if {[dict size $peaking] != $codes} {
        error "tester: codes outside 0 to [expr {$codes - 1}]"
    }
    set best -1
    set best_error 1e99
    for {set code 0} {$code < $codes} {incr code} {
        set error [expr {abs([dict get $peaking $code] - $target)}]
        if {$error < $best_error} {
            set best $code
            set best_error $error
        }
    }
    return [list $best [dict get $peaking $best]]
}

# Checks a test-pulse sequence through the injection capacitor. fire must be
# held long enough for the pulse to be read, and after it is cleared the
# opposite charge must decay in the preamplifier before the next pulse.
proc tester::check_sequence {fire_hold wait_after_clear} {
    variable fire_hold_min
    variable fire_wait_min
    if {$fire_hold < $fire_hold_min} {
        error [format "tester: fire held %.3g s, at least %.3g s needed" $fire_hold $fire_hold_min]
    }
    if {$wait_after_clear < $fire_wait_min} {
        error [format "tester: %.3g s after clearing fire, at least %.3g s needed" $wait_after_clear $fire_wait_min]
    }
    return 1
}

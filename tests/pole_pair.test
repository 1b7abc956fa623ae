# ------------------------------------------------------------------------------
# pole_pair.test: pole pair from analytic step responses
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas shaper.tcl]

proc near {value expected relative} {
    expr {abs($value / $expected - 1) <= $relative}
}

# Integral of the settling error from t to infinity for an underdamped pair;
# it is d/w0 at t = 0.
proc error_tail {t d w0} {
    set sigma [expr {$d * $w0 / 2.0}]
    set omega [expr {$w0 * sqrt(1 - $d * $d / 4.0)}]
    expr {exp(-$sigma * $t) * (2 * $sigma * cos($omega * $t)
          + ($sigma * $sigma / $omega - $omega) * sin($omega * $t)) / ($w0 * $w0)}
}

# integral of the unit step response from 0 to t
proc step_area {t d w0} {
    if {$t <= 0} {
        return 0.0
    }
    expr {$t - $d / $w0 + [error_tail $t $d $w0]}
}

# Response to a step of 0.2 V at 0.5 us from 0.8 V, through a linear edge,
# sampled every 0.5 ns up to stop.
proc pair_wave {d f0 edge {stop 3e-6}} {
    set w0 [expr {2 * acos(-1) * $f0}]
    set step_time 0.5e-6
    set times {}
    set values {}
    for {set k 0} {$k <= round($stop / 0.5e-9)} {incr k} {
        set time [expr {$k * 0.5e-9}]
        set t [expr {$time - $step_time}]
        if {$t <= 0} {
            set y 0.0
        } elseif {$edge == 0} {
            set sigma [expr {$d * $w0 / 2.0}]
            set omega [expr {$w0 * sqrt(1 - $d * $d / 4.0)}]
            set y [expr {1 - exp(-$sigma * $t) * (cos($omega * $t) + $sigma / $omega * sin($omega * $t))}]
        } else {
            set y [expr {([step_area $t $d $w0] - [step_area [expr {$t - $edge}] $d $w0]) / $edge}]
        }
        lappend times $time
        lappend values [expr {0.8 + 0.2 * $y}]
    }
    dict create t $times v $values
}

proc measure {wave edge} {
    lassign [shaper::pole_pair $wave 0.5e-6 $edge] d w0
    list $d [expr {$w0 / (2 * acos(-1))}]
}

# ------------------------------------------------------------------------------
# Known pairs
# ------------------------------------------------------------------------------

test pair-1 {d 1.9 and 4 MHz from an ideal step} -body {
    lassign [measure [pair_wave 1.9 4e6 0] 0] d f0
    list [near $d 1.9 5e-4] [near $f0 4e6 5e-4]
} -result {1 1}

test pair-2 {d 1.9 and 4 MHz through the 5 ns edge} -body {
    lassign [measure [pair_wave 1.9 4e6 5e-9] 5e-9] d f0
    list [near $d 1.9 5e-4] [near $f0 4e6 5e-4]
} -result {1 1}

test pair-3 {d 1.0 and 4 MHz from an ideal step} -body {
    lassign [measure [pair_wave 1.0 4e6 0] 0] d f0
    list [near $d 1.0 5e-4] [near $f0 4e6 5e-4]
} -result {1 1}

test pair-4 {d 1.0 and 4 MHz through the 5 ns edge} -body {
    lassign [measure [pair_wave 1.0 4e6 5e-9] 5e-9] d f0
    list [near $d 1.0 5e-4] [near $f0 4e6 5e-4]
} -result {1 1}

test pair-5 {d 1.9 and 2 MHz through a 50 ns edge, which tests the variance term} -body {
    lassign [measure [pair_wave 1.9 2e6 50e-9] 50e-9] d f0
    list [near $d 1.9 5e-4] [near $f0 2e6 5e-4]
} -result {1 1}

test pair-6 {the 5 ns edge left in lowers d by 2% and f0 by 5%} -body {
    lassign [measure [pair_wave 1.9 4e6 5e-9] 0] d f0
    list [expr {$d / 1.9 < 0.98}] [expr {$f0 / 4e6 < 0.95}]
} -result {1 1}

test pair-7 {a step at the other polarity gives the same pair} -body {
    set wave [pair_wave 1.9 4e6 5e-9]
    set falling [dict create t [dict get $wave t] v [lmap v [dict get $wave v] {expr {1.6 - $v}}]]
    lassign [measure $falling 5e-9] d f0
    list [near $d 1.9 5e-4] [near $f0 4e6 5e-4]
} -result {1 1}

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

test pair-8 {a record that ends before the step settles fails} -body {
    measure [pair_wave 1.9 4e6 5e-9 0.8e-6] 5e-9
} -returnCodes error -match glob -result {pole pair: the step has not settled*}

test pair-9 {a record without a step fails} -body {
    set flat [dict create t {0 1e-6 2e-6 3e-6} v {0.8 0.8 0.8 0.8}]
    shaper::pole_pair $flat 0.5e-6 5e-9
} -returnCodes error -result {pole pair: no step in the record}

test pair-10 {a step time outside the record fails} -body {
    shaper::pole_pair [pair_wave 1.9 4e6 5e-9] 4e-6 5e-9
} -returnCodes error -match glob -result {pole pair: the step at * lies outside the record}

test pair-11 {a missing waveform file fails} -body {
    shaper::read_wave [file join [temporaryDirectory] no_such_step.txt]
} -returnCodes error -match glob -result {waveform *: not readable}

test pair-12 {a garbled waveform file fails} -setup {
    set path [makeFile "0.0 0.8\n1e-9 0.8\n2e-9 0.8O\n3e-9 0.8\n" garbled_step.txt]
} -body {
    shaper::pole_pair [shaper::read_wave $path] 1.5e-9 0
} -cleanup {
    removeFile garbled_step.txt
} -returnCodes error -match glob -result {*line 3: not a number}

cleanupTests

# ------------------------------------------------------------------------------
# shaper.test: known-answer tests of the pulse and loop measurements
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas shaper.tcl]
set cases [file join $here cases]

proc wave {name} {
    return [shaper::read_wave [file join $::cases $name]]
}

# analytic CR-(RC)^4 of the cases, x = t/tau from the step
proc analytic {x} {
    expr {$x <= 0 ? 0.0 : pow($x, 4) / 24.0 * exp(-$x)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------------------

test peak-1 {peak value and time of the 45 ns case} -body {
    set w [wave cr_rc4_tau45.txt]
    lassign [shaper::peak $w 1.6 100e-9] time value
    list [near $time 280e-9 0.2e-9] [near $value [expr {1.6 + 5 * [analytic 4]}] 1e-5]
} -result {1 1}

test peaking-1 {180 ns peaking time at tau 45 ns} -body {
    set tp [shaper::peaking_time [wave cr_rc4_tau45.txt] 100e-9 1.6]
    near $tp 180e-9 0.2e-9
} -result 1

test peaking-2 {a doubled tau doubles the peaking time} -body {
    set tp [shaper::peaking_time [wave cr_rc4_tau90.txt] 100e-9 1.6]
    near $tp 360e-9 0.2e-9
} -result 1

test peaking-3 {negative pulse found with negative polarity} -body {
    set w [wave cr_rc4_negative.txt]
    set tp [shaper::peaking_time $w 100e-9 1.6 -1]
    lassign [shaper::peak $w 1.6 100e-9 -1] time value
    list [near $tp 180e-9 0.2e-9] [expr {$value < 1.6}]
} -result {1 1}

test peaking-4 {a later step time shortens the peaking time by as much} -body {
    set tp [shaper::peaking_time [wave cr_rc4_tau45.txt] 110e-9 1.6]
    near $tp 170e-9 0.2e-9
} -result 1

test pulse-1 {baseline, amplitude and peaking time together} -body {
    lassign [shaper::pulse [wave cr_rc4_tau45.txt] 100e-9 0 90e-9] base amplitude tp
    list [near $base 1.6 1e-9] [near $amplitude [expr {5 * [analytic 4]}] 1e-5] [near $tp 180e-9 0.2e-9]
} -result {1 1 1}

test baseline-1 {baseline before the step} -body {
    near [shaper::baseline [wave cr_rc4_tau45.txt] 0 90e-9] 1.6 1e-9
} -result 1

test tail-1 {tail of the clean pulse 500 ns after its peak} -body {
    set expected [expr {[analytic [expr {680.0 / 45}]] / [analytic 4] * 100}]
    set tail [shaper::tail_pct [wave cr_rc4_tau45.txt] 100e-9 1.6]
    list [near $tail $expected 0.002] [expr {$tail < 0.5}]
} -result {1 1}

# undershoot case of make_cases.tcl: the pulse plus a slow negative term
proc undershoot_case {t} {
    if {$t <= 100e-9} {
        return 0.0
    }
    set x [expr {($t - 100e-9) / 45e-9}]
    set late [expr {-0.02 * 5.0 * 0.19537 * (1 - exp(-$x / 4.0)) * exp(-($t - 100e-9) / 2e-6)}]
    expr {5 * [analytic $x] + $late}
}

# largest |undershoot_case| from a start time to 1500 ns on a 0.1 ns grid
proc undershoot_case_worst {from} {
    set worst 0.0
    for {set t $from} {$t <= 1500e-9} {set t [expr {$t + 0.1e-9}]} {
        set value [expr {abs([undershoot_case $t])}]
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

test tail-2 {undershoot is reported as a magnitude, the worst of the window} -body {
    set at_peak [undershoot_case 280e-9]
    set expected [expr {[undershoot_case_worst 780e-9] / $at_peak * 100}]
    set at_500 [expr {abs([undershoot_case 780e-9]) / $at_peak * 100}]
    set tail [shaper::tail_pct [wave cr_rc4_undershoot.txt] 100e-9 1.6]
    list [near $tail $expected 0.02] [expr {$tail > $at_500 + 0.1}] [expr {$tail > 1.0}]
} -result {1 1 1}

test tail-3 {a tail that peaks 800 ns after the peak is caught} -body {
    # 0.8% bump at 1080 ns; the clean pulse is 0.30% at the window's start
    set tail [shaper::tail_pct [wave cr_rc4_late_tail.txt] 100e-9 1.6]
    set clean [shaper::tail_pct [wave cr_rc4_tau45.txt] 100e-9 1.6]
    list [near $tail 0.8 0.01] [near $clean 0.304 0.001]
} -result {1 1}

test tail-4 {a window shorter than 400 ns fails} -body {
    # the 90 ns case peaks at 460 ns: 500 ns on, 540 ns of record remain
    shaper::tail_pct [wave cr_rc4_tau90.txt] 100e-9 1.6 700e-9
} -returnCodes error -match glob -result {tail: the record ends 340 ns after the window starts, 400 ns needed}

test tail-5 {a negative pulse takes its tail with negative polarity} -body {
    set positive [shaper::tail_pct [wave cr_rc4_tau45.txt] 100e-9 1.6]
    set negative [shaper::tail_pct [wave cr_rc4_negative.txt] 100e-9 1.6 500e-9 -1]
    near $positive $negative 1e-6
} -result 1

test undershoot-1 {undershoot of the whole pulse after its return through the baseline} -body {
    set w [wave cr_rc4_undershoot.txt]
    set crossing 0
    foreach t [dict get $w t] v [dict get $w v] {
        if {$t > 280e-9 && $v <= 1.6} {
            set crossing $t
            break
        }
    }
    set expected [expr {[undershoot_case_worst $crossing] / [undershoot_case 280e-9] * 100}]
    set undershoot [shaper::undershoot_pct $w 100e-9 1.6]
    list [near $undershoot $expected 0.02] [expr {$undershoot > 1.2 && $undershoot < 1.4}]
} -result {1 1}

test undershoot-2 {a pulse that never returns through the baseline has none} -body {
    shaper::undershoot_pct [wave cr_rc4_tau45.txt] 100e-9 1.6
} -result 0.0

test undershoot-4 {no crossing in a record too short to tell fails} -body {
    # the 90 ns case peaks at 460 ns and the record ends 1040 ns later
    shaper::undershoot_pct [wave cr_rc4_tau90.txt] 100e-9 1.6 1 800e-9
} -returnCodes error -result {undershoot: no crossing within 1040 ns of the peak, 1300 ns needed}

test undershoot-5 {a negative pulse with a positive undershoot} -body {
    # the undershoot case mirrored about its baseline
    set w [wave cr_rc4_undershoot.txt]
    set mirrored [dict create t [dict get $w t] v [lmap v [dict get $w v] {expr {3.2 - $v}}]]
    set positive [shaper::undershoot_pct $w 100e-9 1.6]
    set negative [shaper::undershoot_pct $mirrored 100e-9 1.6 -1]
    near $positive $negative 1e-6
} -result 1

test undershoot-3 {the late bump counts once the pulse has crossed} -body {
    # a baseline 1 mV above the clean record makes the pulse cross it, so the
    # bump (0.8% of the peak) counts less that 1 mV
    set undershoot [shaper::undershoot_pct [wave cr_rc4_late_tail.txt] 100e-9 1.601]
    set amplitude [expr {5 * [analytic 4] - 0.001}]
    set expected [expr {(0.008 * 5 * [analytic 4] - 0.001) / $amplitude * 100}]
    near $undershoot $expected 0.01
} -result 1

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

test inl-1 {straight line gives zero} -body {
    near [shaper::best_line_inl {0.1 0.2 0.3 0.4 0.5} {0.2 0.4 0.6 0.8 1.0} 1.0] 0 1e-9
} -result 1

test inl-2 {compression at the top, worst point last} -body {
    # y = 2x - 0.2 x^2 on six points over 0..0.5: worst residual 0.667% of 1 V
    set xs {0.0 0.1 0.2 0.3 0.4 0.5}
    set ys {}
    foreach x $xs { lappend ys [expr {2 * $x - 0.2 * $x * $x}] }
    near [shaper::best_line_inl $xs $ys 1.0] 0.66667 1e-4
} -result 1

test inl-3 {one bad point, first or last, gives the same figure} -body {
    set a [shaper::best_line_inl {0.1 0.2 0.3 0.4 0.5 0.6} {0.21 0.4 0.6 0.8 1.0 1.2} 1.0]
    set b [shaper::best_line_inl {0.6 0.5 0.4 0.3 0.2 0.1} {1.2 1.0 0.8 0.6 0.4 0.21} 1.0]
    # least squares leaves 5/21 of the 0.01 error at the other points: 0.476% of 1 V
    list [near $a $b 1e-9] [near $a 0.47619 1e-4]
} -result {1 1}

test inl-4 {unequal lists fail} -body {
    shaper::best_line_inl {0.1 0.2 0.3} {0.2 0.4} 1.0
} -returnCodes error -match glob -result {linearity: *}

test inl-5 {a garbled value fails} -body {
    shaper::best_line_inl {0.1 0.2 0.3} {0.2 x 0.6} 1.0
} -returnCodes error -result {linearity: not a number}

# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

# Loop gain of a0 / ((1 + s/p1)(1 + s/p2)) on a log grid.
proc two_pole {a0 p1 p2} {
    set f {}; set m {}; set p {}
    for {set k 0} {$k <= 400} {incr k} {
        set frequency [expr {1e3 * pow(10, $k / 50.0)}]
        set magnitude [expr {$a0 / sqrt((1 + pow($frequency / $p1, 2)) * (1 + pow($frequency / $p2, 2)))}]
        set phase [expr {-(atan($frequency / $p1) + atan($frequency / $p2)) * 180 / acos(-1)}]
        lappend f $frequency
        lappend m [expr {20 * log10($magnitude)}]
        lappend p $phase
    }
    return [list $f $m $p]
}

test pm-1 {two-pole loop with its second pole at the crossover: about 45 deg} -body {
    # a0 = 1000, p1 = 1 kHz, p2 = 1 MHz: crossover near 786 kHz, margin 180 - 89.9 - 38.2
    lassign [two_pole 1000 1e3 1e6] f m p
    lassign [shaper::phase_margin $f $m $p] margin crossing
    list [near $margin 51.9 0.5] [near $crossing 786e3 10e3]
} -result {1 1}

test pm-2 {a pole ten times higher gives a larger margin} -body {
    lassign [two_pole 1000 1e3 1e7] f m p
    lassign [shaper::phase_margin $f $m $p] margin
    expr {$margin > 80 && $margin < 86}
} -result 1

test pm-3 {the worst of two crossings, in either order} -body {
    set f {1e6 2e6 3e6 4e6 5e6 6e6}
    set m {6 -6 6 -6 -20 -30}
    set p {-100 -100 -140 -140 -150 -160}
    set first [lindex [shaper::phase_margin $f $m $p] 0]
    set m2 {6 -6 6 -6 -20 -30}
    set p2 {-140 -140 -100 -100 -150 -160}
    set second [lindex [shaper::phase_margin $f $m2 $p2] 0]
    list [near $first 40 1e-9] [near $second 40 1e-9]
} -result {1 1}

test pm-4 {phase past -180 gives a negative margin} -body {
    lindex [shaper::phase_margin {1e6 2e6} {3 -3} {170 170}] 0
} -result -10.0

test pm-5 {no crossing fails} -body {
    shaper::phase_margin {1e6 2e6} {10 5} {-90 -90}
} -returnCodes error -result {phase margin: the loop gain never crosses 0 dB}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test input-1 {a missing file fails} -body {
    shaper::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {waveform *: not readable}

test input-2 {a garbled line fails with its line number} -body {
    wave garbled.txt
} -returnCodes error -match glob -result {*line 4: not a number}

test input-5 {nan in a waveform fails} -body {
    wave nan.txt
} -returnCodes error -match glob -result {*line 3: not a number}

test input-3 {time running backwards fails} -body {
    wave backwards.txt
} -returnCodes error -match glob -result {*line 4: time runs backwards}

test input-4 {a peak at the end of the record fails} -body {
    set w [dict create t {0 1 2 3} v {0 1 2 3}]
    shaper::peak $w 0
} -returnCodes error -result {the peak lies at the end of the waveform}

cleanupTests

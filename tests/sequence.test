# ------------------------------------------------------------------------------
# sequence.test: known-answer tests of the controller bench measurements
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas sequence.tcl]
set post [file join $here .. meas controller.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# wave from a body in t, sampled every step from 0 to stop
proc sampled {stop step body} {
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop * (1 + 1e-12)} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [dict create t $times v $values]
}

# logic level with 2 ns edges at the given times, starting low
proc logic {t high edges} {
    set level 0.0
    foreach edge $edges {
        if {$t >= $edge + 2e-9} {
            set level [expr {$high - $level}]
        } elseif {$t > $edge} {
            set ramp [expr {($t - $edge) / 2e-9 * $high}]
            set level [expr {$level == 0.0 ? $ramp : $high - $ramp}]
            break
        } else {
            break
        }
    }
    return $level
}

# ------------------------------------------------------------------------------
# Edges and codes
# ------------------------------------------------------------------------------

test edges-1 {two rising edges, interpolated at mid level} -body {
    set w [sampled 100e-9 1e-9 {logic $t 3.3 {10.5e-9 30.5e-9 60.5e-9 80.5e-9}}]
    set edges [sequence::rising_edges $w 1.65]
    list [llength $edges] [near [lindex $edges 0] 11.5e-9 1e-12] [near [lindex $edges 1] 61.5e-9 1e-12]
} -result {2 1 1}

test edges-2 {a wave that starts high and falls has no rising edge} -body {
    set w [sampled 100e-9 1e-9 {expr {3.3 - [logic $t 3.3 {40.5e-9}]}}]
    sequence::rising_edges $w 1.65
} -result {}

test edges-3 {a step that stops short of the level is no edge} -body {
    set w [sampled 100e-9 1e-9 {logic $t 1.6 {40.5e-9}}]
    sequence::rising_edges $w 1.65
} -result {}

test edges-4 {a level that is not a number fails} -body {
    sequence::rising_edges [sampled 10e-9 1e-9 {expr 0}] 1.6x
} -returnCodes error -result {rising edges: level 1.6x is not a number}

test code-1 {bits are read least significant first} -body {
    set high [sampled 10e-9 1e-9 {expr 3.3}]
    set low  [sampled 10e-9 1e-9 {expr 0.1}]
    list [sequence::code_at [list $high $low $high $low] 1.65 5e-9] \
        [sequence::code_at [list $low $high $low $high] 1.65 5e-9] \
        [sequence::code_at [list $low $low $low $high] 1.65 5e-9]
} -result {5 10 8}

test code-2 {a bit read during its edge takes its interpolated level} -body {
    set bit [sampled 20e-9 1e-9 {logic $t 3.3 {10e-9}}]
    list [sequence::code_at [list $bit] 1.65 10.9e-9] [sequence::code_at [list $bit] 1.65 11.1e-9]
} -result {0 1}

test code-3 {a time outside the record fails} -body {
    sequence::code_at [list [sampled 10e-9 1e-9 {expr 0}]] 1.65 20e-9
} -returnCodes error -match glob -result {time * outside the waveform}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

test settle-1 {exponential return: 100 mV with 80 ns reaches 1 mV after 368 ns} -body {
    set w [sampled 1e-6 0.1e-9 {expr {$t < 100e-9 ? 1.7 : 1.7 + 0.1 * exp(-($t - 100e-9) / 80e-9)}}]
    set settle [sequence::settle_time $w 1.7 1e-3 100e-9 900e-9]
    near $settle [expr {80e-9 * log(100)}] 0.2e-9
} -result 1

test settle-2 {a negative excursion settles alike} -body {
    set w [sampled 1e-6 0.1e-9 {expr {$t < 100e-9 ? 1.7 : 1.7 - 0.1 * exp(-($t - 100e-9) / 80e-9)}}]
    set settle [sequence::settle_time $w 1.7 1e-3 100e-9 900e-9]
    near $settle [expr {80e-9 * log(100)}] 0.2e-9
} -result 1

test settle-3 {a late bump after the first return counts} -body {
    set w [sampled 1e-6 0.1e-9 {
        expr {$t < 100e-9 ? 1.7 : 1.7 + 0.1 * exp(-($t - 100e-9) / 80e-9)
              + ($t > 600e-9 && $t < 620e-9 ? 2e-3 : 0)}
    }]
    near [sequence::settle_time $w 1.7 1e-3 100e-9 900e-9] 519.9e-9 0.2e-9
} -result 1

test settle-4 {a wave still outside the tolerance at the end of the window fails} -body {
    set w [sampled 1e-6 0.1e-9 {expr {1.7 + 0.1 * exp(-$t / 300e-9)}}]
    sequence::settle_time $w 1.7 1e-3 100e-9 900e-9
} -returnCodes error -match glob -result {not settled within 0.001 of the baseline by 9e-07 s}

test settle-5 {a quiet window gives zero} -body {
    sequence::settle_time [sampled 1e-6 1e-9 {expr 1.7}] 1.7 1e-3 100e-9 900e-9
} -result 0.0

# ------------------------------------------------------------------------------
# Bench figures from a written record
# ------------------------------------------------------------------------------

# Record of the bench: code 0 at the operating point, code_in at 15 ns, the
# loaded code at 904 ns with a 50 mV disturbance decaying over 60 ns, and fire at
# each time in fires with a CR-(RC)^4 pulse of tau 40 ns (peak 0.7 V at 160 ns).
proc write_record {folder loaded fires {code_in 8}} {
    set channel [open [file join $folder controller.txt] w]
    for {set k 0} {$k <= 2500} {incr k} {
        set t [expr {$k * 1e-9}]
        set code [expr {$t < 15e-9 ? 0 : ($t < 904e-9 ? $code_in : $loaded)}]
        set out 1.75
        if {$t > 904e-9} {
            set out [expr {$out + 0.05 * exp(-($t - 904e-9) / 60e-9)}]
        }
        set fire_h [logic $t 3.3 $fires]
        set pre 0.8
        foreach fire $fires {
            if {$t > $fire + 1e-9} {
                set x [expr {($t - $fire - 1e-9) / 40e-9}]
                set out [expr {$out + 0.7 / (pow(4, 4) / 24.0 * exp(-4)) * pow($x, 4) / 24.0 * exp(-$x)}]
                set pre [expr {$pre + 0.354}]
            }
        }
        set line [format "%.6e %.9e %.6e %.6e" $t $out $t $fire_h]
        for {set bit 0} {$bit < 4} {incr bit} {
            append line [format " %.6e %.3f" $t [expr {($code >> $bit) & 1 ? 3.3 : 0.0}]]
        }
        append line [format " %.6e %.6e" $t $pre]
        puts $channel $line
    }
    close $channel
    set channel [open [file join $folder sequence.txt] w]
    puts $channel "vdd 3.3 code 5 code_in 8 load1 9.0E-07 load2 1.9E-06"
    close $channel
}

# figures printed by the post script, as a dict
proc figures {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $::post 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    if {$code} {
        error $output
    }
    set result {}
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

set folder [makeDirectory record]

test post-1 {a right sequence: one fire edge, no code error, 160 ns and 0.7 V} -body {
    write_record $folder 5 {1904e-9}
    set f [figures $folder]
    list [dict get $f fire_edges] [dict get $f code_err] [near [dict get $f tp_ns] 160 0.3] \
        [near [dict get $f pulse_v] 0.7 1e-3] [near [dict get $f settle_ns] [expr {4 + 60 * log(50)}] 1.5] \
        [expr {[dict get $f settle_mv] < 1e-3}] [near [dict get $f q_fire_fc] -354 0.5]
} -result {1 0 1 1 1 1 1}

test post-2 {a code with its bits swapped (10 for 5) is an error of 10} -body {
    write_record $folder 10 {1904e-9}
    dict get [figures $folder] code_err
} -result 10

test post-3 {a reset code other than trim_in counts} -body {
    write_record $folder 5 {1904e-9} 7
    dict get [figures $folder] code_err
} -result 1

test post-4 {fire that also rises at the first load counts two edges} -body {
    write_record $folder 5 {904e-9 1000e-9 1904e-9}
    dict get [figures $folder] fire_edges
} -result 2

test post-5 {fire that never rises after the second load gives no pulse figures} -body {
    write_record $folder 5 {}
    set f [figures $folder]
    list [dict get $f fire_edges] [dict get $f code_err] [dict exists $f tp_ns] \
        [dict exists $f pulse_v] [dict exists $f settle_mv]
} -result {0 0 0 0 0}

test post-6 {a missing sequence file fails} -body {
    write_record $folder 5 {1904e-9}
    file delete [file join $folder sequence.txt]
    figures $folder
} -returnCodes error -match glob -result {*sequence.txt*}

test post-7 {a garbled record fails} -body {
    write_record $folder 5 {1904e-9}
    set channel [open [file join $folder controller.txt] a]
    puts $channel "2.501e-06 1.75x"
    close $channel
    figures $folder
} -returnCodes error -match glob -result {*controller.txt line 2502*}

removeDirectory record
cleanupTests

# ------------------------------------------------------------------------------
# shaper.tcl: pulse, linearity and loop measurements
# ------------------------------------------------------------------------------
package provide shaper 1.0

namespace eval shaper {
    namespace export read_wave baseline peak pulse peaking_time tail_pct undershoot_pct best_line_inl \
        phase_margin pole_pair
}

# ------------------------------------------------------------------------------
# Waveform input
# ------------------------------------------------------------------------------

# A finite decimal number; Tcl's own test also takes nan and inf.
proc shaper::is_number {word} {
    regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Reads ngspice wrdata text (time value pairs, extra column pairs ignored).
# Returns a dict with keys t and v.
proc shaper::read_wave {path {column 1}} {
    if {![file readable $path]} {
        error "waveform $path: not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# * ;}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 * $column} {
            error "waveform $path line $line_number: too few columns"
        }
        set time [lindex $words [expr {2 * ($column - 1)}]]
        set value [lindex $words [expr {2 * $column - 1}]]
        if {![is_number $time] || ![is_number $value]} {
            error "waveform $path line $line_number: not a number"
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "waveform $path line $line_number: time runs backwards"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 3} {
        error "waveform $path: fewer than three points"
    }
    return [dict create t $times v $values]
}

# ------------------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------------------

# Value at time by linear interpolation.
proc shaper::value_at {wave time} {
    set times [dict get $wave t]
    set values [dict get $wave v]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean value over a time window.
proc shaper::baseline {wave from to} {
    if {$to <= $from} {
        error "baseline window $from to $to is empty"
    }
    set sum 0.0
    set count 0
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        return [value_at $wave [expr {($from + $to) / 2.0}]]
    }
    return [expr {$sum / $count}]
}

# Largest excursion from the baseline after a start time, signed by polarity.
# The peak is refined by a parabola through the three samples around it.
# Returns a list: peak time, peak value.
proc shaper::peak {wave base {after 0} {polarity 1}} {
    set times [dict get $wave t]
    set values [dict get $wave v]
    set best -1
    set best_excursion -1e99
    set index 0
    foreach time $times value $values {
        if {$time >= $after} {
            set excursion [expr {$polarity * ($value - $base)}]
            if {$excursion > $best_excursion} {
                set best_excursion $excursion
                set best $index
            }
        }
        incr index
    }
    if {$best < 0} {
        error "no samples after $after"
    }
    if {$best == 0 || $best == [llength $times] - 1} {
        error "the peak lies at the end of the waveform"
    }
    set ta [lindex $times [expr {$best - 1}]]
    set tb [lindex $times $best]
    set tc [lindex $times [expr {$best + 1}]]
    set va [lindex $values [expr {$best - 1}]]
    set vb [lindex $values $best]
    set vc [lindex $values [expr {$best + 1}]]

    # parabola through three points
    set denominator [expr {($ta - $tb) * ($ta - $tc) * ($tb - $tc)}]
    if {$denominator == 0} {
        return [list $tb $vb]
    }
    set a [expr {($tc * ($vb - $va) + $tb * ($va - $vc) + $ta * ($vc - $vb)) / $denominator}]
    set b [expr {($tc * $tc * ($va - $vb) + $tb * $tb * ($vc - $va) + $ta * $ta * ($vb - $vc)) / $denominator}]
    if {$a == 0} {
        return [list $tb $vb]
    }
    set tp [expr {-$b / (2.0 * $a)}]
    if {$tp < $ta || $tp > $tc} {
        return [list $tb $vb]
    }
    set c [expr {$vb - $a * $tb * $tb - $b * $tb}]
    return [list $tp [expr {$a * $tp * $tp + $b * $tp + $c}]]
}

# Baseline over a window before the step, pulse height above it and peaking
# time. Returns a list: baseline, amplitude, peaking time.
proc shaper::pulse {wave step_time from to {polarity 1}} {
    set base [baseline $wave $from $to]
    lassign [peak $wave $base $step_time $polarity] peak_time peak_value
    return [list $base [expr {$peak_value - $base}] [expr {$peak_time - $step_time}]]
}

# Peaking time from the step time to the peak.
proc shaper::peaking_time {wave step_time base {polarity 1}} {
    lassign [peak $wave $base $step_time $polarity] peak_time
    return [expr {$peak_time - $step_time}]
}

# Peak time and its height above the baseline, which must not be zero.
proc shaper::peak_amplitude {wave base step_time polarity} {
    lassign [peak $wave $base $step_time $polarity] peak_time peak_value
    set amplitude [expr {$peak_value - $base}]
    if {$amplitude == 0} {
        error "zero pulse amplitude"
    }
    return [list $peak_time $amplitude]
}

# Largest deviation from the baseline over a window that starts a delay after
# the peak and runs to the end of the record, in % of the peak. The window must
# hold at least span seconds. Overshoot and undershoot count alike.
proc shaper::tail_pct {wave step_time base {delay 500e-9} {polarity 1} {span 400e-9}} {
    lassign [peak_amplitude $wave $base $step_time $polarity] peak_time amplitude
    set start [expr {$peak_time + $delay}]
    return [excursion_pct $wave $base $amplitude $start $span "tail"]
}

# Largest deviation from the baseline after the pulse has first returned
# through it, in % of the peak: the undershoot of the whole pulse and any
# overshoot after it. At least span seconds must follow the crossing. A pulse
# that stays on its own side of the baseline until the end of a record of at
# least 500 ns plus span after the peak has no undershoot.
proc shaper::undershoot_pct {wave step_time base {polarity 1} {span 400e-9}} {
    lassign [peak_amplitude $wave $base $step_time $polarity] peak_time amplitude
    set crossing {}
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$time > $peak_time && $polarity * ($value - $base) <= 0} {
            set crossing $time
            break
        }
    }
    if {$crossing eq ""} {
        set end [lindex [dict get $wave t] end]
        if {$end - $peak_time < 500e-9 + $span} {
            error [format "undershoot: no crossing within %.0f ns of the peak, %.0f ns needed" \
                       [expr {($end - $peak_time) * 1e9}] [expr {(500e-9 + $span) * 1e9}]]
        }
        return 0.0
    }
    return [excursion_pct $wave $base $amplitude $crossing $span "undershoot"]
}

# Largest |v - base| from start to the end of the record, in % of amplitude.
proc shaper::excursion_pct {wave base amplitude start span what} {
    set end [lindex [dict get $wave t] end]
    if {$end - $start < $span * (1 - 1e-9)} {
        error [format "%s: the record ends %.0f ns after the window starts, %.0f ns needed" \
                   $what [expr {($end - $start) * 1e9}] [expr {$span * 1e9}]]
    }
    set worst [expr {abs([value_at $wave $start] - $base)}]
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$time >= $start && abs($value - $base) > $worst} {
            set worst [expr {abs($value - $base)}]
        }
    }
    return [expr {$worst / abs($amplitude) * 100.0}]
}

# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

# Least-squares straight line through (x, y); the worst residual in % of full scale.
proc shaper::best_line_inl {xs ys full_scale} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "linearity: [llength $xs] inputs against [llength $ys] outputs"
    }
    if {$count < 3} {
        error "linearity: fewer than three points"
    }
    if {$full_scale <= 0} {
        error "linearity: full scale must be positive"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        if {![is_number $x] || ![is_number $y]} {
            error "linearity: not a number"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant == 0} {
        error "linearity: all inputs equal"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - $offset - $slope * $x)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [expr {$worst / $full_scale * 100.0}]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Phase margin from a loop gain given as frequency, magnitude in dB and phase in
# degrees. At every downward crossing of 0 dB the margin is 180 plus the phase,
# wrapped to -180..180; the smallest margin of all crossings is returned with its
# frequency.
proc shaper::phase_margin {frequencies magnitudes_db phases_deg} {
    set count [llength $frequencies]
    if {$count != [llength $magnitudes_db] || $count != [llength $phases_deg]} {
        error "phase margin: lists of unequal length"
    }
    if {$count < 2} {
        error "phase margin: fewer than two points"
    }
    set worst {}
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes_db [expr {$i - 1}]]
        set m1 [lindex $magnitudes_db $i]
        foreach value [list $m0 $m1 [lindex $phases_deg $i] [lindex $frequencies $i]] {
            if {![is_number $value]} {
                error "phase margin: not a number"
            }
        }
        if {$m0 >= 0 && $m1 < 0} {
            set fraction [expr {$m0 / ($m0 - $m1)}]
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set p0 [lindex $phases_deg [expr {$i - 1}]]
            set p1 [lindex $phases_deg $i]
            set frequency [expr {$f0 * pow($f1 / $f0, $fraction)}]
            set phase [expr {$p0 + ($p1 - $p0) * $fraction}]
            set margin [expr {fmod(180.0 + $phase, 360.0)}]
            if {$margin > 180} {
                set margin [expr {$margin - 360}]
            } elseif {$margin < -180} {
                set margin [expr {$margin + 360}]
            }
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $frequency]
            }
        }
    }
    if {$worst eq ""} {
        error "phase margin: the loop gain never crosses 0 dB"
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Pole pair from a step response
# ------------------------------------------------------------------------------

# Damping d and w0 of 1/(1 + d s/w0 + s^2/w0^2) from the first two moments of
# the settling error e = 1 - y, with t = 0 at the start of a linear edge that
# lasts edge seconds. The edge adds edge/2 to the mean delay and edge^2/12 to
# the variance of the impulse response, and both are taken off. The baseline is
# the mean over the second half of the record before the step, the final value
# the mean over the last tenth after it, and e must stay within limit of the
# step over that tenth. Returns a list: d, w0 in rad/s, the residual.
proc shaper::pole_pair {wave step_time edge {limit 1e-4}} {
    set times [dict get $wave t]
    set values [dict get $wave v]
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$step_time <= $start || $step_time >= $end} {
        error "pole pair: the step at $step_time lies outside the record"
    }

    set base [baseline $wave [expr {($start + $step_time) / 2.0}] $step_time]
    set tail_start [expr {$end - ($end - $step_time) / 10.0}]
    set final [baseline $wave $tail_start $end]
    set height [expr {$final - $base}]
    if {abs($height) < 1e-9} {
        error "pole pair: no step in the record"
    }

    # settling error from the step time on
    set ts [list 0.0]
    set es [list [expr {1.0 - ([value_at $wave $step_time] - $base) / $height}]]
    set residual 0.0
    foreach time $times value $values {
        if {$time <= $step_time} {
            continue
        }
        set deviation [expr {1.0 - ($value - $base) / $height}]
        lappend ts [expr {$time - $step_time}]
        lappend es $deviation
        if {$time >= $tail_start && abs($deviation) > $residual} {
            set residual [expr {abs($deviation)}]
        }
    }
    if {$residual > $limit} {
        error [format "pole pair: the step has not settled, %.3g of it left at the end" $residual]
    }

    # trapezoidal moments
    set first 0.0
    set second 0.0
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] e0 [lrange $es 0 end-1] e1 [lrange $es 1 end] {
        set width [expr {$t1 - $t0}]
        set first [expr {$first + ($e0 + $e1) / 2.0 * $width}]
        set second [expr {$second + ($t0 * $e0 + $t1 * $e1) / 2.0 * $width}]
    }

    set a1 [expr {$first - $edge / 2.0}]
    set variance [expr {2.0 * $second - $first * $first - $edge * $edge / 12.0}]
    set a2 [expr {($a1 * $a1 - $variance) / 2.0}]
    if {$a1 <= 0 || $a2 <= 0} {
        error "pole pair: the moments fit no pole pair (a1 $a1, a2 $a2)"
    }
    list [expr {$a1 / sqrt($a2)}] [expr {1.0 / sqrt($a2)}] $residual
}

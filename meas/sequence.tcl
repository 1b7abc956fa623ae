# ------------------------------------------------------------------------------
# sequence.tcl: logic edges, trim codes and settling in a transient
# ------------------------------------------------------------------------------
package provide sequence 1.0
source [file join [file dirname [info script]] shaper.tcl]

namespace eval sequence {
    namespace export rising_edges code_at settle_time
}

# Times at which the wave rises through level, interpolated between samples. A
# wave that starts above the level has not risen at its first sample.
proc sequence::rising_edges {wave level} {
    if {![shaper::is_number $level]} {
        error "rising edges: level $level is not a number"
    }
    set edges {}
    set previous_time {}
    set previous_value {}
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$previous_time ne "" && $previous_value < $level && $value >= $level} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Code held by bit waves (least significant first) at a time, each bit read as
# 1 above level.
proc sequence::code_at {bit_waves level time} {
    if {![llength $bit_waves]} {
        error "code: no bit waves"
    }
    set code 0
    set weight 1
    foreach wave $bit_waves {
        if {[shaper::value_at $wave $time] > $level} {
            incr code $weight
        }
        set weight [expr {2 * $weight}]
    }
    return $code
}

# Time from start to the last sample before stop that lies more than tolerance
# from base, 0 when none does. The wave must be within tolerance over the last
# sample before stop, or it has not settled.
proc sequence::settle_time {wave base tolerance start stop} {
    if {$stop <= $start} {
        error "settling window $start to $stop is empty"
    }
    set last {}
    set inside 0
    set final_out 0
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$time <= $start || $time > $stop} {
            continue
        }
        incr inside
        set out [expr {abs($value - $base) > $tolerance}]
        if {$out} {
            set last $time
        }
        set final_out $out
    }
    if {$inside < 2} {
        error "settling window $start to $stop holds fewer than two samples"
    }
    if {$final_out} {
        error [format "not settled within %.4g of the baseline by %.4g s" $tolerance $stop]
    }
    if {$last eq ""} {
        return 0.0
    }
    return [expr {$last - $start}]
}

# ------------------------------------------------------------------------------
# pileup.tcl: recovery after pile-up and overload
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] shaper.tcl]

set folder $env(SIGNOFF_DIR)
set edge 2.5e-9
set first [expr {2e-6 + $edge}]
set band 5e-3

# Time from a step until the output stays within band of the baseline.
proc recovery {wave base step_time band} {
    set last {}
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$time > $step_time && abs($value - $base) > $band} {
            set last $time
        }
    }
    if {$last eq ""} {
        error "pileup: the output never leaves the band"
    }
    if {$last >= [lindex [dict get $wave t] end]} {
        error "pileup: still outside the band at the end of the record"
    }
    return [expr {$last - $step_time}]
}

proc read_record {name} {
    shaper::read_wave [file join $::folder $name]
}

set single [read_record single.txt]
lassign [shaper::pulse $single $first 1.5e-6 1.95e-6] base amplitude
puts [format "single_amp_v = %.4f" $amplitude]
puts [format "single_recovery_us = %.2f" [expr {[recovery $single $base $first $band] * 1e6}]]

# second pulse 1 us later, against the first pulse's own tail
set second [expr {3e-6 + $edge}]
set wave [read_record pileup_1us.txt]
lassign [shaper::peak $wave $base $second] peak_time peak_value
set under [shaper::value_at $single $peak_time]
puts [format "pileup_1us_amp_err_pct = %.3f" [expr {(($peak_value - $under) / $amplitude - 1) * 100}]]
puts [format "pileup_1us_recovery_us = %.2f" [expr {[recovery $wave $base $second $band] * 1e6}]]

# second full-scale step 10 us later
set second [expr {12e-6 + $edge}]
set wave [read_record pileup_10us.txt]
lassign [shaper::peak $wave $base $second] peak_time peak_value
puts [format "pileup_10us_amp_v = %.4f" [expr {$peak_value - $base}]]
puts [format "pileup_10us_recovery_us = %.2f" [expr {[recovery $wave $base $second $band] * 1e6}]]

# 2x overload
set wave [read_record overload.txt]
lassign [shaper::peak $wave $base $first] peak_time peak_value
puts [format "overload_amp_v = %.4f" [expr {$peak_value - $base}]]
puts [format "overload_recovery_us = %.2f" [expr {[recovery $wave $base $first $band] * 1e6}]]

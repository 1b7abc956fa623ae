# ------------------------------------------------------------------------------
# controller.tcl: code, fire and test pulse of the controller bench
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] sequence.tcl]

set folder $env(SIGNOFF_DIR)
set record [file join $folder controller.txt]

# ------------------------------------------------------------------------------
# Sequence as run
# ------------------------------------------------------------------------------
set channel [open [file join $folder sequence.txt]]
set settings [string trim [read $channel]]
close $channel
if {[llength $settings] % 2} {
    error "sequence.txt: not name value pairs"
}
foreach name {vdd code code_in load1 load2} {
    if {![dict exists $settings $name] || ![shaper::is_number [dict get $settings $name]]} {
        error "sequence.txt: no number for $name"
    }
    set $name [dict get $settings $name]
}
set level [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# Waves
# ------------------------------------------------------------------------------
set out  [shaper::read_wave $record 1]
set fire [shaper::read_wave $record 2]
set bits {}
foreach column {3 4 5 6} {
    lappend bits [shaper::read_wave $record $column]
}
set pre [shaper::read_wave $record 7]
set end [lindex [dict get $out t] end]

# operating point: trim does not move the DC baseline
set baseline [lindex [dict get $out v] 0]
set pre_start [lindex [dict get $pre v] 0]

# ------------------------------------------------------------------------------
# Code at the level-shifter outputs
# ------------------------------------------------------------------------------
set code_reset  [sequence::code_at $bits $level [expr {$load1 - 10e-9}]]
set code_loaded [sequence::code_at $bits $level [expr {$load2 - 10e-9}]]
set code_end    [sequence::code_at $bits $level $end]
puts "code_reset = $code_reset"
puts "code_loaded = $code_loaded"
puts "code_end = $code_end"
puts "code_err = [expr {abs($code_reset - $code_in) + abs($code_loaded - $code) + abs($code_end - $code)}]"

# ------------------------------------------------------------------------------
# Fire
# ------------------------------------------------------------------------------
set edges [sequence::rising_edges $fire $level]
puts "fire_edges = [llength $edges]"

set fire_time {}
foreach edge $edges {
    if {$edge > $load2} {
        set fire_time $edge
        break
    }
}

# The code and fire figures above still judge a wrong sequence, and the
# figures below are left out, so their rows fail as not measured.
if {$fire_time eq ""} {
    puts stderr "fire_h does not rise after the second load: no pulse figures"
    exit 0
}
puts [format "fire_delay_ns = %.3f" [expr {($fire_time - $load2) * 1e9}]]

# ------------------------------------------------------------------------------
# Settling after the code load
# ------------------------------------------------------------------------------
set window_from [expr {$fire_time - 100e-9}]
set window_to   [expr {$fire_time - 5e-9}]
set worst 0.0
set disturbance 0.0
foreach time [dict get $out t] value [dict get $out v] {
    set deviation [expr {abs($value - $baseline)}]
    if {$time >= $window_from && $time <= $window_to && $deviation > $worst} {
        set worst $deviation
    }
    if {$time > $load1 && $time < $fire_time && $deviation > $disturbance} {
        set disturbance $deviation
    }
}
puts [format "settle_mv = %.4f" [expr {$worst * 1e3}]]
puts [format "load_step_mv = %.2f" [expr {$disturbance * 1e3}]]
if {[catch {sequence::settle_time $out $baseline 1e-3 $load1 $window_to} settle]} {
    puts stderr "settle_ns: $settle"
} else {
    puts [format "settle_ns = %.1f" [expr {$settle * 1e9}]]
}

# charge on qinj from the reset and the code load, and from fire
set pre_before [shaper::baseline $pre $window_from $window_to]
set pre_after  [shaper::baseline $pre [expr {$fire_time + 100e-9}] [expr {$fire_time + 200e-9}]]
puts [format "q_code_fc = %.3f" [expr {-($pre_before - $pre_start) * 1e3}]]
puts [format "q_fire_fc = %.2f" [expr {-($pre_after - $pre_before) * 1e3}]]

# ------------------------------------------------------------------------------
# Test pulse
# ------------------------------------------------------------------------------
lassign [shaper::pulse $out $fire_time $window_from $window_to] base amplitude peaking
puts [format "pulse_v = %.5f" $amplitude]
puts [format "tp_ns = %.3f" [expr {$peaking * 1e9}]]

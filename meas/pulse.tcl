# ------------------------------------------------------------------------------
# pulse.tcl: gain and peaking time from the pulse bench
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] shaper.tcl]

set step_time [expr {200e-9 + 2.5e-9}]
set step 0.25

set wave [shaper::read_wave [file join $env(SIGNOFF_DIR) pulse.txt]]
set base [shaper::baseline $wave 100e-9 195e-9]
lassign [shaper::peak $wave $base $step_time] peak_time peak_value

puts [format "baseline_v = %.5f" $base]
puts [format "gain = %.5f" [expr {($peak_value - $base) / $step}]]
puts [format "tp_ns = %.3f" [expr {($peak_time - $step_time) * 1e9}]]
puts [format "tail_pct = %.4f" [shaper::tail_pct $wave $step_time $base]]

# ------------------------------------------------------------------------------
# pulse.tcl: gain and peaking time from the pulse bench
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] shaper.tcl]

set step_time [expr {200e-9 + 2.5e-9}]
set step 0.25

set record [file join $env(SIGNOFF_DIR) pulse.txt]
set wave [shaper::read_wave $record]
set vref [shaper::baseline [shaper::read_wave $record 2] 100e-9 195e-9]
lassign [shaper::pulse $wave $step_time 100e-9 195e-9] base amplitude peaking

puts [format "baseline_v = %.5f" $base]
puts [format "offset_mv = %.3f" [expr {($base - $vref) * 1e3}]]
puts [format "gain = %.5f" [expr {$amplitude / $step}]]
puts [format "tp_ns = %.3f" [expr {$peaking * 1e9}]]
puts [format "tail_pct = %.4f" [shaper::tail_pct $wave $step_time $base]]
puts [format "undershoot_pct = %.4f" [shaper::undershoot_pct $wave $step_time $base]]

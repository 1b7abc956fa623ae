# ------------------------------------------------------------------------------
# int_step.tcl: pole pair of the first integrator from its step
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] shaper.tcl]

set step_time 0.5e-6
set edge 5e-9

set wave [shaper::read_wave [file join $env(SIGNOFF_DIR) int_step.txt]]
lassign [shaper::pole_pair $wave $step_time $edge] damping w0

puts [format "d_pair = %.4f" $damping]
puts [format "f0_mhz = %.4f" [expr {$w0 / (2 * acos(-1)) / 1e6}]]

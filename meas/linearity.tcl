# ------------------------------------------------------------------------------
# linearity.tcl: best-line nonlinearity of the peak amplitude
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] shaper.tcl]

set folder $env(SIGNOFF_DIR)
set step_time [expr {200e-9 + 2.5e-9}]
set steps {0.05 0.1 0.2 0.3 0.4 0.5}

set amplitudes {}
foreach step $steps {
    set wave [shaper::read_wave [file join $folder step_$step]]
    lassign [shaper::pulse $wave $step_time 100e-9 195e-9] base amplitude
    lappend amplitudes $amplitude
    puts [format "amplitude_%s_v = %.5f" $step $amplitude]
}
if {[lindex $amplitudes end] < 0.9} {
    puts stderr "linearity: the largest step reaches [lindex $amplitudes end] V, short of the 1 V range"
}
puts [format "inl_pct = %.4f" [shaper::best_line_inl $steps $amplitudes 1.0]]

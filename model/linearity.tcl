# ------------------------------------------------------------------------------
# linearity.tcl: best-line nonlinearity of the model over 0.02 to 1 V
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] runs.tcl]

set settings [runs::environment model_linearity]
set folder [dict get $settings SIGNOFF_DIR]
set points 50

if {[catch {
    set parameters [fit::corner $folder [dict get $settings SIGNOFF_HEADER] \
                        [dict get $settings SIGNOFF_NETLIST] [dict get $settings SIGNOFF_VDD]]
    fit::write [file join $folder model.params] $parameters
    set image [runs::compile $folder]

    # gain at the pulse bench's step sets the steps for 0.02 to 1.0 V out
    set wave [file join $folder model_gain.txt]
    runs::model_pulse $image [file join $folder model.params] $wave [dict create record 0.8e-6]
    lassign [runs::measure $wave] - amplitude
    set gain [expr {$amplitude / 0.25}]

    set steps {}
    set amplitudes {}
    for {set i 0} {$i < $points} {incr i} {
        set target [expr {0.02 + (1.0 - 0.02) * $i / ($points - 1)}]
        set step [expr {$target / $gain}]
        set wave [file join $folder model_step$i.txt]
        runs::model_pulse $image [file join $folder model.params] $wave \
            [dict create amp $step record 0.8e-6]
        lassign [runs::measure $wave] - amplitude
        lappend steps $step
        lappend amplitudes $amplitude
    }
    set inl [shaper::best_line_inl $steps $amplitudes 1.0]
} message]} {
    puts stderr "model_linearity: $message"
    exit 1
}

puts [format "gain = %.5f" $gain]
puts [format "amplitude_max_v = %.5f" [lindex $amplitudes end]]
puts [format "inl_pct = %.4f" $inl]

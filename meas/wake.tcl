# ------------------------------------------------------------------------------
# wake.tcl: baseline and amplitude error after enable
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] shaper.tcl]

set folder $env(SIGNOFF_DIR)
set enable_time 100e-9
set reference_step 300e-9
set edge 2.5e-9

# baseline just before the step, since it may still be settling
proc pulse_figures {wave step_time} {
    shaper::pulse $wave $step_time [expr {$step_time - 20e-9}] [expr {$step_time - 2e-9}]
}

set reference [shaper::read_wave [file join $folder wake_ref.txt]]
set reference_vref [shaper::read_wave [file join $folder wake_ref.txt] 2]
lassign [pulse_figures $reference [expr {$reference_step + $edge}]] base_final amplitude_final
set vref_final [shaper::value_at $reference_vref $reference_step]

# the records to read, 1us and 2us unless the command line names them
set delays {1us {_1us 1e-6} 2us {"" 2e-6}}
set names [expr {$argc ? $argv : {1us 2us}}]
foreach name $names {
    if {![dict exists $delays $name]} {
        puts stderr "wake: no record $name, only [dict keys $delays]"
        exit 1
    }
    lassign [dict get $delays $name] label delay
    set wave [shaper::read_wave [file join $folder wake_$name.txt]]
    set vref [shaper::read_wave [file join $folder wake_$name.txt] 2]
    set step_time [expr {$enable_time + $delay + $edge}]
    lassign [pulse_figures $wave $step_time] base amplitude
    puts [format "baseline_err%s_mv = %.3f" $label [expr {abs($base - $base_final) * 1e3}]]
    puts [format "amp_err%s_pct = %.3f" $label [expr {abs($amplitude / $amplitude_final - 1) * 100}]]
    set residual [expr {[shaper::value_at $vref [expr {$enable_time + $delay}]] - $vref_final}]
    puts [format "vref_residual_%s_mv = %.3f" $name [expr {$residual * 1e3}]]
}
puts [format "baseline_final_v = %.4f" $base_final]

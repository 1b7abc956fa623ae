# ------------------------------------------------------------------------------
# tester_model.tcl: tester procedure on the model, checked on transistors
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] runs.tcl]
source [file join $runs::root meas tester.tcl]

set settings [runs::environment tester_model]
set folder [dict get $settings SIGNOFF_DIR]

# ------------------------------------------------------------------------------
# Fits and the model at every code
# ------------------------------------------------------------------------------
if {[catch {
    set parameters [fit::corner $folder [dict get $settings SIGNOFF_HEADER] \
                        [dict get $settings SIGNOFF_NETLIST] [dict get $settings SIGNOFF_VDD]]
    fit::write [file join $folder model.params] $parameters
    set image [runs::compile $folder]

    set peaking {}
    for {set code 0} {$code < 16} {incr code} {
        set wave [file join $folder model_code$code.txt]
        runs::model_pulse $image [file join $folder model.params] $wave [dict create code $code record 1.4e-6]
        lassign [runs::measure $wave] - - tp
        dict set peaking $code $tp
    }
    lassign [tester::pick $peaking] picked tp
} message]} {
    puts stderr "tester_model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Transistors at the picked code
# ------------------------------------------------------------------------------
if {[catch {
    set transistor [runs::transistor_pulse $folder [dict get $settings SIGNOFF_HEADER] \
                        [dict get $settings SIGNOFF_NETLIST] $picked]
    lassign [runs::measure $transistor] - - tp_transistor
} message]} {
    puts stderr "tester_model: $message"
    exit 1
}

dict for {code value} $peaking {
    puts [format "tp_code%02d_ns = %.3f" $code [expr {$value * 1e9}]]
}
puts "code = $picked"
puts [format "tp_ns = %.3f" [expr {$tp * 1e9}]]
puts [format "tp_transistor_ns = %.3f" [expr {$tp_transistor * 1e9}]]

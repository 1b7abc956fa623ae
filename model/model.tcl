# ------------------------------------------------------------------------------
# model.tcl: model against transistors, and the tester procedure on the model
# ------------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] runs.tcl]
source [file join $runs::root meas tester.tcl]

set settings [runs::environment model]
set folder [dict get $settings SIGNOFF_DIR]
set step 0.25

# ------------------------------------------------------------------------------
# Fits and parameter files
# ------------------------------------------------------------------------------
if {[catch {
    set start [clock milliseconds]
    set parameters [fit::corner $folder [dict get $settings SIGNOFF_HEADER] \
                        [dict get $settings SIGNOFF_NETLIST] [dict get $settings SIGNOFF_VDD]]
    set fit_seconds [expr {([clock milliseconds] - $start) / 1e3}]
    fit::write [file join $folder model.params] $parameters
    fit::write [file join $folder model_nopair.params] $parameters {amp_pair 0}
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Model and transistor pulses at code 8
# ------------------------------------------------------------------------------
if {[catch {
    set image [runs::compile $folder]
    runs::model_pulse $image [file join $folder model.params] [file join $folder model.txt]
    runs::model_pulse $image [file join $folder model_nopair.params] [file join $folder model_nopair.txt]
    set transistor [runs::transistor_pulse $folder [dict get $settings SIGNOFF_HEADER] \
                        [dict get $settings SIGNOFF_NETLIST] 8]

    lassign [runs::measure [file join $folder model.txt]] - amplitude tp
    lassign [runs::measure [file join $folder model_nopair.txt]] - - tp_nopair
    lassign [runs::measure $transistor] - amplitude_transistor tp_transistor
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Tester procedure on the model, checked on transistors at the picked code
# ------------------------------------------------------------------------------
if {[catch {
    set peaking {}
    for {set code 0} {$code < 16} {incr code} {
        set wave [file join $folder model_code$code.txt]
        runs::model_pulse $image [file join $folder model.params] $wave [dict create code $code record 1.4e-6]
        lassign [runs::measure $wave] - - tp_code
        dict set peaking $code $tp_code
    }
    lassign [tester::pick $peaking] picked tp_picked
    set picked_wave $transistor
    if {$picked != 8} {
        set picked_wave [runs::transistor_pulse $folder [dict get $settings SIGNOFF_HEADER] \
                             [dict get $settings SIGNOFF_NETLIST] $picked]
    }
    lassign [runs::measure $picked_wave] - - tp_picked_transistor
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "tp_ns = %.3f" [expr {$tp * 1e9}]]
puts [format "gain = %.5f" [expr {$amplitude / $step}]]
puts [format "tp_transistor_ns = %.3f" [expr {$tp_transistor * 1e9}]]
puts [format "gain_transistor = %.5f" [expr {$amplitude_transistor / $step}]]
puts [format "amp_err_pct = %.4f" [expr {abs($amplitude / $amplitude_transistor - 1) * 100}]]
puts [format "tp_err_pct = %.4f" [expr {abs($tp / $tp_transistor - 1) * 100}]]
puts [format "tp_nopair_err_pct = %.4f" [expr {($tp_nopair / $tp_transistor - 1) * 100}]]
puts [format "fit_s = %.1f" $fit_seconds]
dict for {code value} $peaking {
    puts [format "tester_tp_code%02d_ns = %.3f" $code [expr {$value * 1e9}]]
}
puts "tester_code = $picked"
puts [format "tester_tp_ns = %.3f" [expr {$tp_picked * 1e9}]]
puts [format "tester_tp_transistor_ns = %.3f" [expr {$tp_picked_transistor * 1e9}]]
foreach name {int1_w0 int1_d int1_gain int1_ratio int2_w0 int2_d int2_gain int2_ratio diff_k diff_tz
              diff_tau diff_ratio amp_gain amp_w0 amp_d cinj wake_latency wake_tau} {
    puts [format "%s = %.6g" $name [dict get $parameters $name]]
}

# ------------------------------------------------------------------------------
# runs.tcl: model and transistor pulses for the command benches
# ------------------------------------------------------------------------------
package provide runs 1.0
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step_time [expr {200e-9 + 2.5e-9}]
}

# SIGNOFF_* settings that every model bench needs
proc runs::environment {bench} {
    return [bench::environment $bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}]
}

# Compiles the model and its step bench into folder.
proc runs::compile {folder} {
    variable root
    set image [file join $folder model.vvp]
    exec iverilog -g2012 -o $image [file join $root model ilmara.sv] \
        [file join $root model ilmara_tb.sv] 2>@1
    return $image
}

# One model pulse: a step of amp volts at 200 ns, 2 us record unless told.
# options go to the bench as +name=value.
proc runs::model_pulse {image parameters wave {options {}}} {
    set arguments [list +params=$parameters +wave=$wave]
    dict for {name value} $options {
        lappend arguments +$name=$value
    }
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    if {$status || [regexp {(?i)fatal|error} $output]} {
        error "model: vvp failed: $output"
    }
    if {![file exists $wave]} {
        error "model: no record $wave"
    }
    return $wave
}

# Transistor channel in the pulse bench's fixture, at one code with the pulse
# bench's stimulus, 2 us record.
proc runs::transistor_pulse {folder header netlist code {amp 0.25}} {
    variable root
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @CODE@ $code \
        @AMP@ $amp] {* model comparison: channel pulse at one code
.include @HEADER@
.include @NETLIST@
.param code=@CODE@ amp=@AMP@ tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1
.include @ROOT@/spice/ilmara.sp
.include @ROOT@/benches/fixture.sp
.include @ROOT@/benches/preamp_step.sp
.control
save v(out)
tran 2n 2u
wrdata transistor_code@CODE@.txt v(out)
.endc
.end
}]
    bench::simulate $folder transistor_code$code $text
    return [file join $folder transistor_code$code.txt]
}

# Baseline, amplitude and peaking time of a record, as the pulse bench takes them.
proc runs::measure {path} {
    variable step_time
    return [shaper::pulse [shaper::read_wave $path] $step_time 100e-9 195e-9]
}

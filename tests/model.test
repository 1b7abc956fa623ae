# ------------------------------------------------------------------------------
# model.test: channel model in Icarus
# ------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model runs.tcl]

set folder [file join $root build model_test_[pid]]
file mkdir $folder
set image [runs::compile $folder]

# peaking time in ns of the model with the given parameter lines
proc model_tp {lines} {
    global folder image
    set path [file join $folder test.params]
    set channel [open $path w]
    puts $channel "# test parameters"
    puts $channel [join $lines \n]
    close $channel
    set wave [file join $folder test.txt]
    file delete $wave
    runs::model_pulse $image $path $wave
    lassign [runs::measure $wave] - amplitude tp
    return [list [expr {$tp * 1e9}] [expr {$amplitude / 0.25}]]
}

set nominal [lindex [model_tp {}] 0]

test model-1 {nominal parameters peak near 180 ns at a gain near 2} -body {
    lassign [model_tp {}] tp gain
    expr {$tp > 171 && $tp < 189 && $gain > 1.9 && $gain < 2.1}
} -result 1

test model-2 {a 5 ns real pole in the amplifier adds 5 ns} -body {
    set shift [expr {[lindex [model_tp {"amp_pole 5e-9"}] 0] - $nominal}]
    expr {abs($shift - 5) <= 0.5 ? "ok" : $shift}
} -result ok

test model-3 {without the amplifier's pole pair the pulse peaks earlier} -body {
    set shift [expr {[lindex [model_tp {"amp_pair 0"}] 0] - $nominal}]
    expr {$shift < -1 ? "ok" : $shift}
} -result ok

test model-4 {halving the time step moves tp by less than 0.1%} -body {
    set shift [expr {[lindex [model_tp {"time_step 0.05e-9"}] 0] / $nominal - 1}]
    expr {abs($shift) < 1e-3 ? "ok" : $shift}
} -result ok

test model-5 {a garbled parameter file fails} -body {
    model_tp {"int1_w0 fast"}
} -returnCodes error -match glob -result {*no value for int1_w0*}

test model-6 {an unknown parameter fails} -body {
    model_tp {"int1_q 2"}
} -returnCodes error -match glob -result {*unknown parameter int1_q*}

test model-7 {a missing parameter file fails} -body {
    runs::model_pulse $image [file join $folder missing.params] [file join $folder test.txt]
} -returnCodes error -match glob -result {*cannot open parameter file*}

test model-8 {fire injects -Cinj rest_level on its rising edge and returns it on its falling edge} -body {
    set bench [file join $folder fire_tb.sv]
    set channel [open $bench w]
    puts $channel {
`timescale 1ns / 1ps
module fire_tb;
    real in = 0.8, out, tbus, qinj;
    logic en = 1, fire = 0;
    logic [3:0] trim = 8;
    logic [1:0] tsel = 1;
    ilmara_model dut (.in(in), .en(en), .trim(trim), .tsel(tsel), .fire(fire),
                      .out(out), .tbus(tbus), .qinj(qinj));
    initial begin
        #100 fire = 1;
        #100 $display("high %g %g", qinj / (dut.cinj * dut.rest_level), tbus - dut.node1_level);
        fire = 0;
        #100 $display("low %g", qinj);
        $finish;
    end
endmodule}
    close $channel
    set image [file join $folder fire.vvp]
    exec iverilog -g2012 -o $image [file join $root model ilmara.sv] $bench
    regexp -all -inline {high \S+ \S+|low \S+} [exec vvp -n $image]
} -result {{high -1 0} {low 0}}

file delete -force $folder
cleanupTests

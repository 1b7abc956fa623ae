# ------------------------------------------------------------------------------
# trim.tcl: tester procedure on transistors, all 16 codes
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here tester.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set step_time [expr {200e-9 + 2.5e-9}]

# ------------------------------------------------------------------------------
# Deck: one run, every code, one mismatch draw
# ------------------------------------------------------------------------------
set deck [open [file join $folder trim.sp] w]
puts $deck "* trim: channel pulse at every trim code"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".param code=8 amp=0.25 tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1"
puts $deck ".include [file join $root spice ilmara.sp]"
puts $deck ".include [file join $root benches fixture.sp]"
puts $deck ".include [file join $root benches preamp_step.sp]"
puts $deck ".control"
puts $deck "save v(out)"
for {set code 0} {$code < 16} {incr code} {
    puts $deck "alterparam code=$code"
    puts $deck "reset"
    puts $deck "tran 0.5n 1.4u"
    puts $deck "wrdata code$code.txt v(out)"
    puts $deck "destroy all"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

cd $folder
file delete {*}[glob -nocomplain code*.txt]
if {[catch {exec ngspice -b trim.sp > trim.log 2>@1} message options]} {
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        puts stderr "trim: ngspice failed to run: $message"
        exit 1
    }
}
set log [read [set channel [open trim.log]]][close $channel]
if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted|Timestep too small).*$} $log line]} {
    puts stderr "trim: ngspice reported: $line"
    exit 1
}

# ------------------------------------------------------------------------------
# Peaking time of each code
# ------------------------------------------------------------------------------
set peaking {}
set baselines {}
for {set code 0} {$code < 16} {incr code} {
    set wave [shaper::read_wave code$code.txt]
    lassign [shaper::pulse $wave $step_time 100e-9 195e-9] base amplitude tp
    dict set peaking $code $tp
    dict set baselines $code $base
    puts [format "tp_code%02d_ns = %.3f" $code [expr {[dict get $peaking $code] * 1e9}]]
}

lassign [tester::pick $peaking] picked tp
puts "code = $picked"
puts [format "tp_ns = %.3f" [expr {$tp * 1e9}]]
set wave [shaper::read_wave code$picked.txt]
puts [format "tail_pct = %.4f" [shaper::tail_pct $wave $step_time [dict get $baselines $picked]]]

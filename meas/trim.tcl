# ------------------------------------------------------------------------------
# trim.tcl: tester procedure on transistors, all 16 codes
# ------------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here tester.tcl]
source [file join $here bench.tcl]

set settings [bench::environment trim {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}]
set folder [dict get $settings SIGNOFF_DIR]
set step_time [expr {200e-9 + 2.5e-9}]

# ------------------------------------------------------------------------------
# Deck: one run, every code, one mismatch draw
# ------------------------------------------------------------------------------
set deck {}
lappend deck "* trim: channel pulse at every trim code"
lappend deck ".include [dict get $settings SIGNOFF_HEADER]"
lappend deck ".include [dict get $settings SIGNOFF_NETLIST]"
lappend deck ".param code=8 amp=0.25 tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1"
lappend deck ".include [file join $root spice ilmara.sp]"
lappend deck ".include [file join $root benches fixture.sp]"
lappend deck ".include [file join $root benches preamp_step.sp]"
lappend deck ".control"
lappend deck "save v(out)"
for {set code 0} {$code < 16} {incr code} {
    lappend deck "alterparam code=$code"
    lappend deck "reset"
    lappend deck "tran 2n 1.4u"
    lappend deck "wrdata code$code.txt v(out)"
    lappend deck "destroy all"
}
lappend deck ".endc"
lappend deck ".end"

file delete {*}[glob -nocomplain -directory $folder code*.txt]
if {[catch {bench::simulate $folder trim [join $deck \n]} message]} {
    puts stderr "trim: $message"
    exit 1
}
cd $folder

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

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
# Decks: every code on a record long enough for its peak, then the picked code
# on one long enough for the tail
# ------------------------------------------------------------------------------
proc deck {codes record} {
    global settings root
    set deck {}
    lappend deck "* trim: channel pulse at each trim code"
    lappend deck ".include [dict get $settings SIGNOFF_HEADER]"
    lappend deck ".include [dict get $settings SIGNOFF_NETLIST]"
    lappend deck ".param code=8 amp=0.25 tstep=200n awake=1 ten=0 tsel=0 tfire=1 thold=1"
    lappend deck ".include [file join $root spice ilmara.sp]"
    lappend deck ".include [file join $root benches fixture.sp]"
    lappend deck ".include [file join $root benches preamp_step.sp]"
    lappend deck ".control"
    lappend deck "save v(out)"
    foreach code $codes {
        lappend deck "alterparam code=$code"
        lappend deck "reset"
        lappend deck "tran 2n $record"
        lappend deck "wrdata code$code.txt v(out)"
        lappend deck "destroy all"
    }
    lappend deck ".endc"
    lappend deck ".end"
    return [join $deck \n]
}

# The slowest code peaks about 480 ns after the start at ss_hot, so 0.7 us
# holds every peak. The tail needs 500 ns past the peak and 400 ns of record.
file delete {*}[glob -nocomplain -directory $folder code*.txt]
if {[catch {bench::simulate $folder trim [deck {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0.7u]} message]} {
    puts stderr "trim: $message"
    exit 1
}
cd $folder

# ------------------------------------------------------------------------------
# Peaking time of each code
# ------------------------------------------------------------------------------
set peaking {}
for {set code 0} {$code < 16} {incr code} {
    set wave [shaper::read_wave code$code.txt]
    lassign [shaper::pulse $wave $step_time 100e-9 195e-9] base amplitude tp
    dict set peaking $code $tp
    puts [format "tp_code%02d_ns = %.3f" $code [expr {[dict get $peaking $code] * 1e9}]]
}

lassign [tester::pick $peaking] picked tp
puts "code = $picked"
puts [format "tp_ns = %.3f" [expr {$tp * 1e9}]]

# ------------------------------------------------------------------------------
# Tail at the picked code
# ------------------------------------------------------------------------------
# The second run has the same header and so the same mismatch draw, which its
# peaking time must show.
file rename -force code$picked.txt code${picked}_peak.txt
if {[catch {bench::simulate $folder trim_tail [deck $picked 1.4u]} message]} {
    puts stderr "trim: $message"
    exit 1
}
set wave [shaper::read_wave code$picked.txt]
lassign [shaper::pulse $wave $step_time 100e-9 195e-9] base amplitude tp_tail
if {abs($tp_tail - $tp) > 0.05e-9} {
    puts stderr [format "trim: code %d peaks at %.3f ns in the tail run and at %.3f ns in the first" \
        $picked [expr {$tp_tail * 1e9}] [expr {$tp * 1e9}]]
    exit 1
}
puts [format "tail_pct = %.4f" [shaper::tail_pct $wave $step_time $base]]

# ------------------------------------------------------------------------------
# characteristics.tcl: datasheet table from a sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/characteristics.tcl build/signoff/ilmara/spec/values.csv
# Prints the electrical characteristics of the datasheet as a Markdown table:
# one column per corner, then min, typ (tt) and max over the corners.
package require csv

if {[llength $argv] != 1} {
    puts stderr "usage: characteristics.tcl VALUES_CSV"
    exit 2
}
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# ------------------------------------------------------------------------------
# Rows of the table: row, parameter, unit, limit, source
# ------------------------------------------------------------------------------
# Source: C is the channel with every block extracted and estimated wire loads
# between the blocks, E output_amp alone from its extracted layout, M the model.
set rows {
    function_gain         "Conversion gain, code 8"                    V/V      "1.8 to 2.2"    C
    peaking_untrimmed     "Peaking time, code 8"                       ns       "reported"      C
    peaking_trimmed       "Peaking time, picked code"                  ns       "172.8 to 187.2" C
    peaking_trimmed_model "Peaking time on transistors, code picked on the model" ns "172.8 to 187.2" C
    tail                  "Tail from 500 ns after the peak"            "% of peak" "1 max"     C
    undershoot            "Undershoot after the baseline crossing"     "% of peak" "0.2 max"   C
    nonlinearity          "Integral nonlinearity, 0 to 1 V out"        "% of 1 V" "0.5 max"    C
    integrator_overshoot  "Integrator step overshoot"                  %        "1 max"         C
    phase_margin          "Output amplifier phase margin, 10 pF"       deg      "60 min"        E
    loops_phase_margin    "Other loops, phase margin"                  deg      "60 min"        C
    wake_baseline         "Baseline error 2 us after enable, discharged" mV       "5 max"         C
    wake_amplitude        "Amplitude error 2 us after enable, discharged" %        "1 max"         C
    wake_1us_baseline     "Baseline error 1 us after enable, discharged" mV       "5 (stretch)"   C
    wake_1us_amplitude    "Amplitude error 1 us after enable, discharged" %        "1 (stretch)"   C
    wake_supply_step      "Baseline error 2 us after enable, supply recovering" mV "5 max"      C
    wake_supply_amplitude "Amplitude error 2 us after enable, supply recovering" % "1 max"      C
    sleep_current         "Sleep current at 85 C"                      uA       "2 max"         C
    active_power          "Active power"                               mW       "8 max"         C
    noise                 "Output noise (.noise estimate)"             "mV rms" "1 (stretch)"   C
    injection_charge      "Test charge against -Cinj vref"             ""       "0.95 to 1.05"  C
    injection_pulse       "Output pulse from the test charge"          V        "0.3 min"       C
    injection_wake        "Charge on qinj at wake, fire low"           fC       "3 max"         C
    injection_sleep       "Charge on qinj at sleep entry, fire low"    fC       "3 max"         C
    injection_sleep_fire  "Charge on qinj at sleep entry, fire high"   fC       "3 max"         C
    injection_wake_fire   "Charge on qinj at wake, fire high"          fC       "3 max"         C
    injection_reset       "Charge on qinj at a reset with fire high, against the test charge" "" "-1.05 to -0.95" C
    rest_recovery         "Hold levels within 0.1% after sixteen plates return" us "200 max"   C
    rest_crosstalk        "Charge on a resting channel's qinj within 500 ns" "% of test charge" "0.1 max" C
    test_bus              "Test bus error, tsel = 3, 1 MOhm"           mV       "10 max"        C
    output_amp_dc_gain    "output_amp gain deviation over the swing"   %        "0.1 max"       C
    vref_impedance        "VREF output impedance at 5 MHz"             Ohm      "20 max"        C
    model_amplitude       "Model against transistors, amplitude"       %        "2 max"         M
    model_peaking         "Model against transistors, peaking time"    %        "2 max"         M
}

# ------------------------------------------------------------------------------
# Values: row and corner to a list of numbers
# ------------------------------------------------------------------------------
set channel [open [lindex $argv 0]]
gets $channel header
if {[lrange [csv::split $header] 0 2] ne {row where value}} {
    puts stderr "characteristics: not a values table: $header"
    exit 1
}
set values [dict create]
while {[gets $channel line] >= 0} {
    set fields [csv::split $line]
    lassign $fields row where value
    set corner [lindex [split $where " ,"] 0]
    if {![string is double -strict $value]} {
        puts stderr "characteristics: unparsed value in: $line"
        exit 1
    }
    dict lappend values "$row $corner" $value
}
close $channel

proc format_value {value} {
    if {$value == 0} { return 0 }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} { return [format %.1f $value] }
    if {$magnitude >= 10}  { return [format %.2f $value] }
    if {$magnitude >= 1}   { return [format %.3f $value] }
    return [format %.3g $value]
}

# whether the values from low to high leave a limit of the form "X max",
# "X min" or "X to Y"; other limits (reported, stretch) are not judged here
proc missed {limit low high} {
    if {[regexp {^(\S+) max$} $limit -> bound] && [string is double -strict $bound]} {
        return [expr {$high > $bound}]
    }
    if {[regexp {^(\S+) min$} $limit -> bound] && [string is double -strict $bound]} {
        return [expr {$low < $bound}]
    }
    if {[regexp {^(\S+) to (\S+)$} $limit -> lower upper]
            && [string is double -strict $lower] && [string is double -strict $upper]} {
        return [expr {$low < $lower || $high > $upper}]
    }
    return 0
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
puts "| Parameter | Unit | [join $corners { | }] | Min | Typ | Max | Limit | Run |"
puts "|---|---|[string repeat ---| [llength $corners]]---|---|---|---|---|"
foreach {row label unit limit source} $rows {
    set cells {}
    set all {}
    set typical ""
    foreach corner $corners {
        if {![dict exists $values "$row $corner"]} {
            lappend cells "-"
            continue
        }
        set list [dict get $values "$row $corner"]
        # a lower bound is worst at its lowest value
        if {[string match "* min" $limit]} {
            set worst [lindex [lsort -real $list] 0]
        } else {
            set worst [lindex [lsort -real $list] end]
        }
        lappend all {*}$list
        lappend cells [format_value $worst]
        if {$corner eq "tt"} { set typical [format_value $worst] }
    }
    if {![llength $all]} {
        puts stderr "characteristics: no value for row $row"
        exit 1
    }
    set sorted [lsort -real $all]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {[missed $limit $low $high]} { append limit ", missed" }
    puts "| $label | $unit | [join $cells { | }] | [format_value $low] | $typical\
          | [format_value $high] | $limit | $source |"
}

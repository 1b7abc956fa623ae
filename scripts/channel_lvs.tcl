# ------------------------------------------------------------------------------
# channel_lvs.tcl: drawn channel against its schematic in netgen
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/channel_lvs.tcl, after make layout
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build lvs]
file mkdir $work
set leaves {integrator differentiator output_amp bias vref_buffer test_access level_shifter}
set setup  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech netgen ihp-sg13g2_setup.tcl]

proc netlist {path} {
    set file [open $path]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    return [split $text \n]
}

# Dummies with every terminal on one net do nothing, and the leaf schematics
# hold only some of them, so they are left out on both sides.
proc shorted {line} {
    set words [lsearch -all -inline -not [split $line] *=*]
    set model [lindex $words end]
    set nodes [lrange $words 1 end-1]
    if {[string match sg13_hv_* $model]} { return [expr {[llength [lsort -unique [lrange $nodes 0 2]]] == 1}] }
    if {$model in {rppd cap_cmim}} { return [expr {[lindex $nodes 0] eq [lindex $nodes 1]}] }
    return 0
}

proc write_netlist {path lines} {
    set file [open $path w]
    set dropped 0
    foreach line $lines {
        if {[string match {[Xx]*} $line] && [shorted $line]} { incr dropped; continue }
        puts $file $line
    }
    close $file
    return $dropped
}

# schematic: the leaves without their isolbox, which netgen can't pair with
# anything Magic extracts, and the channel without its estimated wire loads
set schematic {}
foreach leaf $leaves {
    foreach line [netlist [file join $root build xschem $leaf.spice]] {
        if {![string match "*isolbox*" $line]} { lappend schematic $line }
    }
}
set channel [netlist [file join $root build spice channel.sp]]
lappend schematic {*}$channel
set ports [lrange [lsearch -inline -glob $channel ".subckt channel *"] 2 end]
set dropped_schematic [write_netlist [file join $work schematic.spice] $schematic]

# layout: Magic's flat extraction without its wiring capacitance, whose probe
# labels are nets, not ports
set layout {}
foreach line [netlist [file join $root build layout channel channel_flat.spice]] {
    if {[string match {C*} $line]} continue
    if {[string match ".subckt channel_flat *" $line]} { set line ".subckt channel_flat $ports" }
    lappend layout $line
}
set dropped_layout [write_netlist [file join $work layout.spice] $layout]

# a report left from an earlier run must not stand in for this one
cd $work
file delete -force report.out
catch {exec netgen -batch lvs "layout.spice channel_flat" "schematic.spice channel" $setup \
    report.out > netgen.log 2>@1}
set report ""
if {[file exists report.out]} {
    set file [open report.out]
    set report [read $file]
    close $file
}
if {![regexp -line {^Final result: (.*)$} $report -> result]} { set result "no final result" }
regexp -line {^Number of devices: *(\d+)} $report -> devices
if {$result ne "Circuits match uniquely."} {
    puts "channel lvs FAILED: $result (build/lvs/report.out)"
    exit 1
}
puts "channel lvs: circuits match uniquely, [expr {[info exists devices] ? $devices : "?"}] devices, $dropped_layout and $dropped_schematic shorted dummies left out"

# ------------------------------------------------------------------------------
# wire_loads.tcl: capacitance of the channel's own wiring per net
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] wells.tcl]
read_cell channel

# Extracted with its hierarchy kept, the channel's own subcircuit holds only
# the wiring drawn between the blocks, with its coupling into them.
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -o channel_wires.spice

set file [open channel_wires.spice]
set inside 0
set total [dict create]
foreach line [split [read $file] \n] {
    if {[regexp {^\.subckt channel } $line]} { set inside 1; continue }
    if {$inside && [regexp {^\.ends} $line]} break
    if {!$inside || ![regexp {^C\S+ (\S+) (\S+) ([0-9.eE+-]+)([afp]?)$} $line -> a b value unit]} continue
    set farad [expr {$value * [dict get {a 1e-18 f 1e-15 p 1e-12 "" 1} $unit]}]
    foreach net [list $a $b] {
        if {![dict exists $total $net]} { dict set total $net 0.0 }
        dict set total $net [expr {[dict get $total $net] + $farad}]
    }
}
close $file

foreach net [lsort [dict keys $total]] {
    puts [format "wire %-12s %8.2f fF" $net [expr {[dict get $total $net] * 1e15}]]
}
quit -noprompt

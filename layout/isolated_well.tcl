# ------------------------------------------------------------------------------
# isolated_well.tcl: nets of each integrator's isolated p-well and ring
# ------------------------------------------------------------------------------
set cell $env(CELL)
source [file join [file dirname [info script]] wells.tcl]
read_cell $cell
set failures {}

# each integrator with the net that its p-well must be on
set found [islands $cell]
if {$cell eq "integrator"} {
    set outs {integrator out}
} else {
    set outs {xint1 node1 xint2 node2}
}
if {[dict keys $found] ne [dict keys $outs]} {
    lappend failures "integrators [dict keys $found] found, not [dict keys $outs]"
}

# MNF's outline, checked against the nBuLay in the integrator itself
if {$cell eq "integrator"} {
    select cell MNF
    set follower [box values]
    select clear
}

# isolbox of the schematic at the drawn size, the ring's outer edge 0.4 um
# outside the nBuLay; ring on vdd and p-well on the integrator's out
set file [open [file join [file dirname [info script]] ../build/xschem/integrator.spice]]
set schematic [read $file]
close $file
if {![regexp -line {^XDISO out vdd vss isolbox l=([0-9.]+)u w=([0-9.]+)u} $schematic -> iso_l iso_w]} {
    lappend failures "the schematic has no XDISO from out to vdd and vss"
    set iso_l 0
    set iso_w 0
}
flatten ${cell}_wells
load ${cell}_wells
dict for {use outline} $found {
    lassign [nbulay $outline] x1 y1 x2 y2
    if {[info exists follower]} {
        lassign $follower mx1 my1 mx2 my2
        if {$mx1 < $x1 || $my1 < $y1 || $mx2 > $x2 || $my2 > $y2} {
            lappend failures "MNF ($mx1 $my1 $mx2 $my2) is not inside the nBuLay ($x1 $y1 $x2 $y2)"
        }
    }
    set drawn_l [expr {$x2 - $x1 + 0.8}]
    set drawn_w [expr {$y2 - $y1 + 0.8}]
    if {abs($iso_l - $drawn_l) > 0.01 || abs($iso_w - $drawn_w) > 0.01} {
        lappend failures "$use: the schematic's isolbox is $iso_l x $iso_w um, drawn $drawn_l x $drawn_w um"
    }
    lassign [well_nets $x1 $y1 $x2 $y2] well ring
    set out [expr {[dict exists $outs $use] ? [dict get $outs $use] : "?"}]
    if {$ring ne "vdd"} { lappend failures "$use: the nBuLay and its ring are on '$ring', not vdd" }
    if {$well ne $out} { lappend failures "$use: the p-well is on '$well', not $out" }
}

# bodies: twelve MNF fingers on each p-well net, no other NMOS off the
# substrate (Magic writes merged fingers as one device with M)
set file [open ${cell}_flat.spice]
set bodies [dict create]
foreach line [split [read $file] \n] {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_hv_nmos .* w=(\S+) l=(\S+)} $line -> d g s b w l]} continue
    if {$b eq "vss"} continue
    set count 1
    regexp { M=(\d+)$} $line -> count
    if {$w ne "10u" || $l ne "0.6u"} { lappend failures "an NMOS of w $w l $l has its body on '$b'" }
    dict incr bodies $b $count
}
close $file
foreach {use out} $outs {
    set fingers [expr {[dict exists $bodies $out] ? [dict get $bodies $out] : 0}]
    if {$fingers != 12} { lappend failures "$use: $fingers MNF fingers with their body on $out, not 12" }
    dict unset bodies $out
}
dict for {net count} $bodies { lappend failures "$count NMOS fingers with their body on $net" }

if {[llength $failures]} {
    puts "isolated well FAILED: [join $failures {; }]"
    exit 1
}
puts "isolated well: $cell, [dict size $found] nBuLay with ring on vdd, each p-well on its integrator's out ([join [dict values $outs] {, }]) with 12 MNF fingers, isolbox $iso_l x $iso_w um as drawn"
quit -noprompt

# ------------------------------------------------------------------------------
# isolated_well.tcl: nets of each integrator's isolated p-well and ring
# ------------------------------------------------------------------------------
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "integrator"}]
load $cell
units microns
set failures {}

# nBuLay of the integrator, or of each integrator in the channel, with the
# net that its p-well must be on
if {$cell eq "integrator"} {
    set wells [list integrator out]
} else {
    set wells {}
    foreach use [lsort [cellname list childinst $cell]] {
        if {[instance list celldef $use] eq "integrator"} { lappend wells $use }
    }
    if {[llength $wells] != 2} { lappend failures "[llength $wells] integrators found, not 2" }
    set wells [list [lindex $wells 0] node1 [lindex $wells 1] node2]
}

proc nbulay {cell use} {
    if {$use eq $cell} {
        select top cell
    } else {
        select cell $use
        box {*}[lmap value [box values] {format %.3fum $value}]
    }
    select area dnwell
    set outline [select bbox]
    select clear
    return $outline
}

# MNF wholly over the nBuLay, checked in the integrator itself
if {$cell eq "integrator"} {
    lassign [nbulay integrator integrator] x1 y1 x2 y2
    select cell MNF
    lassign [box values] mx1 my1 mx2 my2
    select clear
    if {$mx1 < $x1 || $my1 < $y1 || $mx2 > $x2 || $my2 > $y2} {
        lappend failures "MNF ($mx1 $my1 $mx2 $my2) is not inside the nBuLay ($x1 $y1 $x2 $y2)"
    }
}

# isolbox of the schematic at the drawn size, the ring's outer edge 0.4 um
# outside the nBuLay
set file [open [file join [file dirname [info script]] ../build/xschem/integrator.spice]]
set schematic [read $file]
close $file
if {![regexp -line {^XDISO out vdd vss isolbox l=([0-9.]+)u w=([0-9.]+)u} $schematic -> iso_l iso_w]} {
    lappend failures "the schematic has no XDISO from out to vdd and vss"
}
set outlines {}
foreach {use net} $wells {
    set outline [nbulay $cell $use]
    lassign $outline x1 y1 x2 y2
    if {[info exists iso_l] && (abs($iso_l - ($x2 - $x1 + 0.8)) > 0.01 || abs($iso_w - ($y2 - $y1 + 0.8)) > 0.01)} {
        lappend failures "$use: the schematic's isolbox is $iso_l x $iso_w um, drawn [expr {$x2 - $x1 + 0.8}] x [expr {$y2 - $y1 + 0.8}] um"
    }
    lappend outlines $use $net $outline
}

# nBuLay and ring on vdd, p-well tap on the integrator's out
flatten well_probe
load well_probe
foreach {use net outline} $outlines {
    lassign $outline x1 y1 x2 y2
    foreach {contact wanted} [list nsc vdd hvpsc $net] {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        select area $contact
        set found [lsort -unique [getnode]]
        select clear
        if {$found ne $wanted} { lappend failures "$use: $contact inside the nBuLay on '$found', not $wanted" }
    }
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
foreach {use net outline} $outlines {
    set fingers [expr {[dict exists $bodies $net] ? [dict get $bodies $net] : 0}]
    if {$fingers != 12} { lappend failures "$use: $fingers MNF fingers with their body on $net, not 12" }
    dict unset bodies $net
}
dict for {net count} $bodies { lappend failures "$count NMOS fingers with their body on $net" }

if {[llength $failures]} {
    puts "isolated well FAILED: [join $failures {; }]"
    exit 1
}
set count [expr {[llength $outlines] / 3}]
puts "isolated well: $cell, $count nBuLay with ring on vdd, each p-well on its integrator's out with 12 MNF fingers, isolbox $iso_l x $iso_w um as drawn"
quit -noprompt

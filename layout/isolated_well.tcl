# ------------------------------------------------------------------------------
# isolated_well.tcl: nets of the integrator's isolated p-well and ring
# ------------------------------------------------------------------------------
load integrator
units microns
set failures {}

# MNF wholly over the one nBuLay
select top cell
select area dnwell
lassign [select bbox] x1 y1 x2 y2
select clear
select cell MNF
lassign [box values] mx1 my1 mx2 my2
select clear
if {$mx1 < $x1 || $my1 < $y1 || $mx2 > $x2 || $my2 > $y2} {
    lappend failures "MNF ($mx1 $my1 $mx2 $my2) is not inside the nBuLay ($x1 $y1 $x2 $y2)"
}

# isolbox of the schematic at the drawn size, the ring's outer edge 0.4 um
# outside the nBuLay
set file [open ../../xschem/integrator.spice]
set schematic [read $file]
close $file
if {![regexp -line {^XDISO out vdd vss isolbox l=([0-9.]+)u w=([0-9.]+)u} $schematic -> iso_l iso_w]} {
    lappend failures "the schematic has no XDISO from out to vdd and vss"
} elseif {abs($iso_l - ($x2 - $x1 + 0.8)) > 0.01 || abs($iso_w - ($y2 - $y1 + 0.8)) > 0.01} {
    lappend failures "the schematic's isolbox is $iso_l x $iso_w um, drawn [expr {$x2 - $x1 + 0.8}] x [expr {$y2 - $y1 + 0.8}] um"
}

# nBuLay and ring on vdd
flatten well_probe
load well_probe
set cx [expr {($x1 + $x2) / 2.0}]
set cy [expr {($y1 + $y2) / 2.0}]
box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum [expr {$cx + 0.01}]] [format %.3fum [expr {$cy + 0.01}]]
select area dnwell
set ring [getnode]
select clear
if {$ring ne "vdd"} { lappend failures "the nBuLay and its ring are on '$ring', not vdd" }

# p-well: the body of MNF's twelve fingers, and of no other NMOS, is out
# (Magic writes merged fingers as one device with M)
set file [open integrator_flat.spice]
set bodies {}
set fingers 0
foreach line [split [read $file] \n] {
    if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sg13_hv_nmos .* w=(\S+) l=(\S+)} $line -> d g s b w l]} continue
    set count 1
    regexp { M=(\d+)$} $line -> count
    if {$b ne "vss"} { lappend bodies {*}[lrepeat $count $b] }
    if {$w eq "10u" && $l eq "0.6u"} {
        incr fingers $count
        if {$b ne "out"} { lappend failures "an MNF finger has its body on '$b', not out" }
    }
}
close $file
if {$fingers != 12} { lappend failures "$fingers MNF fingers found, not 12" }
if {[llength $bodies] != 12} { lappend failures "[llength $bodies] NMOS fingers sit off the substrate, not 12" }

if {[llength $failures]} {
    puts "isolated well FAILED: [join $failures {; }]"
    exit 1
}
puts "isolated well: MNF inside the nBuLay, ring and nBuLay on $ring, body of 12 fingers on out, isolbox $iso_l x $iso_w um as drawn"
quit -noprompt

# ------------------------------------------------------------------------------
# extracted.tcl: netlist of a drawn block from Magic, fingers merged
# ------------------------------------------------------------------------------
set cell $env(CELL)
source [file join [file dirname [info script]] wells.tcl]
read_cell $cell

# Magic extracts no isolbox, so one goes in by hand for each nBuLay: the
# integrator's own, or one in each integrator of a parent. The kit's isolbox
# takes l and w as the outer size of its n-well ring, with the nBuLay 0.4 um
# inside that edge, as layout/integrator.tcl draws it. The n-well of MPF is
# left without its junction to the substrate: the kit's nearest model,
# ddnwpsub, is no device that signoff reads, here or in the schematic.
set found [islands $cell]

# Magic leaves the body of a device in a subcell on a net of its own when the
# p-well around it is isolated, so the cell is extracted flattened
flatten ${cell}_flat
load ${cell}_flat
select top cell

set added {}
set index 0
foreach {use outline} $found {
    lassign [nbulay $outline] x1 y1 x2 y2
    lassign [well_nets $x1 $y1 $x2 $y2] well ring
    if {[llength $well] != 1 || [llength $ring] != 1} {
        puts stderr "$use: p-well on '$well', ring on '$ring', each not one net"
        exit 1
    }
    set iso_l [expr {$x2 - $x1 + 0.8}]
    set iso_w [expr {$y2 - $y1 + 0.8}]
    set name [expr {$index ? "XDISO$index" : "XDISO"}]
    lappend added [format "%s %s %s vss isolbox l=%.4gu w=%.4gu" $name $well $ring $iso_l $iso_w]
    puts "isolbox $name on $well and $ring, l $iso_l w $iso_w"
    incr index
}
select top cell

# devices and wiring capacitance
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}_flat.spice


# Merged fingers come as M=N, which the kit's MOS take as the model's own
# multiplier. They are written as one device of N fingers instead, as the
# schematic has them, with the areas and perimeters summed: the kit's model takes
# given junction areas as the whole device's.
proc scaled {value factor} {
    if {![regexp {^([0-9.eE+-]+)([afpnum]?)$} $value -> number suffix]} {
        error "unexpected value $value in the extraction"
    }
    return [format %.6g%s [expr {$number * $factor}] $suffix]
}

proc fingers {line} {
    if {![regexp {^(X\S+ \S+ \S+ \S+ \S+ sg13_hv_[np]mos) (.*) M=(\d+)$} $line -> device parameters count]} {
        return $line
    }
    set merged {}
    foreach parameter $parameters {
        lassign [split $parameter =] name value
        if {$name in {ad pd as ps w}} {
            set value [scaled $value $count]
        }
        lappend merged $name=$value
    }
    return "$device [join $merged] ng=$count"
}

set file [open ${cell}_flat.spice]
set lines {}
foreach line [split [read $file] \n] {
    lappend lines [fingers $line]
}
close $file
set end [lsearch -regexp $lines {^\.ends}]
if {$end < 0} {
    puts stderr "${cell}_flat.spice has no .ends"
    exit 1
}
set file [open ../${cell}_extracted.spice w]
puts $file "* $cell, extracted by Magic"
set lines [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]]
puts $file [regsub -all -line "^(\\.subckt|\\.ends) ${cell}_flat" [join $lines \n] "\\1 $cell"]
close $file
quit -noprompt

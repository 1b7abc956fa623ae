# ------------------------------------------------------------------------------
# extracted.tcl: integrator netlist from Magic, with its isolbox added
# ------------------------------------------------------------------------------
load integrator
units microns

# The kit's isolbox takes l and w as the outer size of its n-well ring, with the
# nBuLay 0.4 um inside that edge, as layout/integrator.tcl draws it.
select top cell
select area dnwell
lassign [select bbox] x1 y1 x2 y2
set iso_l [expr {$x2 - $x1 + 0.8}]
set iso_w [expr {$y2 - $y1 + 0.8}]

# Magic leaves the body of a device in a subcell on a net of its own when the
# p-well around it is isolated, so the cell is extracted flattened
flatten integrator_flat
load integrator_flat
select top cell

# devices and wiring capacitance
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o integrator_flat.spice

# Magic extracts no isolbox, so it goes in by hand. The n-well of MPF is left
# without its junction to the substrate: the kit's nearest model, ddnwpsub, is
# no device that signoff reads, in this netlist or in the schematic.
set added [list [format "XDISO out vdd vss isolbox l=%.4gu w=%.4gu" $iso_l $iso_w]]
puts "isolbox l $iso_l w $iso_w"

set file [open integrator_flat.spice]
set lines [split [read $file] \n]
close $file
set end [lsearch -regexp $lines {^\.ends}]
if {$end < 0} {
    puts stderr "integrator_flat.spice has no .ends"
    exit 1
}
set file [open ../integrator_extracted.spice w]
puts $file "* integrator, extracted by Magic with the isolbox added"
set lines [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]]
puts $file [regsub -all -line {^(\.subckt|\.ends) integrator_flat} [join $lines \n] {\1 integrator}]
close $file
quit -noprompt

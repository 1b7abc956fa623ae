# ------------------------------------------------------------------------------
# differentiator.tcl: layout of Cd, Rpz and Rd with the pad switches
# ------------------------------------------------------------------------------
load differentiator

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------------------
# Cd: units in two columns, base above, all in one orientation
# ------------------------------------------------------------------------------
set unit_x {35.0 58.0}
proc unit_y {row} { expr {11.0 + 23.0 * $row} }

# slots by row, left then right, the last right slot empty
set slots {
    {CU3_0 CU3_1} {CU3_2 CU3_3} {CU3_4 CU3_5} {CU3_6 CU3_7}
    {CU2_0 CU2_1} {CU2_2 CU2_3} {CU1_0 CU1_1} {CU0_0}
}
for {set row 0} {$row < 8} {incr row} {
    foreach name [lindex $slots $row] x $unit_x {
        if {$name ne ""} { device $name cap_cmim 0 $x [unit_y $row] w 20.8 l 20.8 }
    }
}

# The base of 84.9 um square exceeds the 5625 um2 of a single MIM (MIM.g), so it
# is drawn as two halves in parallel with the same area. The generator clamps w
# and l at 30 um unless wmax and lmax are raised.
set base_x 46.5
set base_y {227.05 314.15}
foreach name {CB0 CB1} y $base_y {
    device $name cap_cmim 0 $base_x $y w 42.45 l 84.9 wmax 90 lmax 90
}

# top plates (out) joined on TopMetal1
for {set row 0} {$row < 7} {incr row} {
    set y [unit_y $row]
    rect metal6 45.0 [expr {$y - 2.0}] 48.0 [expr {$y + 2.0}]
}
for {set row 0} {$row < 8} {incr row} {
    set y [expr {[unit_y $row] + 11.5}]
    foreach x [expr {$row < 6 ? $unit_x : [lindex $unit_x 0]}] {
        rect metal6 [expr {$x - 2.0}] [expr {$y - 1.8}] [expr {$x + 2.0}] [expr {$y + 1.8}]
    }
}
rect metal6 44.5 268.8 48.5 272.4

# bottom plates of each group joined on Metal5
foreach row {0 1 2 3 4 5 6} {
    set y [unit_y $row]
    rect metal5 45.5 [expr {$y - 3.0}] 47.5 [expr {$y + 3.0}]
}
foreach row {0 1 2 4} {
    set y [expr {[unit_y $row] + 11.5}]
    foreach x $unit_x { rect metal5 [expr {$x - 3.0}] [expr {$y - 1.0}] [expr {$x + 3.0}] [expr {$y + 1.0}] }
}
rect metal5 40.0 269.6 53.0 271.6

# ------------------------------------------------------------------------------
# Pad switches beside their groups: NMOS at x 74, PMOS at x 80.5
# ------------------------------------------------------------------------------
set nmos_x 74.0
set pmos_x 80.5
set in_x   86.0

# bit, width, centre, right edge of its units
foreach {bit w cy edge} {3 32 46.0 69.0 2 16 115.0 69.0 1 8 149.5 69.0 0 4 172.5 46.0} {
    device MSN$bit sg13_hv_nmos 0 $nmos_x $cy w $w l 0.6 nf 1 {*}$mos
    device MSP$bit sg13_hv_pmos 0 $pmos_x $cy w $w l 0.5 nf 1 {*}$mos
    set quarter [expr {$w / 4.0}]

    # pad: both drains up to the group's bottom plates
    set y [expr {$cy + $quarter}]
    strap 73.3 80.3 $y [list [lindex [columns $nmos_x 1 0.6 d] 0] [lindex [columns $pmos_x 1 0.5 d] 0]]
    tower 77.0 $y 2 5
    rect metal5 [expr {$edge - 0.5}] [expr {$y - 1.0}] 77.6 [expr {$y + 1.0}]

    # in: both sources to the track
    set y [expr {$cy - $quarter}]
    strap 74.3 86.3 $y [list [lindex [columns $nmos_x 1 0.6 s] 0] [lindex [columns $pmos_x 1 0.5 s] 0]]
    via via2 $in_x $y

    # gates out to the right edge
    set top [expr {$cy + $w / 2.0}]
    gate $nmos_x $cy $w [expr {$top + 1.0}]
    gate $pmos_x $cy $w [expr {$top + 2.0}]
    rect metal2 [expr {$nmos_x - 0.25}] [expr {$top + 0.75}] 91.0 [expr {$top + 1.25}]
    rect metal2 [expr {$pmos_x - 0.25}] [expr {$top + 1.75}] 91.0 [expr {$top + 2.25}]
    pin t$bit   metal2 90.0 [expr {$top + 0.75}] 91.0 [expr {$top + 1.25}]
    pin t${bit}_b metal2 90.0 [expr {$top + 1.75}] 91.0 [expr {$top + 2.25}]
}

# ptap for the NMOS and the substrate, n-well and ntap for the PMOS
tap hvpsd hvpsc 71.32 28.0 71.68 178.0
rect nwell 77.8 27.0 85.2 179.0
tap hvnsd hvnsc 83.32 28.0 83.68 178.0

# in track from Rpz0 up to the base
vertical metal3 $in_x -1.5 227.0
via via2 $in_x -1.5
tower $in_x 227.0 3 5
rect metal5 67.8 226.0 [expr {$in_x + 0.6}] 228.0

# ------------------------------------------------------------------------------
# Rpz: eight segments side by side, Rd beside them in the same orientation
# ------------------------------------------------------------------------------
set rpz_y 378.48
set rpz_head 377.28
proc rpz_x {n} { expr {2.0 * $n} }
for {set n 0} {$n < 8} {incr n} {
    device XRPZ$n rppd 0 [rpz_x $n] $rpz_y w 0.5 l 754 bar 0 guard 0 vias 0
}
set rd_x 21.0
device XRD rppd 0 $rd_x 12.0 w 2 l 21.04 bar 0 guard 0 vias 0

# neighbours joined at their heads, top then bottom
foreach {n side} {0 1 2 1 4 1 6 1 1 -1 3 -1 5 -1} {
    set y [expr {$rpz_y + $side * $rpz_head}]
    rect metal1 [expr {[rpz_x $n] - 0.23}] [expr {$y - 0.16}] [expr {[rpz_x [expr {$n + 1}]] + 0.23}] [expr {$y + 0.16}]
}

# in from Rpz0 to the track
set y [expr {$rpz_y - $rpz_head}]
rect metal1 -0.25 -1.75 0.25 [expr {$y + 0.16}]
via via1 0 -1.5
horizontal metal2 -1.5 0 $in_x 0.5

# out: Rpz7 and the bottom of Rd up to the top plates
rect metal1 [expr {[rpz_x 7] - 0.23}] [expr {$y - 0.16}] [expr {$rd_x + 0.98}] [expr {$y + 0.16}]
tower 17.5 $y 1 6
rect metal6 16.5 [expr {$y - 1.0}] 26.0 [expr {$y + 2.0}]

# vref at the top of Rd
set y [expr {12.0 + 10.8}]
rect metal1 [expr {$rd_x - 0.25}] [expr {$y - 0.16}] [expr {$rd_x + 0.25}] [expr {$y + 1.95}]
via via1 $rd_x [expr {$y + 1.7}]
rect metal2 [expr {$rd_x - 0.3}] [expr {$y + 1.4}] [expr {$rd_x + 0.3}] [expr {$y + 2.0}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin in   metal2 2.0 -1.75 6.0 -1.25
pin out  metal2 17.2 0.9 17.8 1.5
pin vref metal2 [expr {$rd_x - 0.3}] 24.2 [expr {$rd_x + 0.3}] 24.8
pin vss  metal1 71.32 30.0 71.68 40.0
pin vdd  metal1 83.32 30.0 83.68 40.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write differentiator.gds
quit -noprompt

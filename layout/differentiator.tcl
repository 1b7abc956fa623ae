# ------------------------------------------------------------------------------
# differentiator.tcl: layout of Cd, Rpz and Rd with the pad switches
# ------------------------------------------------------------------------------
load differentiator

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------------------
# Cd: units in a 4 x 4 array, base above, all in one orientation
# ------------------------------------------------------------------------------
proc unit_x {column} { expr {45.0 + 23.0 * $column} }
proc unit_y {row} { expr {11.0 + 23.0 * $row} }

# slots by row from the bottom, left to right, the first slot of the top row empty
set slots {
    {CU3_0 CU3_1 CU3_2 CU3_3}
    {CU3_4 CU3_5 CU3_6 CU3_7}
    {CU2_0 CU2_1 CU2_2 CU2_3}
    {{}    CU1_0 CU1_1 CU0_0}
}
proc filled {row column} { expr {[lindex $::slots $row $column] ne ""} }

for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {[filled $row $column]} {
            device [lindex $slots $row $column] cap_cmim 0 [unit_x $column] [unit_y $row] w 20.8 l 20.8
        }
    }
}

# The base of 84.9 um square exceeds the 5625 um2 of a single MIM (MIM.g), so it
# is drawn as two halves in parallel with the same area. The generator clamps w
# and l at 30 um unless wmax and lmax are raised.
set base_y 136.05
foreach name {CB0 CB1} x {57.175 101.825} {
    device $name cap_cmim 0 $x $base_y w 42.45 l 84.9 wmax 90 lmax 90
}

# top plates (out) joined on TopMetal1
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        if {![filled $row $column]} continue
        set x [unit_x $column]
        set y [unit_y $row]
        if {$column < 3 && [filled $row [expr {$column + 1}]]} {
            rect metal6 [expr {$x + 9.7}] [expr {$y - 2.0}] [expr {$x + 13.3}] [expr {$y + 2.0}]
        }
        if {$row < 3 && [filled [expr {$row + 1}] $column]} {
            rect metal6 [expr {$x - 2.0}] [expr {$y + 9.7}] [expr {$x + 2.0}] [expr {$y + 13.3}]
        }
        if {$row == 3} {
            rect metal6 [expr {$x - 2.0}] 89.7 [expr {$x + 2.0}] 94.5
        }
    }
}
rect metal6 77.7 [expr {$base_y - 2.0}] 81.3 [expr {$base_y + 2.0}]

# bottom plates of each group joined on Metal5
foreach {row columns} {0 {0 1 2} 1 {0 1 2} 2 {0 1 2} 3 {1}} {
    set y [unit_y $row]
    foreach column $columns {
        set x [unit_x $column]
        rect metal5 [expr {$x + 10.5}] [expr {$y - 3.0}] [expr {$x + 12.5}] [expr {$y + 3.0}]
    }
}
foreach row {0} {
    set y [expr {[unit_y $row] + 11.5}]
    for {set column 0} {$column < 4} {incr column} {
        set x [unit_x $column]
        rect metal5 [expr {$x - 3.0}] [expr {$y - 1.0}] [expr {$x + 3.0}] [expr {$y + 1.0}]
    }
}
rect metal5 78.5 [expr {$base_y - 3.0}] 80.5 [expr {$base_y + 3.0}]

# ------------------------------------------------------------------------------
# Pad switches beside their groups: NMOS at x 130, PMOS at x 136.5, and the
# hold NMOS left of the ptap at x 126.2
# ------------------------------------------------------------------------------
set hold_x 126.2
set nmos_x 130.0
set pmos_x 136.5
set pad_x  133.0
set in_x   142.0
set edge   147.0

# Group 1 sits behind the unit of group 0, so its bottom plates leave through
# the gap under the base and come down beside the switches.
rect metal5 95.0 90.5 99.0 92.4
rect metal5 95.0 91.6 [expr {$pad_x + 0.6}] 92.4
rect metal5 [expr {$pad_x - 0.6}] 84.9 [expr {$pad_x + 0.6}] 92.4

# bit, width, centre, right edge of its units (none for group 1)
foreach {bit w cy units} {3 32 21.0 125.0 2 16 55.5 125.0 1 8 83.5 {} 0 4 73.5 125.0} {
    device MSN$bit sg13_hv_nmos 0 $nmos_x $cy w $w l 0.6 nf 1 {*}$mos
    device MSP$bit sg13_hv_pmos 0 $pmos_x $cy w $w l 0.5 nf 1 {*}$mos
    set quarter [expr {$w / 4.0}]
    set pad_y [expr {$cy + $quarter}]
    set hold [expr {$w / 4}]
    device MSH$bit sg13_hv_nmos 0 $hold_x $pad_y w $hold l 0.6 nf 1 {*}$mos

    # pad: the three drains up to the group's bottom plates
    set y $pad_y
    strap [expr {$hold_x - 0.7}] [expr {$pmos_x - 0.2}] $y \
        [list [lindex [columns $hold_x 1 0.6 d] 0] [lindex [columns $nmos_x 1 0.6 d] 0] \
            [lindex [columns $pmos_x 1 0.5 d] 0]]
    tower $pad_x $y 2 5
    if {$units ne ""} {
        rect metal5 [expr {$units - 0.5}] [expr {$y - 1.0}] [expr {$pad_x + 0.6}] [expr {$y + 1.0}]
    }

    # in: both sources to the track
    set y [expr {$cy - $quarter}]
    strap [expr {$nmos_x + 0.3}] [expr {$in_x + 0.3}] $y \
        [list [lindex [columns $nmos_x 1 0.6 s] 0] [lindex [columns $pmos_x 1 0.5 s] 0]]
    via via2 $in_x $y

    # The hold source rises to the units' top plates 2 um below the pad, where its
    # Metal5 pad clears the strap to the units.
    set source [lindex [columns $hold_x 1 0.6 s] 0]
    set y [expr {$pad_y - 2.0}]
    vertical metal1 $source $y $pad_y 0.26
    tower $source $y 1 6
    rect metal6 124.0 [expr {$y - 1.0}] $source [expr {$y + 1.0}]

    # gates out to the right edge
    set top [expr {$cy + $w / 2.0}]
    gate $nmos_x $cy $w [expr {$top + 1.0}]
    gate $pmos_x $cy $w [expr {$top + 2.0}]
    gate $hold_x $pad_y $hold [expr {$top + 2.0}]
    rect metal2 [expr {$nmos_x - 0.25}] [expr {$top + 0.75}] $edge [expr {$top + 1.25}]
    rect metal2 [expr {$hold_x - 0.25}] [expr {$top + 1.75}] $edge [expr {$top + 2.25}]
    pin t$bit     metal2 [expr {$edge - 1.0}] [expr {$top + 0.75}] $edge [expr {$top + 1.25}]
    pin t${bit}_b metal2 [expr {$edge - 1.0}] [expr {$top + 1.75}] $edge [expr {$top + 2.25}]
}

# ptap for the NMOS and the substrate, n-well and ntap for the PMOS
tap hvpsd hvpsc 127.32 3.0 127.68 92.0
rect nwell 133.8 2.0 141.2 93.0
tap hvnsd hvnsc 139.32 3.0 139.68 92.0

# in track from the switches up to the base and on to Rpz0
vertical metal3 $in_x 13.0 181.0
via via2 $in_x 181.0
tower $in_x $base_y 3 5
rect metal5 123.15 [expr {$base_y - 1.0}] [expr {$in_x + 0.6}] [expr {$base_y + 1.0}]

# ------------------------------------------------------------------------------
# Rpz: forty segments side by side, Rd below them in the same orientation
# ------------------------------------------------------------------------------
set rpz_y 102.5
set rpz_head 75.68
proc rpz_x {n} { expr {0.8 * $n} }
for {set n 0} {$n < 40} {incr n} {
    device XRPZ$n rppd 0 [rpz_x $n] $rpz_y w 0.5 l 150.8 bar 0 guard 0 vias 0
}
set rd_x 31.0
set rd_y 12.8
device XRD rppd 0 $rd_x $rd_y w 2 l 21.04 bar 0 guard 0 vias 0

# neighbours joined at alternate ends, bottom then top
for {set n 0} {$n < 39} {incr n} {
    set y [expr {$rpz_y + ($n % 2 ? 1 : -1) * $rpz_head}]
    rect metal1 [expr {[rpz_x $n] - 0.23}] [expr {$y - 0.16}] [expr {[rpz_x [expr {$n + 1}]] + 0.23}] [expr {$y + 0.16}]
}

# in from the top of Rpz0 to the track
set y [expr {$rpz_y + $rpz_head}]
rect metal1 -0.25 [expr {$y - 0.16}] 0.25 181.25
via via1 0 181.0
horizontal metal2 181.0 0 $in_x

# out: top of Rpz39 up to the base's top plates
rect metal1 [expr {[rpz_x 39] - 0.23}] [expr {$y - 0.16}] 33.3 [expr {$y + 0.16}]
tower 33.0 $y 1 6
rect metal6 32.0 175.5 40.0 [expr {$y + 1.0}]

# out: top of Rd up to the units' top plates
set y [expr {$rd_y + 10.8}]
tower $rd_x $y 1 6
rect metal6 30.0 19.5 40.0 25.0

# vref at the bottom of Rd
set y [expr {$rd_y - 10.8}]
rect metal1 [expr {$rd_x - 0.25}] -0.05 [expr {$rd_x + 0.25}] [expr {$y + 0.16}]
via via1 $rd_x 0.25
rect metal2 [expr {$rd_x - 0.3}] -0.05 [expr {$rd_x + 0.3}] 0.55

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin in   metal2 2.0 180.8 6.0 181.2
pin out  metal2 32.75 177.93 33.25 178.43
pin vref metal2 [expr {$rd_x - 0.3}] -0.05 [expr {$rd_x + 0.3}] 0.55
pin vss  metal1 127.32 30.0 127.68 40.0
pin vdd  metal1 139.32 30.0 139.68 40.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write differentiator.gds
quit -noprompt

# ------------------------------------------------------------------------------
# output_amp.tcl: layout of the output amplifier with Rf and Rg
# ------------------------------------------------------------------------------
load output_amp

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------------------
# Input pair: units A B over B A, dummies at the row ends, ptap ring
# ------------------------------------------------------------------------------
foreach {row cy left right} {1 54 Minp1 Minn1 2 40 Minn2 Minp2} {
    device $left  sg13_hv_nmos 0 -4 $cy w 10 l 1 nf 5 {*}$mos
    device $right sg13_hv_nmos h  4 $cy w 10 l 1 nf 5 {*}$mos
    device dummy${row}l sg13_hv_nmos 0 -9 $cy w 10 l 1 nf 1 {*}$mos
    device dummy${row}r sg13_hv_nmos h  9 $cy w 10 l 1 nf 1 {*}$mos
    foreach x {-9.69 -8.31 8.31 9.69} { bridge $x $cy 10 }
    rect metal1 -10.6 [expr {$cy - 0.25}] -9.69 [expr {$cy + 0.25}]
    rect metal1 9.69 [expr {$cy - 0.25}] 10.6 [expr {$cy + 0.25}]
    strap -7.6 7.6 [expr {$cy - 2.5}] [concat [columns -4 5 1 s] [columns 4 5 1 s h]]
}
strap -11.7 -1.8 57.0 [columns -4 5 1 d]
strap 1.8 11.7 57.0 [columns 4 5 1 d h]
strap -11.7 7.6 43.0 [columns 4 5 1 d h]
strap -7.6 11.7 41.0 [columns -4 5 1 d]
foreach {x y} {-11.5 57.0 11.5 57.0 -11.5 43.0 11.5 41.0} { via via2 $x $y }

# gates: local in the upper row, crossing in the lower one
rect metal2 -14.7 59.75 -3.75 60.25
rect metal2 3.75 59.75 14.7 60.25
gate -4 54 10 60.0
gate 4 54 10 60.0
rect metal2 -14.7 45.75 4.25 46.25
rect metal2 -4.25 46.75 14.7 47.25
gate 4 40 10 46.0
gate -4 40 10 47.0
foreach {x y1 y2} {-14.5 46.0 60.0 14.5 47.0 60.0} {
    vertical metal3 $x $y1 $y2
    via via2 $x $y1
    via via2 $x $y2
}

# ring, tied to vss on both sides
tap_row hvpsd hvpsc 34.1 -10.78 10.78
tap_row hvpsd hvpsc 62.3 -10.78 10.78
tap hvpsd hvpsc -10.78 33.92 -10.42 62.48
tap hvpsd hvpsc 10.42 33.92 10.78 62.48
foreach s {-1 1} {
    rect metal2 [expr {min($s * 10.3, $s * 23.8)}] 33.92 [expr {max($s * 10.3, $s * 23.8)}] 34.28
    via via1 [expr {$s * 10.6}] 34.1
    via via2 [expr {$s * 23.5}] 34.1
}

# tail from both rows down to Mtail
vertical metal3 0 30.0 51.5
foreach y {30.0 37.5 51.5} { via via2 0 $y }

# ------------------------------------------------------------------------------
# Tail, booster loads and NMOS bias (row at y 29)
# ------------------------------------------------------------------------------
device Mtail sg13_hv_nmos 0 0 29 w 5 l 1 nf 10 {*}$mos
drop [columns 0 10 1 s] 29 5 25.6
strap -7.1 7.1 30.0 [columns 0 10 1 d]
gate -3.45 29 5 32.5
gate 3.45 29 5 32.5

device Mbsnl sg13_hv_nmos 0 -13 29 w 5 l 1 nf 1 {*}$mos
device Mbsnr sg13_hv_nmos h 13 29 w 5 l 1 nf 1 {*}$mos
foreach s {-1 1} {
    drop [expr {$s * 12.31}] 29 5 25.6
    rect metal2 [expr {min($s * 12.8, $s * 13.9)}] 29.75 [expr {max($s * 12.8, $s * 13.9)}] 30.25
    via via1 [expr {$s * 13.69}] 30.0
    via via2 [expr {$s * 13.0}] 30.0
    gate [expr {$s * 13}] 29 5 32.5
}

device Mnb sg13_hv_nmos 0 -30 29 w 5 l 1 nf 1 {*}$mos
bridge -30.69 29 5
drop -29.31 29 5 25.6
gate -30 29 5 32.5
device pd_nbias sg13_hv_nmos 0 -34 29 w 2 l 0.6 nf 1 {*}$mos
drop -33.51 29 2 25.6
rect metal2 -35.5 28.65 -34.29 29.15
via via1 -34.49 28.9
via via2 -35.3 28.9
vertical metal3 -35.3 28.9 32.5
via via2 -35.3 32.5
gate -34 29 2 33.5

rect metal2 -35.7 32.25 30.3 32.75
rect metal2 -36.7 33.25 -33.7 33.75
tap_row hvpsd hvpsc 25.6 -36.0 66.0
foreach x {-23.5 23.5} { stack $x 25.6 }

# ------------------------------------------------------------------------------
# NMOS cascodes and cascode bias (row at y 17)
# ------------------------------------------------------------------------------
device Mncl sg13_hv_nmos 0 -10.5 17 w 10 l 2 nf 8 {*}$mos
device Mncr sg13_hv_nmos h 10.5 17 w 10 l 2 nf 8 {*}$mos
foreach {s cx} {-1 -10.5 1 10.5} {
    set x1 [expr {min($s * 0.8, $s * 20.2)}]
    set x2 [expr {max($s * 0.8, $s * 20.2)}]
    strap $x1 $x2 14.0 [columns $cx 8 2 s]
    strap [expr {min($s * 0.8, $s * 21.7)}] [expr {max($s * 0.8, $s * 21.7)}] 20.0 [columns $cx 8 2 d]
    via via2 [expr {$s * 21.5}] 20.0
    gate $cx 17 10 23.0
}
rect metal2 -35.6 22.75 20.5 23.25

device Mncn sg13_hv_nmos 0 -30 17 w 1 l 2 nf 1 {*}$mos
bridge -31.19 17 1
drop -28.81 17 1 15.0
gate -30 17 1 23.0
device pd_vcn sg13_hv_nmos 0 -34 17 w 2 l 0.6 nf 1 {*}$mos
drop -33.51 17 2 15.0
rect metal2 -35.5 16.65 -34.29 17.15
via via1 -34.49 16.9
via via2 -35.3 16.9
vertical metal3 -35.3 16.9 23.0
via via2 -35.3 23.0
gate -34 17 2 24.0
rect metal2 -36.7 23.75 -33.7 24.25
vertical metal3 -36.5 24.0 33.5
foreach y {24.0 33.5} { via via2 -36.5 $y }
tap_row hvpsd hvpsc 15.0 -36.0 -23.0
stack -23.5 15.0

# ------------------------------------------------------------------------------
# NMOS mirror (row at y 0), gates on dl
# ------------------------------------------------------------------------------
device Mnbl sg13_hv_nmos 0 -6 0 w 14 l 2 nf 4 {*}$mos
device Mnbr sg13_hv_nmos h 6 0 w 14 l 2 nf 4 {*}$mos
foreach {s cx} {-1 -6 1 6} {
    drop [columns $cx 4 2 s] 0 14 -7.9
    strap [expr {min($s * 1.0, $s * 11.0)}] [expr {max($s * 1.0, $s * 11.0)}] 3.0 [columns $cx 4 2 d]
    gate $cx 0 14 8.0
    vertical metal3 [expr {$s * 5.0}] 3.0 14.0
    via via2 [expr {$s * 5.0}] 3.0
    via via2 [expr {$s * 5.0}] 14.0
}
rect metal2 -21.7 7.75 11.0 8.25
via via2 -21.5 8.0
tap_row hvpsd hvpsc -7.9 -27.0 27.0
foreach x {-23.5 23.5} { stack $x -7.9 }

# ------------------------------------------------------------------------------
# PMOS: one well at vdd
# ------------------------------------------------------------------------------
rect nwell -41.0 64.0 60.0 92.5
tap_row hvnsd hvnsc 66.0 -40.3 59.3
tap_row hvnsd hvnsc 82.6 -40.3 34.0
foreach x {-25.5 25.5} {
    vertical metal3 $x 66.0 82.6 1.0
    stack $x 66.0
    stack $x 82.6
}

# cascodes and boosters (row at y 72)
device Mcasl sg13_hv_pmos 0 -4 72 w 10 l 0.5 nf 4 {*}$mos
device Mcasr sg13_hv_pmos h 4 72 w 10 l 0.5 nf 4 {*}$mos
device Mbstl sg13_hv_pmos 0 -8.5 72 w 10 l 1 nf 2 {*}$mos
device Mbstr sg13_hv_pmos h 8.5 72 w 10 l 1 nf 2 {*}$mos
foreach {s cas bst} {-1 -4 -8.5 1 4 8.5} {
    set o [expr {$s < 0 ? 0 : "h"}]
    strap [expr {min($s * 2.9, $s * 11.7)}] [expr {max($s * 2.9, $s * 11.7)}] 69.0 [columns $cas 4 0.5 s $o]
    strap [expr {min($s * 2.0, $s * 21.7)}] [expr {max($s * 2.0, $s * 21.7)}] 73.0 [columns $cas 4 0.5 d $o]
    gate $cas 72 10 78.0
    rect metal2 [expr {min($s * 3.75, $s * 13.2)}] 77.75 [expr {max($s * 3.75, $s * 13.2)}] 78.25
    drop [columns $bst 2 1 s $o] 72 10 66.0
    strap [expr {min($s * 6.9, $s * 13.2)}] [expr {max($s * 6.9, $s * 13.2)}] 75.0 [columns $bst 2 1 d $o]
    gate $bst 72 10 79.0
    rect metal2 [expr {min($s * 8.25, $s * 11.7)}] 78.75 [expr {max($s * 8.25, $s * 11.7)}] 79.25
    foreach {x y} {11.5 69.0 21.5 73.0 13.0 78.0 13.0 75.0 11.5 79.0} { via via2 [expr {$s * $x}] $y }
}

# folding sources and PMOS bias (row at y 86)
device Mtopl sg13_hv_pmos 0 -10 86 w 5 l 1 nf 12 {*}$mos
device Mtopr sg13_hv_pmos h 10 86 w 5 l 1 nf 12 {*}$mos
foreach {s cx} {-1 -10 1 10} {
    set o [expr {$s < 0 ? 0 : "h"}]
    drop [columns $cx 12 1 s $o] 86 5 82.6
    strap [expr {min($s * 1.5, $s * 18.5)}] [expr {max($s * 1.5, $s * 18.5)}] 87.0 [columns $cx 12 1 d $o]
    via via2 [expr {$s * 11.5}] 87.0
    gate [expr {$s * 14}] 86 5 89.5
    gate [expr {$s * 6}] 86 5 89.5
}
rect metal2 -40.2 89.25 18.6 89.75

device Mref sg13_hv_pmos 0 -30 86 w 5 l 1 nf 1 {*}$mos
bridge -30.69 86 5
drop -29.31 86 5 82.6
gate -30 86 5 89.5
foreach {name cx y track} {Mpnb -33 87.0 -27.5 Mpcn -36 85.5 -28.5} {
    device $name sg13_hv_pmos 0 $cx 86 w 5 l 1 nf 1 {*}$mos
    drop [expr {$cx + 0.69}] 86 5 82.6
    gate $cx 86 5 89.5
    rect metal2 [expr {$cx - 0.9}] [expr {$y - 0.25}] [expr {$track + 0.2}] [expr {$y + 0.25}]
    via via1 [expr {$cx - 0.69}] $y
    via via2 $track $y
}
device pd_pbias sg13_hv_pmos 0 -39 86 w 2 l 0.5 nf 1 {*}$mos
drop -38.56 86 2 82.6
gate -39 86 2 90.5
rect metal2 -40.2 85.65 -39.2 86.15
via via1 -39.44 85.9
via via2 -40.0 85.9
vertical metal3 -40.0 85.9 89.5
via via2 -40.0 89.5

# nbias and vcn down to the NMOS rows
vertical metal3 -27.5 32.5 87.0
via via2 -27.5 32.5
vertical metal3 -28.5 23.0 85.5
via via2 -28.5 23.0

# power-down switches on the right
device pd_hz sg13_hv_pmos 0 30 86 w 2 l 0.5 nf 1 {*}$mos
device pd_pbias_out sg13_hv_pmos 0 33 86 w 2 l 0.5 nf 1 {*}$mos
drop {30.44 33.44} 86 2 82.6
gate 30 86 2 90.5
gate 33 86 2 90.5
rect metal2 21.3 85.65 29.8 86.15
via via1 29.56 85.9
via via2 21.5 85.9
rect metal2 32.35 85.65 33.4 86.15
via via1 32.56 85.9
via via2 33.2 85.9
vertical metal3 33.2 78.0 85.9
via via2 33.2 78.0
rect metal2 -39.3 90.25 33.3 90.75

# output source and its diode (row at y 72)
device Mi1 sg13_hv_pmos 0 42 72 w 10 l 0.5 nf 29 {*}$mos
drop [columns 42 29 0.5 s] 72 10 66.0
strap 29.0 70.2 73.0 [columns 42 29 0.5 d]
foreach x {36 42 48} { gate $x 72 10 78.0 }
device Mrefo sg13_hv_pmos 0 58 72 w 10 l 0.5 nf 1 {*}$mos
bridge 57.56 72 10
drop 58.44 72 10 66.0
gate 58 72 10 78.0
rect metal2 30.8 77.75 58.3 78.25

# ------------------------------------------------------------------------------
# Tracks of the core
# ------------------------------------------------------------------------------
foreach s {-1 1} {
    vertical metal3 [expr {$s * 11.5}] [expr {$s < 0 ? 43.0 : 41.0}] 87.0
    vertical metal3 [expr {$s * 13.0}] 30.0 91.45
    vertical metal3 [expr {$s * 21.5}] [expr {$s < 0 ? 8.0 : 20.0}] [expr {$s < 0 ? 73.0 : 85.9}]
    vertical metal3 [expr {$s * 23.5}] -12.0 [expr {$s < 0 ? 34.1 : 40.7}] 1.0
}

# ------------------------------------------------------------------------------
# Booster and vdd capacitors, top plates fed from below
# ------------------------------------------------------------------------------
device Cgl cap_cmim 0 -8 100 w 10 l 10
device Cgr cap_cmim 0 8 100 w 10 l 10
foreach s {-1 1} {
    rect metal4 [expr {$s * 13.0 - 0.3}] 90.6 [expr {$s * 13.0 + 0.3}] 91.75
    via via3 [expr {$s * 13.0}] 90.9
    via via4 [expr {$s * 13.0}] 91.45
    rect metal5 [expr {min($s * 13.4, $s * 11.0)}] 91.0 [expr {max($s * 13.4, $s * 11.0)}] 93.5
    rect via5 [expr {$s * 12.2 - 0.31}] 92.59 [expr {$s * 12.2 + 0.31}] 93.21
    rect metal6 [expr {min($s * 12.9, $s * 10.9)}] 92.2 [expr {max($s * 12.9, $s * 10.9)}] 96.0
}
rect metal5 -3.0 99.0 3.0 101.0
via via4 0 99.7
rect metal4 -0.3 98.0 0.3 100.0
via via3 0 98.3
vertical metal3 0 82.6 98.3
stack 0 82.6

# ------------------------------------------------------------------------------
# Compensation capacitor on hz
# ------------------------------------------------------------------------------
device Chz cap_cmim 0 41 49 w 24 l 24
rect metal6 40.0 60.0 42.0 64.7
rect metal5 40.5 62.7 41.5 64.45
rect via5 40.69 63.69 41.31 64.31
via via4 41.0 63.0
horizontal metal4 63.0 21.5 63.0
via via3 21.5 63.0
via via3 63.0 63.0

# bottom plate to vss
rect metal5 26.5 40.0 28.6 41.5
via via4 27.0 40.7
horizontal metal4 40.7 23.5 27.0
via via3 23.5 40.7

# ------------------------------------------------------------------------------
# Compound follower: Mfol in its own well at out, Mny, Mnout, Mnpo
# ------------------------------------------------------------------------------
rect nwell 55.8 43.2 68.2 56.0
tap_row hvnsd hvnsc 44.1 56.5 67.5
device Mfol sg13_hv_pmos 0 62 50 w 10 l 0.5 nf 12 {*}$mos
drop [columns 62 12 0.5 s] 50 10 44.1
strap 56.5 67.5 51.0 [columns 62 12 0.5 d]
gate 62 50 10 56.0
rect metal2 61.7 55.75 63.3 56.25
via via2 63.0 56.0
vertical metal3 63.0 56.0 63.0
rect metal2 67.0 43.85 70.2 44.35
via via1 67.2 44.1
via via2 70.0 44.1

device Mny sg13_hv_nmos 0 58 31.5 w 10 l 0.6 nf 1 {*}$mos
bridge 57.51 31.5 10
drop 58.49 31.5 10 25.6
gate 58 31.5 10 37.5
device Mnout sg13_hv_nmos 0 63 31.5 w 10 l 0.6 nf 4 {*}$mos
drop [columns 63 4 0.6 s] 31.5 10 25.6
strap 60.8 70.2 34.5 [columns 63 4 0.6 d]
gate 63 31.5 10 37.5
rect metal2 57.7 37.25 63.3 37.75
vertical metal3 59.8 37.5 51.0
via via2 59.8 37.5
via via2 59.8 51.0

device Mnpo sg13_hv_nmos 0 30 29 w 5 l 1 nf 1 {*}$mos
drop 30.69 29 5 25.6
gate 30 29 5 32.5
rect metal2 29.1 29.75 31.2 30.25
via via1 29.31 30.0
via via2 31.0 30.0
vertical metal3 31.0 30.0 78.0
via via2 31.0 78.0

# out from Mi1, Mfol and Mnout down to Rf
vertical metal3 70.0 -13.0 73.0 0.6
foreach y {34.5 73.0 -13.0} { via via2 70.0 $y }

# ------------------------------------------------------------------------------
# Rf and Rg: 22 units in a row, Rg interleaved, a dummy at each end
# ------------------------------------------------------------------------------
# position from the right: 0 dummy, 1-6 Rf1-Rf6, 7 Rg1, 8-13 Rf7-Rf12,
# 14 Rg2, 15-20 Rf13-Rf18, 21 dummy
set names {dummy_rr Rf1 Rf2 Rf3 Rf4 Rf5 Rf6 Rg1 Rf7 Rf8 Rf9 Rf10 Rf11 Rf12 Rg2
           Rf13 Rf14 Rf15 Rf16 Rf17 Rf18 dummy_rl}
set row_y -20.0
proc unit_x {m} { expr {31.5 - 3.0 * $m} }
proc head {m side} {
    expr {$side eq "top" ? $::row_y + 4.01 : $::row_y - 4.01}
}
for {set m 0} {$m < 22} {incr m} {
    device [lindex $names $m] rppd 0 [unit_x $m] $row_y w 2 l 7.46 bar 0 guard 0 vias 0
}

# neighbours joined on Metal1 at their heads
foreach {m side} {2 top 4 top 9 top 11 top 16 top 18 top
                  1 bot 3 bot 5 bot 8 bot 10 bot 12 bot 15 bot 17 bot 19 bot} {
    set y [head $m $side]
    rect metal1 [expr {[unit_x [expr {$m + 1}]] - 0.98}] [expr {$y - 0.16}] [expr {[unit_x $m] + 0.98}] [expr {$y + 0.16}]
}

# Metal1 stub from a head to a via1 at y
proc stub {m side y} {
    set h [head $m $side]
    set x [unit_x $m]
    rect metal1 [expr {$x - 0.25}] [expr {min($h, $y) - 0.25}] [expr {$x + 0.25}] [expr {max($h, $y) + 0.25}]
    via via1 $x $y
}

# Rf6-Rf7 and Rf12-Rf13 over the Rg heads, rg1 above them
foreach {a b} {6 8 13 15} {
    stub $a top [expr {$row_y + 5.0}]
    stub $b top [expr {$row_y + 5.0}]
    horizontal metal2 [expr {$row_y + 5.0}] [unit_x $b] [unit_x $a] 0.5
}
stub 7 top [expr {$row_y + 6.0}]
stub 14 top [expr {$row_y + 6.0}]
horizontal metal2 [expr {$row_y + 6.0}] [unit_x 14] [unit_x 7] 0.5

# out at Rf1, fb at Rf18 and Rg1, vref at Rg2
stub 1 top [expr {$row_y + 7.0}]
horizontal metal2 [expr {$row_y + 7.0}] [unit_x 1] 70.0 0.5
stub 20 top [expr {$row_y + 7.0}]
horizontal metal2 [expr {$row_y + 7.0}] -33.5 [unit_x 20] 0.5
vertical metal3 -33.5 [expr {$row_y - 6.0}] [expr {$row_y + 7.0}]
via via2 -33.5 [expr {$row_y + 7.0}]
via via2 -33.5 [expr {$row_y - 6.0}]
stub 7 bot [expr {$row_y - 6.0}]
horizontal metal2 [expr {$row_y - 6.0}] -33.5 [unit_x 7] 0.5
stub 14 bot [expr {$row_y - 7.0}]
horizontal metal2 [expr {$row_y - 7.0}] -38.0 [unit_x 14] 0.5

# dummies shorted to the ptap strip above the row
foreach {m s} {0 1 21 -1} {
    set x [unit_x $m]
    foreach side {top bot} {
        set y [head $m $side]
        rect metal1 [expr {min($x, $x + $s * 1.7)}] [expr {$y - 0.16}] [expr {max($x, $x + $s * 1.7)}] [expr {$y + 0.16}]
    }
    rect metal1 [expr {min($x + $s * 1.3, $x + $s * 1.7)}] [expr {[head $m bot] - 0.16}] \
        [expr {max($x + $s * 1.3, $x + $s * 1.7)}] [expr {$row_y + 8.0}]
}
tap_row hvpsd hvpsc [expr {$row_y + 8.0}] -34.0 34.0
foreach x {-23.5 23.5} { stack $x [expr {$row_y + 8.0}] }

# ------------------------------------------------------------------------------
# Inner nets probed by the stability bench, and ports
# ------------------------------------------------------------------------------
tag xl    metal3 -11.7 60.0 -11.3 62.0
tag xr    metal3 11.3 60.0 11.7 62.0
tag gl    metal2 -9.0 77.75 -8.0 78.25
tag gr    metal2 8.0 77.75 9.0 78.25
tag y     metal3 59.6 44.0 60.0 45.0

pin inp   metal3 -14.7 50.0 -14.3 56.0
pin inn   metal3 14.3 50.0 14.7 56.0
pin fb    metal3 -33.7 -25.0 -33.3 -14.0
pin out   metal3 69.7 0.0 70.3 20.0
pin vref  metal2 -38.2 -27.25 -36.0 -26.75
pin ibias metal2 -38.5 89.25 -37.0 89.75
pin en    metal2 -38.5 90.25 -37.0 90.75
pin en_b  metal3 -36.7 26.0 -36.3 32.0
pin vdd   metal3 -26.0 68.0 -25.0 80.0
pin vss   metal3 -24.0 -10.0 -23.0 10.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write output_amp.gds
quit -noprompt

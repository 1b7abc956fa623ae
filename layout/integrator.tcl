# ------------------------------------------------------------------------------
# integrator.tcl: layout of the Sallen-Key integrator
# ------------------------------------------------------------------------------
load integrator

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# x of the gate contact nearest the centre of a device at cx
proc middle {cx nf l} {
    expr {$nf % 2 ? $cx : $cx + ($l + 0.38) / 2.0}
}

# Metal5 at y down to a Metal3 end at y - 0.55
proc plate_drop {x y} {
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.35}] [expr {$x + 0.4}] [expr {$y + 0.35}]
    via via4 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.85}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x [expr {$y - 0.55}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.85}] [expr {$x + 0.3}] [expr {$y - 0.25}]
}

# TopMetal1 tab from y_plate down to a Metal3 end at y - 1.25
proc top_drop {x y y_plate} {
    rect metal6 [expr {$x - 1.0}] [expr {$y - 0.8}] [expr {$x + 1.0}] $y_plate
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal5 [expr {$x - 1.2}] [expr {$y - 1.3}] [expr {$x + 1.2}] [expr {$y + 0.6}]
    plate_drop $x [expr {$y - 0.7}]
}

# ------------------------------------------------------------------------------
# Capacitor banks: base on the left, units in four columns of four rows or fewer
# ------------------------------------------------------------------------------
# column of each unit from the left, rows counted from the bottom
# k: padding group, c: column, r: row
set groups {3 {0 0 0 1 0 2 0 3 1 0 1 1 1 2 1 3} 2 {2 0 2 1 2 2 2 3} 1 {3 0 3 1} 0 {3 2}}
set bank_y 66.0

# name prefix, base size and x, unit size, x of the first column, pitch
# The bases are 2.8% of each bank at code 8 below the sizes without wiring,
# to centre f0 with the drawn wiring and MIM fringe.
foreach {bank base base_x unit unit_x pitch} {
    C1 36.77 19.375 9.155 46.0 11.0
    C2 34.86 108.4 8.68 133.75 10.5
} {
    device ${bank}B cap_cmim 0 $base_x $bank_y w $base l $base wmax 40 lmax 40
    set base_bottom($bank) [expr {$bank_y - $base / 2.0 - 0.6}]
    set half [expr {$unit / 2.0 + 0.6}]
    set rows {}
    for {set r 0} {$r < 4} {incr r} { lappend rows [expr {$bank_y + ($r - 1.5) * $pitch}] }
    set unit_y($bank) $rows
    foreach {k cells} $groups {
        set n 0
        foreach {c r} $cells {
            set x [expr {$unit_x + $c * $pitch}]
            set y [lindex $rows $r]
            device ${bank}T$k[format %c [expr {97 + $n}]] cap_cmim 0 $x $y w $unit l $unit
            incr n
        }
        # bottom plates of one group joined on Metal5
        set cs [lmap {c r} $cells {set c}]
        set rs [lmap {c r} $cells {set r}]
        set c1 [tcl::mathfunc::min {*}$cs]
        set c2 [tcl::mathfunc::max {*}$cs]
        set y1 [lindex $rows [tcl::mathfunc::min {*}$rs]]
        set y2 [lindex $rows [tcl::mathfunc::max {*}$rs]]
        rect metal5 [expr {$unit_x + $c1 * $pitch - $half}] [expr {$y1 - $half}] \
            [expr {$unit_x + $c2 * $pitch + $half}] [expr {$y2 + $half}]
    }

    # top plates: a TopMetal1 bar along each row into the base
    foreach y $rows last {3 3 3 2} {
        rect metal6 [expr {$base_x}] [expr {$y - 1.0}] [expr {$unit_x + $last * $pitch}] [expr {$y + 1.0}]
    }
}

# ------------------------------------------------------------------------------
# Padding switches under the banks
# ------------------------------------------------------------------------------
set ysn 40.5
set ysp 33.0
set lane_t  {3 41.9 2 42.6 1 43.3 0 44.0}
set lane_tb {3 34.4 2 35.1 1 35.8 0 36.5}

# C1: transmission gates, the NMOS above the PMOS
# k, nf, device x, x of the Metal3 drop
foreach {k nf cx drop} {3 8 51.5 46.0 2 4 68.0 68.0 1 2 77.0 79.0 0 1 82.0 86.0} {
    device MTN$k sg13_hv_nmos 0 $cx $ysn w 1 l 0.6 nf $nf {*}$mos
    device MTP$k sg13_hv_pmos 0 $cx $ysp w 1 l 0.5 nf $nf {*}$mos
    foreach {y l lane out} [list $ysn 0.6 [dict get $lane_t $k] 39.2 $ysp 0.5 [dict get $lane_tb $k] 31.0] {
        set ds [columns $cx $nf $l d]
        set ss [columns $cx $nf $l s]
        set x1 [tcl::mathfunc::min {*}$ds $drop]
        set x2 [tcl::mathfunc::max {*}$ds $drop]
        strap [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y $ds
        via via2 $drop $y
        drop $ss $y 1 $out
        foreach x $ss {
            rect metal1 [expr {$x - 0.13}] [expr {$out - 0.16}] [expr {$x + 0.13}] $out
            via via1 $x $out
        }
        gate [middle $cx $nf $l] $y 1 $lane
    }
    vertical metal3 $drop $ysp $ysn 0.6
}

# C2: NMOS to ground
# The strap sits 60 nm low, where the narrow columns enclose its vias.
set ysw [expr {$ysn - 0.06}]
foreach {k nf cx drop} {3 8 139.0 133.75 2 4 154.75 154.75 1 2 164.0 165.25 0 1 169.0 172.0} {
    device MSW$k sg13_hv_nmos 0 $cx $ysn w 0.5 l 0.6 nf $nf {*}$mos
    set ds [columns $cx $nf 0.6 d]
    set x1 [tcl::mathfunc::min {*}$ds $drop]
    set x2 [tcl::mathfunc::max {*}$ds $drop]
    foreach x $ds { rect metal1 [expr {$x - 0.15}] [expr {$ysw - 0.16}] [expr {$x + 0.15}] [expr {$ysw + 0.16}] }
    strap [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $ysw $ds
    via via2 $drop $ysw
    drop [columns $cx $nf 0.6 s] $ysn 0.5 38.0
    set gate_x($k) [middle $cx $nf 0.6]
    gate $gate_x($k) $ysn 0.5 [dict get $lane_t $k]
}

# bottom plates down to the switches
# The single unit of group 0 goes round the group below it on Metal4.
foreach {bank unit pitch x0 yv} {C1 9.155 11.0 46.0 44.0 C2 8.68 10.5 133.75 44.9} {
    set bottom [expr {[lindex $unit_y($bank) 0] - $unit / 2.0 - 0.6}]
    foreach c {0 2 3} {
        set x [expr {$x0 + $c * $pitch}]
        rect metal5 [expr {$x - 0.4}] $yv [expr {$x + 0.4}] [expr {$bottom + 0.1}]
        plate_drop $x $yv
        vertical metal3 $x $ysn [expr {$yv - 0.55}] 0.6
    }
    set x [expr {$x0 + 3 * $pitch + $unit / 2.0 + 0.6}]
    set y [lindex $unit_y($bank) 2]
    set xd [expr {$bank eq "C1" ? 86.0 : 172.0}]
    rect metal5 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$xd + 0.5}] [expr {$y + 1.0}]
    via via4 $xd $y
    rect metal4 [expr {$xd - 0.3}] [expr {$ysn - 0.3}] [expr {$xd + 0.3}] [expr {$y + 0.3}]
    via via3 $xd $ysn
    rect metal3 [expr {$xd - 0.3}] [expr {$ysn - 0.3}] [expr {$xd + 0.3}] [expr {$ysn + 0.3}]
}

# gate lanes, t3 to t0 across both banks
foreach {k y} $lane_t { horizontal metal2 $y 41.0 $gate_x($k) }
foreach {k y} $lane_tb { horizontal metal2 $y 41.0 82.0 }

# out lanes, ptap row of the NMOS, n-well of the PMOS at vdd
horizontal metal2 39.2 1.5 82.5
horizontal metal2 31.0 1.5 82.5
tap_row hvpsd hvpsc 38.0 40.0 176.0
rect nwell 38.0 27.9 88.0 37.0
tap_row hvnsd hvnsc 29.0 38.8 87.2

# ------------------------------------------------------------------------------
# Pad holds: each off pad to its bank's top plate
# ------------------------------------------------------------------------------
# C2 lanes for t3_b to t0_b under the bank
set lane_hold {3 44.65 2 45.35 1 46.05 0 46.75}

# C1: MTH to mid, gate contact below and down to the t_b lanes on Metal3
# The devices sit 95 nm low, which centres their drain columns on the strap.
# The channel lands its t_b lines on Metal3 pads over these lanes at x 55 to
# 59.5, so no gate riser may run there.
set hold {topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}
set ysh [expr {$ysn - 0.095}]
foreach {k orient cx drop} {3 0 60.5 46.0 2 h 63.71 68.0 1 h 73.71 79.0 0 0 84.79 86.0} {
    device MTH$k sg13_hv_nmos $orient $cx $ysh w 0.5 l 0.6 nf 1 {*}$hold
    set d [columns $cx 1 0.6 d $orient]
    set s [columns $cx 1 0.6 s $orient]
    strap [expr {min($d, $drop) - 0.2}] [expr {max($d, $drop) + 0.2}] $ysn $d
    rect metal1 [expr {$s - 0.13}] $ysn [expr {$s + 0.13}] 44.85
    via via1 $s 44.65
    rect metal1 [expr {$cx - 0.18}] 39.67 [expr {$cx + 0.18}] 40.0
    rect metal2 [expr {$cx - 0.25}] 39.67 [expr {$cx + 0.25}] 40.03
    via via1 $cx 39.85
    via via2 $cx 39.85
    set lane [dict get $lane_tb $k]
    vertical metal3 $cx $lane 39.85
    via via2 $cx $lane
}

# mid from the C1 base drop, above the t lanes
vertical metal3 10.0 44.45 44.75 0.6
via via2 10.0 44.65
horizontal metal2 44.65 10.0 85.28

# t_b lanes up past the t lanes
foreach {k y} $lane_tb {
    set x [expr {90.2 - $k}]
    set up [dict get $lane_hold $k]
    horizontal metal2 $y 82.0 $x
    vertical metal3 $x $y $up
    via via2 $x $y
    via via2 $x $up
}

# C2: MSH to sum, drawn as MSW
foreach {k orient cx drop} {3 0 145.29 133.75 2 h 150.41 154.75 1 h 160.71 165.25 0 0 171.79 172.0} {
    device MSH$k sg13_hv_nmos $orient $cx $ysn w 0.5 l 0.6 nf 1 {*}$mos
    set d [columns $cx 1 0.6 d $orient]
    set s [columns $cx 1 0.6 s $orient]
    rect metal1 [expr {$d - 0.15}] [expr {$ysw - 0.16}] [expr {$d + 0.15}] [expr {$ysw + 0.16}]
    strap [expr {min($d, $drop) - 0.2}] [expr {max($d, $drop) + 0.2}] $ysw $d
    rect metal1 [expr {$s - 0.13}] 38.84 [expr {$s + 0.13}] $ysn
    via via1 $s 39.0
    set lane [dict get $lane_hold $k]
    gate $cx $ysn 0.5 $lane
    horizontal metal2 $lane [expr {90.2 - $k}] $cx
}

# sum under the C2 row
via via2 92.0 39.0
horizontal metal2 39.0 92.0 172.28

# ------------------------------------------------------------------------------
# Plates to the core
# ------------------------------------------------------------------------------
# C1 base: bottom plate on out, top plate on mid
rect metal5 1.1 45.3 1.9 [expr {$base_bottom(C1) + 0.1}]
plate_drop 1.5 45.6
top_drop 10.0 45.7 [expr {$base_bottom(C1) + 2.0}]

# C2 base: bottom plate on vss, top plate on sum
rect metal5 96.1 44.6 96.9 [expr {$base_bottom(C2) + 0.1}]
plate_drop 96.5 44.9
top_drop 92.0 45.7 [expr {$base_bottom(C2) + 2.0}]

# out spine, vss and sum down the sides of the core
vertical metal3 1.5 3.5 45.05 0.6
foreach y {3.5 10.8 31.0 39.2} { via via2 1.5 $y }
vertical metal3 96.5 0.0 44.35 0.6
stack 96.5 38.0
stack 96.5 0.0
vertical metal3 92.0 28.0 44.45 0.6
via via2 92.0 28.0
vertical metal3 10.0 26.9 44.45 0.6
via via2 10.0 26.9

# ------------------------------------------------------------------------------
# NMOS row (y 3): MNS, MND, pd_n over the vss ptap row
# ------------------------------------------------------------------------------
tap_row hvpsd hvpsc 0.0 5.0 97.2
device MNS sg13_hv_nmos 0 45.0 3.0 w 2 l 2 nf 32 {*}$mos
drop [columns 45.0 32 2 s] 3.0 2 0.0
strap 1.3 83.3 3.5 [columns 45.0 32 2 d]
foreach f {0 15 31} { gate [expr {45.0 + ($f - 15.5) * 2.38}] 3.0 2 5.2 }
horizontal metal2 5.2 6.0 81.89

device MND sg13_hv_nmos 0 88.0 3.0 w 2 l 2 nf 1 {*}$mos
bridge 86.81 3.0 2
drop 89.19 3.0 2 0.0
gate 88.0 3.0 2 5.2
device pd_n sg13_hv_nmos 0 92.0 3.0 w 1 l 0.6 nf 1 {*}$mos
drop 92.49 3.0 1 0.0
via via1 91.51 3.0
rect metal2 91.36 2.8 91.66 5.45
gate 92.0 3.0 1 6.2
horizontal metal2 5.2 88.0 97.0
horizontal metal2 6.2 91.8 94.0

# ------------------------------------------------------------------------------
# NMOS follower in its isolated p-well
# ------------------------------------------------------------------------------
# nBuLay 0.4 um inside the outer edge of the n-well ring, as in the kit's isolbox
set iso {2.0 8.0 19.5 25.5}
lassign $iso ix1 iy1 ix2 iy2
rect dnwell [expr {$ix1 + 0.4}] [expr {$iy1 + 0.4}] [expr {$ix2 - 0.4}] [expr {$iy2 - 0.4}]
rect nwell $ix1 $iy1 $ix2 [expr {$iy1 + 1.5}]
rect nwell $ix1 [expr {$iy2 - 1.5}] $ix2 $iy2
rect nwell $ix1 $iy1 [expr {$ix1 + 1.5}] $iy2
rect nwell [expr {$ix2 - 1.5}] $iy1 $ix2 $iy2
tap nsd nsc [expr {$ix1 + 0.25}] [expr {$iy1 + 0.25}] [expr {$ix2 - 0.25}] [expr {$iy1 + 1.25}]
tap nsd nsc [expr {$ix1 + 0.25}] [expr {$iy2 - 1.25}] [expr {$ix2 - 0.25}] [expr {$iy2 - 0.25}]
tap nsd nsc [expr {$ix1 + 0.25}] [expr {$iy1 + 0.25}] [expr {$ix1 + 1.25}] [expr {$iy2 - 0.25}]
tap nsd nsc [expr {$ix2 - 1.25}] [expr {$iy1 + 0.25}] [expr {$ix2 - 0.25}] [expr {$iy2 - 0.25}]

# ptap at out inside the ring
tap_row hvpsd hvpsc 10.8 4.5 17.0
horizontal metal2 10.8 1.5 4.8
via via1 4.8 10.8

device MNF sg13_hv_nmos 0 10.75 17.5 w 10 l 0.6 nf 12 {*}$mos
drop [columns 10.75 12 0.6 s] 17.5 10 10.8
strap 2.5 17.0 21.5 [columns 10.75 12 0.6 d]
via via1 2.75 21.5
gate [middle 10.75 12 0.6] 17.5 10 23.4
horizontal metal2 23.4 11.24 20.5

# ------------------------------------------------------------------------------
# PMOS follower in its own n-well at ps
# ------------------------------------------------------------------------------
rect nwell 21.5 10.0 28.5 23.9
tap_row hvnsd hvnsc 11.0 22.2 27.8
device MPF sg13_hv_pmos 0 25.0 17.5 w 10 l 0.5 nf 4 {*}$mos
drop [columns 25.0 4 0.5 s] 17.5 10 11.0
strap 23.0 29.7 21.5 [columns 25.0 4 0.5 d]
via via2 29.5 21.5
vertical metal3 29.5 0.0 21.5 0.6
stack 29.5 0.0
gate [middle 25.0 4 0.5] 17.5 10 28.0
horizontal metal2 28.0 [middle 25.0 4 0.5] 92.0

# ps: MNF gate, MPF source and well, MPS drain
vertical metal3 20.5 11.0 23.4 0.6
foreach y {11.0 20.5 23.4} { via via2 20.5 $y }
horizontal metal2 11.0 20.5 22.4
via via1 22.4 11.0

# ------------------------------------------------------------------------------
# PMOS at vdd: MPS, pd_p, MPD, MPN
# ------------------------------------------------------------------------------
rect nwell 31.0 10.0 52.0 23.9
tap_row hvnsd hvnsc 11.0 31.7 51.3
device MPS sg13_hv_pmos 0 36.0 17.5 w 8 l 1 nf 4 {*}$mos
drop [columns 36.0 4 1 s] 17.5 8 11.0
strap 20.3 38.96 20.5 [columns 36.0 4 1 d]
gate [middle 36.0 4 1] 17.5 8 22.6

device pd_p sg13_hv_pmos 0 41.0 17.5 w 1 l 0.5 nf 1 {*}$mos
drop 41.44 17.5 1 11.0
via via1 40.56 17.5
rect metal2 40.41 17.3 40.71 22.85
gate 41.0 17.5 1 23.8

device MPD sg13_hv_pmos 0 44.0 17.5 w 8 l 1 nf 1 {*}$mos
bridge 43.31 17.5 8
drop 44.69 17.5 8 11.0
gate 44.0 17.5 8 22.6

device MPN sg13_hv_pmos 0 47.5 17.5 w 8 l 1 nf 1 {*}$mos
drop 48.19 17.5 8 11.0
via via1 46.81 20.0
horizontal metal2 20.0 46.81 53.0
gate 47.5 17.5 8 22.6
horizontal metal2 22.6 40.56 47.7
horizontal metal2 23.8 40.8 43.0

# nbias along Metal3 to MND, clear of the MNS gate lane
vertical metal3 53.0 8.5 20.0 0.6
via via2 53.0 20.0
horizontal metal3 8.5 53.0 89.0 0.6
vertical metal3 89.0 5.2 8.5 0.6
via via2 89.0 5.2

# vdd: ring, this well and the switch well
horizontal metal2 8.75 15.0 51.0
via via1 15.0 8.75
rect metal2 50.75 8.5 51.25 11.25
via via1 51.0 11.0
vertical metal3 39.5 11.0 29.0 0.6
stack 39.5 11.0
stack 39.5 29.0

# ------------------------------------------------------------------------------
# R1 and R2: interleaved units, a dummy at each end
# ------------------------------------------------------------------------------
# position 0 dummy, then R1 R5 R2 R6 R3 R7 R4 R8, 9 dummy
set names {dummy_l R1 R5 R2 R6 R3 R7 R4 R8 dummy_r}
set row_y 17.5
set heads 6.39
proc unit_x {m} { expr {57.0 + 2.0 * $m} }
proc head {m side} {
    expr {$side eq "top" ? $::row_y + $::heads : $::row_y - $::heads}
}
for {set m 0} {$m < 10} {incr m} {
    device [lindex $names $m] rppd 0 [unit_x $m] $row_y w 1 l 12.22 bar 0 guard 0 vias 0
}

# Metal1 stub from a head to a via1 at y
proc stub {m side y} {
    set h [head $m $side]
    set x [unit_x $m]
    rect metal1 [expr {$x - 0.25}] [expr {min($h, $y) - 0.25}] [expr {$x + 0.25}] [expr {max($h, $y) + 0.25}]
    via via1 $x $y
}

# links on Metal2 tracks: ra1 ra3 rb1 rb3 below, ra2 rb2 mid above
foreach {a b side y} {1 3 bot 10.1 5 7 bot 10.1 2 4 bot 9.1 6 8 bot 9.1
                      3 5 top 24.9 4 6 top 25.9 2 7 top 26.9} {
    stub $a $side $y
    stub $b $side $y
    horizontal metal2 $y [unit_x $a] [unit_x $b]
}

# in at R1, mid to the C1 plate, sum to the C2 plate and MPF
stub 1 top 24.9
horizontal metal2 24.9 55.3 [unit_x 1]
horizontal metal2 26.9 10.0 [unit_x 2]
stub 8 top 25.9
horizontal metal2 25.9 [unit_x 8] 77.0
vertical metal3 77.0 25.9 28.0
via via2 77.0 25.9
via via2 77.0 28.0

# dummies shorted to a ptap strip under the row
tap_row hvpsd hvpsc 7.5 55.0 77.0
foreach {m s} {0 -1 9 1} {
    set x [unit_x $m]
    foreach side {top bot} {
        set y [head $m $side]
        rect metal1 [expr {min($x, $x + $s * 0.95)}] [expr {$y - 0.16}] [expr {max($x, $x + $s * 0.95)}] [expr {$y + 0.16}]
    }
    rect metal1 [expr {min($x + $s * 0.65, $x + $s * 0.95)}] 7.5 \
        [expr {max($x + $s * 0.65, $x + $s * 0.95)}] [expr {[head $m top] + 0.16}]
}
stack 56.0 7.5
stack 56.0 0.0
vertical metal3 56.0 0.0 7.5

# ------------------------------------------------------------------------------
# Bias filters under the C2 bank: resistors, CNF, CPF
# ------------------------------------------------------------------------------
# columns 0 to 5 from nbias to nbias_f, 6 to 11 from ibias_f back to ibias
set filter_l 32.05
set filter_y 18.3
proc filter_x {j} { expr {98.0 + 2.0 * $j} }
proc filter_head {side} {
    expr {$side eq "top" ? $::filter_y + $::filter_l / 2.0 + 0.28 : $::filter_y - $::filter_l / 2.0 - 0.28}
}
for {set j 0} {$j < 12} {incr j} {
    set name [expr {$j < 6 ? "RNF[expr {$j + 1}]" : "RPF[expr {12 - $j}]"}]
    device $name rppd 0 [filter_x $j] $filter_y w 1 l $filter_l bar 0 guard 0 vias 0
}

# head pads and links
proc pad {j side} {
    set x [filter_x $j]
    set y [filter_head $side]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
foreach {a side} {0 top 2 top 4 top 7 top 9 top 1 bot 3 bot 6 bot 8 bot 10 bot} {
    set y [filter_head $side]
    rect metal1 [expr {[filter_x $a] - 0.25}] [expr {$y - 0.25}] [expr {[filter_x [expr {$a + 1}]] + 0.25}] [expr {$y + 0.25}]
}

# nbias from the MND lane
pad 0 bot
via via1 98.0 [filter_head bot]
vertical metal2 97.0 [filter_head bot] 5.2
horizontal metal2 [filter_head bot] 97.0 98.0

# nbias_f on Metal4 to the MNS gates and the CNF plate
pad 5 bot
tower [filter_x 5] [filter_head bot] 1 4
horizontal metal4 [filter_head bot] 81.0 165.0
vertical metal4 81.0 [filter_head bot] 5.2
tower 81.0 5.2 2 4

# ibias and ibias_f on Metal4 over the switch well
tower 46.0 22.6 2 4
vertical metal4 46.0 22.6 30.0
horizontal metal4 30.0 46.0 [filter_x 11]
vertical metal4 [filter_x 11] 30.0 [filter_head top]
pad 11 top
tower [filter_x 11] [filter_head top] 1 4

tower 36.69 22.6 2 4
vertical metal4 36.69 22.6 32.4
horizontal metal4 32.4 36.69 118.0
vertical metal4 [filter_x 6] 32.4 [filter_head top]
pad 6 top
tower [filter_x 6] [filter_head top] 1 4

# CPF: bottom plate on vdd, top plate on ibias_f
# x leaves 0.64 um of Metal5 to CNF's plate: both plates are wider than 10 um
# and run side by side for 21 um, where M5.f asks 0.6 um.
device CPF cap_cmim 0 137.55 20.41 w 31.62 l 31.62 wmax 40 lmax 40
rect metal6 117.0 31.4 124.0 33.4
rect via5 117.69 32.09 118.31 32.71
rect metal5 116.8 31.2 119.2 33.6
via via4 118.0 32.4
rect metal4 117.7 32.1 118.3 32.7

tower 86.5 29.0 1 4
horizontal metal4 29.0 86.5 119.8
via via4 119.8 29.0
rect metal5 119.4 28.6 121.5 29.4

# CNF: bottom plate on vss at the switch tap row, top plate on nbias_f
device CNF cap_cmim 0 165.2 26.2 w 20 l 20
rect metal5 159.6 36.7 160.4 38.9
plate_drop 160.0 38.55
stack 160.0 38.0
top_drop 165.0 [expr {[filter_head bot] + 1.0}] 18.0

# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------
pin in    metal2 55.2 24.65 56.0 25.15
pin out   metal3 1.2 12.0 1.8 26.0
pin ibias metal2 45.4 22.35 46.0 22.85
pin en    metal2 42.2 23.55 43.0 24.05
pin en_b  metal2 93.2 5.95 94.0 6.45
foreach {k y} $lane_t { pin t$k metal2 41.0 [expr {$y - 0.2}] 41.6 [expr {$y + 0.2}] }
foreach {k y} $lane_tb { pin t${k}_b metal2 41.0 [expr {$y - 0.2}] 41.6 [expr {$y + 0.2}] }
pin vdd   metal2 30.0 8.55 31.0 8.95
pin vss   metal1 5.2 -0.18 6.2 0.18

tag mid   metal3 9.8 30.0 10.2 31.0
tag sum   metal3 91.8 30.0 92.2 31.0
tag ps    metal3 20.3 14.0 20.7 15.0
tag nbias metal3 52.8 10.0 53.2 12.0
tag nbias_f metal4 140.0 1.8 142.0 2.2
tag ibias_f metal4 60.0 32.2 62.0 32.6

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write integrator.gds
quit -noprompt

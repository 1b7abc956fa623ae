# ------------------------------------------------------------------------------
# channel.tcl: the channel strip, leaves placed and wired
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] paint.tcl]

# The leaves come from their GDS files, kept as read. Their .mag files are
# not used: Magic saved some kit devices there at a coarser grid than it drew
# them, so the level shifter's 1 um NMOS reads back as 0.99 um.
gds readonly true
foreach cell {integrator differentiator output_amp bias vref_buffer test_access level_shifter} {
    gds read ../$cell.gds
}
load channel

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Orientations as Magic names them, with the matrix (a b c d) that takes a
# leaf point (x y) to (a x + b y, c x + d y) before the offset.
array set turn {0 {1 0 0 1} h {-1 0 0 1} 180 {-1 0 0 -1} 270 {0 -1 1 0} 90v {0 1 1 0}}

proc place {name cell orient x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
    set ::frame($name) [concat $::turn($orient) $x $y]
}

# channel point of a leaf point
proc at {name x y} {
    lassign $::frame($name) a b c d ox oy
    list [expr {$ox + $a * $x + $b * $y}] [expr {$oy + $c * $x + $d * $y}]
}

set pitch  200.0
set length 674.0

# Test access upside down at the input end, its logic and test-bus pins on top
place xtest test_access 180 62.0 185.0

# Integrators on their sides, vss rows facing each other across the power gap
place xint1 integrator 270 153.13 9.6
place xint2 integrator 90v 160.03 9.6

# differentiator mirrored, so that node3 leaves next to the bias column
place xdiff differentiator h 402.71 10.05

# bias over the VREF buffer, which is mirrored to take vref_raw on its right
place xbias bias 0 407.36 83.5
place xvref vref_buffer h 528.3 9.6

place xamp output_amp 0 575.56 37.25

# level shifters in a column at the far end: enable and trims below, test
# selection and fire above, out between the two groups
set shift_x 656.0
set shifters {xls_en 12.0 xls_trim0 26.0 xls_trim1 40.0 xls_trim2 54.0 xls_trim3 68.0
              xls_tsel0 150.0 xls_tsel1 164.0 xls_fire 178.0}
foreach {name y} $shifters { place $name level_shifter 0 $shift_x $y }

# ------------------------------------------------------------------------------
# Drawing in leaf coordinates
# ------------------------------------------------------------------------------
proc lrect {name layer x1 y1 x2 y2} {
    lassign [at $name $x1 $y1] ax ay
    lassign [at $name $x2 $y2] bx by
    rect $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

proc lvia {name layer x y} {
    lassign [at $name $x $y] cx cy
    via $layer $cx $cy
}

# wires of width w between two points on one axis, ends covered
proc hwire {layer y x1 x2 {w 0.25}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.25}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Metal2 line at y up to a Metal4 riser, with a Metal3 pad long enough for
# the minimum area
proc up2 {x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $x $y
}

# TopMetal1 down to Metal4 at a point
proc drop6 {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via via4 $x $y
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# ------------------------------------------------------------------------------
# Rows of the two bands
# ------------------------------------------------------------------------------
# Bottom band: logic bus on Metal2, a vss line, analog tracks on Metal3.
# Risers cross them on Metal4. The order of the bus follows the level
# shifters, so that no two of their descents cross.
set bus_y  {en_h 2.0 en_hb 2.5 t0 3.0 t0_b 3.5 t1 4.0 t1_b 4.5 t2 5.0 t2_b 5.5 t3 6.0 t3_b 6.5}
set low_shield 7.1
set track_a 7.6
set track_b 8.1
set track_c 8.6
set lift 9.0

# Top band: node tracks on Metal3, a vss line, test logic and tbus on Metal2.
# Over the differentiator, which stands taller, node3 and the shield go up.
set node_y {node1 186.4 node2 186.9 node3 187.4}
set high_shield 188.0
set node3_over 191.9
set shield_over 192.4
set top_y  {ts0 192.9 ts0_b 193.4 ts1 193.9 ts1_b 194.4 fire_h 194.9 fire_hb 195.4 tbus 195.9}
set rail_y 195.0

proc bus {net} { dict get $::bus_y $net }
proc top {net} { dict get $::top_y $net }

# ------------------------------------------------------------------------------
# Guards, shields and the vdd rail
# ------------------------------------------------------------------------------
# tap implants kept inside the cell, so that neighbours abut cleanly
foreach {y1 y2} [list 0.0 1.4 [expr {$pitch - 1.4}] $pitch] {
    rect metal1 0.0 $y1 $length $y2
    tap hvpsd hvpsc 0.35 [expr {$y1 + 0.35}] [expr {$length - 0.35}] [expr {$y2 - 0.35}]
}

# shields tied to the guards on Metal1 every hundred um or so
foreach layer {metal2 metal3} {
    hwire $layer $low_shield 100.0 645.0
    hwire $layer $high_shield 7.75 249.0
    hwire $layer $shield_over 249.0 645.0
}
vwire metal2 249.0 $high_shield $shield_over
vwire metal3 249.0 $high_shield $shield_over
foreach x {101.0 230.0 340.0 440.0 600.0} {
    vwire metal1 $x 1.0 $low_shield 0.3
    via via1 $x $low_shield
    via via2 $x $low_shield
}
foreach x {60.0 150.0 230.0} {
    vwire metal1 $x $high_shield [expr {$pitch - 1.0}] 0.3
    via via1 $x $high_shield
    via via2 $x $high_shield
}
foreach x {300.0 450.0 620.0} {
    vwire metal1 $x $shield_over [expr {$pitch - 1.0}] 0.3
    via via1 $x $shield_over
    via via2 $x $shield_over
}

# vdd rail on TopMetal1 over the top band, for the blocks that draw little
rect metal6 20.0 [expr {$rail_y - 1.0}] $length [expr {$rail_y + 1.0}]

# ------------------------------------------------------------------------------
# Integrators
# ------------------------------------------------------------------------------
# Every input enters from the bottom band on a Metal5 riser that climbs the
# integrator along its own row (leaf y), over the core, where Metal5 is free.
# Metal4 in the band up to the lift, Metal5 above it.
proc int_riser {name y x_end from} {
    lassign [at $name -0.7 $y] x
    vwire metal4 $x [expr {$from - 0.1}] [expr {$::lift + 0.1}]
    via via4 $x $::lift
    rect metal5 [expr {$x - 0.15}] [expr {$::lift - 0.15}] [expr {$x + 0.15}] [expr {$::lift + 0.15}]
    lrect $name metal5 -0.7 [expr {$y - 0.15}] [expr {$x_end + 0.2}] [expr {$y + 0.15}]
    return $x
}

# Metal5 down to a Metal2 pin at a leaf point
proc int_pin {name x y} {
    lrect $name metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lvia $name via4 $x $y
    lrect $name metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lvia $name via3 $x $y
    lrect $name metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lvia $name via2 $x $y
}

# The trim lanes lie beyond mid and its Metal3 spine, so their risers cross
# it over a vss plane on Metal4, tied to the low shield. The t risers run in
# the free rows between the lanes and step up on Metal4 to towers clear of
# the C1 bottom plates.
# net, lane, riser row, tower x
set lanes {t3_b 34.4 34.4 55.0 t2_b 35.1 35.1 56.5 t1_b 35.8 35.8 58.0 t0_b 36.5 36.5 59.5
           t3 41.9 37.5 53.0 t2 42.6 38.2 50.5 t1 43.3 38.9 49.0 t0 44.0 39.6 47.5}

foreach name {xint1 xint2} ib_track [list $track_a $track_b] in_track [list $track_a $track_c] {
    foreach {net lane row tower} $lanes {
        set x [int_riser $name $row $tower [bus $net]]
        up2 $x [bus $net]
        if {$row != $lane} {
            lrect $name metal4 [expr {$tower - 0.15}] [expr {$row - 0.15}] [expr {$tower + 0.15}] [expr {$lane + 0.2}]
            lvia $name via4 $tower $row
        } else {
            lrect $name metal4 [expr {$tower - 0.2}] [expr {$lane - 0.2}] [expr {$tower + 0.2}] [expr {$lane + 0.2}]
            lvia $name via4 $tower $lane
        }
        lvia $name via3 $tower $lane
        lrect $name metal3 [expr {$tower - 0.2}] [expr {$lane - 0.2}] [expr {$tower + 0.2}] [expr {$lane + 0.2}]
        lvia $name via2 $tower $lane
    }

    # vss plane over mid, tied down to the low shield beside the riser group
    lrect $name metal4 8.5 34.0 11.5 40.8
    lrect $name metal4 -2.65 40.3 11.5 40.8
    lvia $name via3 -2.5 40.55

    # enable lines and the input
    set x [int_riser $name 23.8 42.6 [bus en_h]]
    up2 $x [bus en_h]
    int_pin $name 42.6 23.8
    set x [int_riser $name 6.2 93.6 [bus en_hb]]
    up2 $x [bus en_hb]
    int_pin $name 93.6 6.2
    set x [int_riser $name 24.9 55.6 $in_track]
    via via3 $x $in_track
    int_pin $name 55.6 24.9

    # en passes over sum's Metal1 gate stub at leaf x 25.4, so a Metal4 patch
    # tied to the vss line at leaf x 29.5 lies between them
    lrect $name metal4 24.5 21.0 29.8 24.3
    lvia $name via3 29.5 21.3

    # ibias onto the Metal4 pad of the integrator's own tower at (46, 22.6)
    set x [int_riser $name 22.6 46.0 $ib_track]
    via via3 $x $ib_track
    lvia $name via4 46.0 22.6
}

# out tapped at the end of its spine nearest the power gap
foreach name {xint1 xint2} x {155.0 157.0} {
    lvia $name via3 1.5 4.5
    lrect $name metal4 1.3 4.3 1.7 4.7
    lassign [at $name 1.5 4.5] x0 y0
    hwire metal4 $y0 $x0 $x
}

# ------------------------------------------------------------------------------
# Integrator supplies
# ------------------------------------------------------------------------------
# The vdd line (Metal2 at leaf y 8.75) goes up to TopMetal1 along its length,
# its Metal3 pad broken round the vss line at leaf x 29.5, and the vss line
# (Metal3 at leaf x 96.5) goes up beside the core. Both leave as TopMetal1
# fingers that the two integrators share in the power gap.
foreach name {xint1 xint2} {
    foreach {x1 x2} {15.5 28.9 30.1 50.5} {
        lrect $name via2 [expr {$x1 + 0.3}] 8.65 [expr {$x2 - 0.3}] 8.85
        lrect $name metal3 $x1 8.45 $x2 9.05
        lrect $name via3 [expr {$x1 + 0.3}] 8.55 [expr {$x2 - 0.3}] 8.95
    }
    lrect $name metal4 15.5 7.5 50.5 10.0
    lrect $name via4 15.7 7.7 50.3 9.8
    lrect $name metal5 15.5 7.5 50.5 10.0
    lrect $name via5 16.0 8.0 50.0 9.5
    lrect $name metal6 15.5 -8.0 50.5 10.0

    lrect $name via3 96.4 8.0 96.6 26.0
    lrect $name metal4 95.5 7.7 97.5 26.3
    lrect $name via4 95.7 7.9 97.3 26.1
    lrect $name metal5 95.5 7.7 97.5 26.3
    lrect $name via5 95.9 8.1 97.1 25.8
    lrect $name metal6 88.0 -8.0 112.0 26.3
}

# ------------------------------------------------------------------------------
# Node lines
# ------------------------------------------------------------------------------
# node1 and node2 climb the power gap side by side to the top band; node1
# also reaches the second integrator's input along the bottom band.
hwire metal3 $track_c 154.9 185.03
via via3 155.0 $track_c
vwire metal4 155.0 [expr {$track_c - 0.1}] [expr {[dict get $node_y node1] + 0.1}]
vwire metal4 157.0 11.0 [expr {[dict get $node_y node2] + 0.1}]
foreach {net x} {node1 155.0 node2 157.0} {
    via via3 $x [dict get $node_y $net]
}

# along the top band to the test access, node2 on into the differentiator's
# in line at its switches
hwire metal3 [dict get $node_y node1] 23.49 155.1
hwire metal3 [dict get $node_y node2] 15.99 260.71

# node3 from the differentiator's out tower: over the differentiator, down
# in the gap before it to the lower track, and along to the test access. The
# shield steps up with it on the outside of the bend.
lassign [at xdiff 33.0 178.18] x3 y3
vwire metal4 $x3 $y3 [expr {$node3_over + 0.1}]
via via3 $x3 $node3_over
hwire metal3 $node3_over 249.6 531.1
vwire metal3 249.6 [dict get $node_y node3] $node3_over
hwire metal3 [dict get $node_y node3] 8.49 249.6

# node3 down the gap before output_amp and in at inp, level with its pin
lassign [at xamp -14.5 53.0] xinp yinp
via via3 531.0 $node3_over
vwire metal4 531.0 $yinp [expr {$node3_over + 0.1}]
hwire metal4 $yinp 531.0 [expr {$xinp + 0.1}]
via via3 $xinp $yinp

# ------------------------------------------------------------------------------
# Test access
# ------------------------------------------------------------------------------
# node pins on Metal3 at the top edge
foreach {net x} {node1 23.49 node2 15.99 node3 8.49} {
    vwire metal3 $x 184.8 [dict get $node_y $net]
}

# a vss drop between node3 and the test logic
vwire metal3 7.75 185.3 $high_shield

# ts and fire on Metal4 pins, tbus on Metal3
foreach {net x} {ts0 7.0 ts0_b 5.8 ts1 6.4 ts1_b 5.2 fire_h 4.6 fire_hb 4.0} {
    up2 $x [top $net]
    vwire metal4 $x 184.8 [expr {[top $net] + 0.1}]
}
via via2 3.2 [top tbus]
vwire metal3 3.2 184.8 [expr {[top tbus] + 0.1}]
hwire metal2 [top tbus] 3.1 [expr {$length - 0.125}]

# vdd from the rail on Metal4, vss from the top guard on Metal1
drop6 27.6 $rail_y
vwire metal4 27.6 184.7 $rail_y
via via3 27.6 184.8
vwire metal1 28.4 184.8 [expr {$pitch - 1.0}] 0.3
via via1 28.4 184.8
rect metal2 28.2 184.55 28.6 185.05
via via2 28.4 184.8

# qinj on TopMetal1 to the input edge, between vss strips on TopMetal1 and
# over a vss plate on Metal5, continuing the shield round Cinj
rect metal6 13.5 25.0 15.5 31.9
rect metal6 0.0 25.0 15.5 27.0
rect metal6 0.0 28.64 11.86 31.9
rect metal6 17.14 21.72 18.78 31.9
rect metal6 0.0 21.72 18.78 23.36
rect metal5 0.0 21.72 18.78 31.9
foreach {x1 y1 x2 y2} {0.5 29.06 11.44 31.4 17.56 22.14 18.36 31.4 0.5 22.14 18.36 22.94} {
    rect via5 $x1 $y1 $x2 $y2
}
tower 2.0 22.5 1 5
vwire metal1 2.0 1.0 22.5 0.3

# rest on Metal2, below the qinj shield
vwire metal2 61.0 18.0 31.9 0.3
hwire metal2 18.0 0.15 61.0 0.3

# in along the bottom band to the first integrator
hwire metal3 $track_a 0.125 128.33

# ------------------------------------------------------------------------------
# Differentiator
# ------------------------------------------------------------------------------
# Trim pins on its left edge, risers in the gap before it: the one that goes
# highest stands furthest out, so that no riser crosses another's turn.
# net, leaf y of the pin, x of the riser
set diff_trims {t1_b 89.5 250.51 t1 88.5 251.11 t0_b 77.5 251.71 t0 76.5 252.31
                t2_b 65.5 252.91 t2 64.5 253.51 t3_b 39.0 254.11 t3 38.0 254.71}
foreach {net y x} $diff_trims {
    lassign [at xdiff 146.5 $y] xp yp
    up2 $x [bus $net]
    vwire metal4 $x [expr {[bus $net] - 0.1}] $yp
    hwire metal4 $yp $x [expr {$xp + 0.1}]
    via via3 $xp $yp
    rect metal3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
    via via2 $xp $yp
}

# vref at the foot of Rd
lassign [at xdiff 31.0 0.25] xr yr
vwire metal3 $xr $track_c $yr
rect metal3 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] [expr {$yr + 0.2}]
via via2 $xr $yr

# vss rail from the bottom guard on Metal1, vdd rail from the top rail on Metal4
lassign [at xdiff 127.5 3.3] xs ys
vwire metal1 $xs 1.0 $ys 0.36
lassign [at xdiff 139.5 91.75] xd yd
drop6 $xd $rail_y
vwire metal4 $xd [expr {$yd - 0.1}] $rail_y
via via3 $xd $yd
rect metal3 [expr {$xd - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
via via2 $xd $yd
rect metal2 [expr {$xd - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
via via1 $xd $yd

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
# en and en_b on Metal2 into the left edge, from risers in the gap before it
foreach {net x y} {en_h 404.0 53.0 en_hb 404.6 52.0} {
    lassign [at xbias 0.5 $y] xp yp
    up2 $x [bus $net]
    vwire metal4 $x [expr {[bus $net] - 0.1}] [expr {$yp + 0.1}]
    via via3 $x $yp
    rect metal3 [expr {$x - 0.15}] [expr {$yp - 0.25}] [expr {$x + 0.15}] [expr {$yp + 0.25}]
    via via2 $x $yp
    hwire metal2 $yp $x $xp 0.4
}

# vss and vdd trunks at leaf x 60.5 and 61.7 up to TopMetal1 fingers that
# reach the straps over output_amp, clear of the capacitors above leaf y 56
foreach {net x y1 y2 x_end} {vss 60.5 10.0 17.5 557.5 vdd 61.7 47.5 55.0 541.56} {
    lassign [at xbias $x $y1] xp yp1
    lassign [at xbias $x $y2] xp yp2
    rect via3 [expr {$xp - 0.1}] $yp1 [expr {$xp + 0.1}] $yp2
    rect metal4 [expr {$xp - 0.3}] [expr {$yp1 - 0.2}] [expr {$xp + 0.3}] [expr {$yp2 + 0.2}]
    rect via4 [expr {$xp - 0.1}] $yp1 [expr {$xp + 0.1}] $yp2
    rect metal5 [expr {$xp - 0.5}] [expr {$yp1 - 0.2}] [expr {$xp + 0.5}] [expr {$yp2 + 0.2}]
    rect via5 [expr {$xp - 0.4}] [expr {$yp1 + 0.1}] [expr {$xp + 0.4}] [expr {$yp2 - 0.1}]
    rect metal6 [expr {$xp - 0.8}] [expr {$yp1 - 0.5}] $x_end [expr {$yp2 + 0.5}]
}

# iref from its track straight up to the pin
lassign [at xbias 20.1 47.0] xp yp
via via3 $xp $track_b
vwire metal4 $xp [expr {$track_b - 0.1}] [expr {$yp + 0.1}]
via via3 $xp $yp
rect metal3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
via via2 $xp $yp

# ib_int1 and ib_int2 down through the bias block to their tracks
foreach {x track} [list 11.0 $track_a 13.5 $track_b] {
    lassign [at xbias $x 43.0] xp yp
    via via3 $xp $yp
    vwire metal4 $xp [expr {$track - 0.1}] [expr {$yp + 0.1}]
    via via3 $xp $track
}
hwire metal3 $track_a 130.43 [expr {[lindex [at xbias 11.0 0] 0] + 0.1}]
hwire metal3 $track_b 182.53 [expr {[lindex [at xbias 13.5 0] 0] + 0.1}]

# ib_vref down into the VREF buffer's ibias pin below
lassign [at xbias 53.0 43.0] xp yp
lassign [at xvref 68.9 68.5] xv yv
via via3 $xp $yp
vwire metal4 $xp $yv [expr {$yp + 0.1}]
hwire metal4 $yv [expr {$xv - 0.1}] $xp
via via3 $xv $yv
rect metal3 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
via via2 $xv $yv

# ib_ota across the bias block on Metal4 above ib_vref's tap, over the gap on
# Metal2 under node3, into output_amp's ibias line
lassign [at xbias 42.5 46.0] xp yp
lassign [at xamp -38.0 89.5] xo yo
via via3 $xp $yp
hwire metal4 $yp [expr {$xp - 0.1}] 525.6
up2 525.5 $yp
hwire metal2 $yp 525.5 529.5 0.3
vwire metal2 529.5 $yo $yp 0.3
hwire metal2 $yo 529.5 $xo 0.3

# vref_raw from its pin away from the bypass lines, down the block's right
# side into the buffer's in line
lassign [at xbias 83.0 60.0] xp yp
lassign [at xvref 1.0 60.4] xv yv
via via3 $xp $yp
hwire metal4 $yp [expr {$xp - 0.1}] $xv
vwire metal4 $xv [expr {$yv - 0.1}] $yp
via via3 $xv $yv

# ------------------------------------------------------------------------------
# VREF buffer
# ------------------------------------------------------------------------------
# inn tied to out, which goes down to its track
lassign [at xvref 26.0 50.4] xo yo
lassign [at xvref 2.0 50.4] xi yi
via via3 $xo $yo
via via3 $xi $yi
hwire metal4 $yo [expr {$xo - 0.1}] [expr {$xi + 0.1}]
lassign [at xvref 26.0 35.4] xo yo
via via3 $xo $yo
vwire metal4 $xo [expr {$track_c - 0.1}] [expr {$yo + 0.1}]
via via3 $xo $track_c
hwire metal3 $track_c [lindex [at xdiff 31.0 0] 0] 538.46

# en and en_b into the left edge
foreach {net x y} {en_h 457.4 55.5 en_hb 458.0 6.5} {
    lassign [at xvref 69.4 $y] xp yp
    up2 $x [bus $net]
    vwire metal4 $x [expr {[bus $net] - 0.1}] $yp
    hwire metal4 $yp $x [expr {$xp + 0.1}]
    via via3 $xp $yp
    rect metal3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
    via via2 $xp $yp
}

# ------------------------------------------------------------------------------
# Output amplifier
# ------------------------------------------------------------------------------
# vref at Rg's pin, en_b from the gap before it
lassign [at xamp -37.1 -27.0] xp yp
vwire metal3 $xp $track_c $yp
rect metal3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
via via2 $xp $yp
lassign [at xamp -36.5 29.0] xp yp
up2 532.0 [bus en_hb]
vwire metal4 532.0 [expr {[bus en_hb] - 0.1}] $yp
hwire metal4 $yp 532.0 [expr {$xp + 0.1}]
via via3 $xp $yp

# inn to fb down the right of the core and back under it, clear of node3
lassign [at xamp 14.5 52.0] x1 y1
lassign [at xamp 14.5 -13.5] x2 y2
lassign [at xamp -33.5 -14.5] x3 y3
via via3 $x1 $y1
vwire metal4 $x1 $y2 [expr {$y1 + 0.1}]
hwire metal4 $y2 $x3 $x1
vwire metal4 $x3 [expr {$y3 - 0.1}] $y2
via via3 $x3 $y3

# out at the far edge
lassign [at xamp 70.0 62.75] xp yp
via via3 $xp $yp
hwire metal4 $yp [expr {$xp - 0.1}] [expr {$length - 0.125}]

# ------------------------------------------------------------------------------
# Level shifters
# ------------------------------------------------------------------------------
# Each input comes in from the far edge on Metal4 over its cell. Outputs
# leave on the left: the lower group's fall to the bus, the upper group's
# rise to the top band, each group's descents ordered so that none crosses
# another. Each cell's vss row goes right to a Metal1 spine, its vdd tap to a
# Metal2 spine beside it, its dvdd tap left to a Metal2 spine in the gap.
# cell, out, out_b, x of their descents
set shift_nets {xls_en en_h en_hb 654.4 653.8 xls_trim0 t0 t0_b 653.2 652.6
                xls_trim1 t1 t1_b 652.0 651.4 xls_trim2 t2 t2_b 650.8 650.2
                xls_trim3 t3 t3_b 649.6 649.0 xls_tsel0 ts0 ts0_b 649.0 649.6
                xls_tsel1 ts1 ts1_b 650.2 650.8 xls_fire fire_h fire_hb 651.4 652.0}
foreach {name out out_b x_out x_out_b} $shift_nets {
    dict set descent $out $x_out
    dict set descent $out_b $x_out_b

    lassign [at $name 2.3 10.5] xi yi
    via via3 $xi $yi
    hwire metal4 $yi [expr {$xi - 0.1}] [expr {$length - 0.125}]

    foreach net [list $out $out_b] x [list $x_out $x_out_b] lx {13.79 5.35} ly {3.0 5.0} {
        lassign [at $name $lx $ly] xo yo
        via via3 $xo $yo
        hwire metal4 $yo $x [expr {$xo + 0.1}]
        if {[dict exists $bus_y $net]} {
            up2 $x [bus $net]
            vwire metal4 $x [expr {[bus $net] - 0.1}] $yo
        } else {
            up2 $x [top $net]
            vwire metal4 $x $yo [expr {[top $net] + 0.1}]
        }
    }

    lrect $name metal1 14.0 -0.18 15.6 0.18
    lvia $name via1 13.3 8.5
    lrect $name metal2 13.1 8.35 16.9 8.65
    lrect $name metal1 -0.9 8.32 1.2 8.68
    lvia $name via1 -0.7 8.5
}
vwire metal1 671.3 1.0 191.2 0.6
vwire metal2 672.65 12.0 $rail_y 0.5
tower 672.65 $rail_y 2 6
vwire metal2 655.3 12.0 191.2 0.5

# en_h to output_amp's en line, up the far side of the column on Metal5
lassign [at xls_en 13.79 8.0] xo yo
lassign [at xamp 33.0 90.5] xp yp
via via3 $xo $yo
hwire metal4 $yo [expr {$xo - 0.1}] 671.4
via via4 671.3 $yo
rect metal5 671.1 [expr {$yo - 0.2}] 671.5 [expr {$yo + 0.2}]
vwire metal5 671.3 $yo $yp 0.3
via via4 671.3 $yp
rect metal5 671.1 [expr {$yp - 0.2}] 671.5 [expr {$yp + 0.2}]
hwire metal4 $yp [expr {$xp - 0.1}] 671.4
via via3 $xp $yp
rect metal3 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
via via2 $xp $yp

# ------------------------------------------------------------------------------
# Bus and top lines
# ------------------------------------------------------------------------------
# from the first integrator's riser to the level shifter's descent
foreach {net row} {t3_b 34.4 t2_b 35.1 t1_b 35.8 t0_b 36.5 t3 37.5 t2 38.2 t1 38.9 t0 39.6
                   en_h 23.8 en_hb 6.2} {
    set x1 [lindex [at xint1 -0.7 $row] 0]
    hwire metal2 [bus $net] [expr {$x1 - 0.1}] [expr {[dict get $descent $net] + 0.1}]
}
foreach {net x} {ts0 7.0 ts0_b 5.8 ts1 6.4 ts1_b 5.2 fire_h 4.6 fire_hb 4.0} {
    hwire metal2 [top $net] [expr {$x - 0.1}] [expr {[dict get $descent $net] + 0.1}]
}

# iref's track from the far edge
hwire metal3 $track_b [expr {[lindex [at xbias 20.1 0] 0] - 0.1}] [expr {$length - 0.125}]

# ------------------------------------------------------------------------------
# Supply straps
# ------------------------------------------------------------------------------
# vdd and vss on TopMetal2 across the whole pitch: 11 um of each over the
# integrators' power gap and 11 um of each over output_amp's left side, 22 um a
# rail in all, dvdd over the level shifters. In an array of sixteen channels
# fed at both ends, the busier pair carries 18.9 mA (output_amp, the VREF
# buffer and bias), which at 11 mOhm/sq over 3200 um drops 7.6 mV mid-array.
#
# From a strap to a block, at the kit's 9 Ohm per Via1 to Via4 cut, 2.2 and
# 1.1 Ohm per TopVia1 and TopVia2 cut and 18 mOhm/sq of TopMetal1, the worst
# path is the VREF buffer's vdd: 32 Via3, 112 Via4, 30 TopVia1 and 30 TopVia2
# cuts and 5.6 squares of finger, 0.57 Ohm. That is 0.3 mV at its 494 uA and
# 1.1 mV if the channel's whole 2 mA came that way. Bias, fed alike through
# smaller stacks, sees 1.5 Ohm at 42 uA.
set straps {vdd 151.08 162.08 vss 167.08 178.08 vdd 530.56 541.56 vss 546.56 557.56
            dvdd 652.9 656.9}
foreach {net x1 x2} $straps {
    rect metal7 $x1 0.0 $x2 $pitch
}

# TopVia2 wherever a finger, the rail or a tower meets its strap. Magic fills
# each area with cuts 0.5 um inside its edge, so an area under 1.9 um wide
# gets none.
foreach {x1 y1 x2 y2} {151.08 25.1 162.08 60.1 167.08 97.6 178.08 121.6 530.56 103.55 541.56 119.55
                       530.56 52.6 541.56 66.2 546.56 10.8 557.5 35.4 550.86 35.4 553.26 71.05
                       546.56 93.0 557.5 101.5 530.56 130.5 541.56 139.0} {
    rect via6 $x1 $y1 $x2 $y2
}
foreach {x1 x2} {151.08 162.08 530.56 541.56} {
    rect via6 $x1 [expr {$rail_y - 1.0}] $x2 [expr {$rail_y + 1.0}]
}

# dvdd spine up to its strap between the two groups of level shifters
tower 655.3 120.0 2 6
rect via6 654.3 119.0 656.3 121.0

# guards up to the vss straps at both ends of the pitch
foreach x {172.6 552.0} {
    foreach y [list 1.0 [expr {$pitch - 1.0}]] {
        tower $x $y 1 6
        rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
}

# output_amp's vdd line at leaf x -25.5 out to a finger under the vdd strap,
# its vss line at leaf x -23.5 straight under the vss strap
lassign [at xamp -26.0 66.5] x1 y1
lassign [at xamp -25.0 82.1] x2 y2
rect via3 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
rect metal4 $x1 [expr {$y1 - 0.2}] [expr {$x2 + 0.15}] [expr {$y2 + 0.2}]
rect via4 [expr {$x1 + 0.1}] $y1 [expr {$x2 + 0.05}] $y2
rect metal5 [expr {$x1 - 1.4}] [expr {$y1 - 0.2}] [expr {$x2 + 0.4}] [expr {$y2 + 0.2}]
rect via5 [expr {$x1 - 1.1}] [expr {$y1 + 0.3}] [expr {$x2 + 0.1}] [expr {$y2 - 0.3}]
rect metal6 530.56 [expr {$y1 - 0.2}] [expr {$x2 + 0.6}] [expr {$y2 + 0.2}]

lassign [at xamp -24.0 -11.5] x1 y1
lassign [at xamp -23.0 33.6] x2 y2
rect via3 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
rect metal4 [expr {$x1 - 0.1}] [expr {$y1 - 0.2}] [expr {$x2 + 0.1}] [expr {$y2 + 0.2}]
rect via4 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
rect metal5 [expr {$x1 - 0.4}] [expr {$y1 - 0.2}] [expr {$x2 + 0.4}] [expr {$y2 + 0.2}]
rect via5 [expr {$x1 - 0.1}] [expr {$y1 + 0.3}] [expr {$x2 + 0.1}] [expr {$y2 - 0.3}]
rect metal6 [expr {$x1 - 0.7}] [expr {$y1 - 0.2}] [expr {$x2 + 0.7}] [expr {$y2 + 0.2}]

# the VREF buffer's vdd line at its left edge and its vss line, both out on
# TopMetal1
lassign [at xvref 68.5 43.2] xv y1
lassign [at xvref 68.5 56.4] xv y2
rect via3 [expr {$xv - 0.1}] $y1 [expr {$xv + 0.1}] $y2
rect metal4 [expr {$xv - 0.2}] [expr {$y1 - 0.2}] [expr {$xv + 1.8}] [expr {$y2 + 0.2}]
rect via4 [expr {$xv - 0.1}] $y1 [expr {$xv + 1.6}] $y2
rect metal5 [expr {$xv - 0.6}] [expr {$y1 - 0.2}] [expr {$xv + 1.8}] [expr {$y2 + 0.2}]
rect via5 [expr {$xv - 0.3}] [expr {$y1 + 0.3}] [expr {$xv + 1.5}] [expr {$y2 - 0.3}]
rect metal6 [expr {$xv - 0.8}] [expr {$y1 - 0.2}] 541.56 [expr {$y2 + 0.2}]

lassign [at xvref 25.0 1.4] xv y1
lassign [at xvref 25.0 25.6] xv y2
rect via3 [expr {$xv - 0.1}] $y1 [expr {$xv + 0.1}] $y2
rect metal4 [expr {$xv - 0.3}] [expr {$y1 - 0.2}] [expr {$xv + 0.3}] [expr {$y2 + 0.2}]
rect via4 [expr {$xv - 0.1}] $y1 [expr {$xv + 0.1}] $y2
rect metal5 [expr {$xv - 0.5}] [expr {$y1 - 0.2}] [expr {$xv + 0.9}] [expr {$y2 + 0.2}]
rect via5 [expr {$xv - 0.2}] [expr {$y1 + 0.3}] [expr {$xv + 0.6}] [expr {$y2 - 0.3}]
rect metal6 [expr {$xv - 0.7}] [expr {$y1 - 0.2}] 557.5 [expr {$y2 + 0.2}]

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------
pin in    metal3 0.0 [expr {$track_a - 0.125}] 0.5 [expr {$track_a + 0.125}]
pin out   metal4 [expr {$length - 0.5}] 99.875 $length 100.125
pin qinj  metal6 0.0 25.0 0.5 27.0
pin rest  metal2 0.0 17.85 0.5 18.15
pin tbus  metal2 [expr {$length - 0.5}] [expr {[top tbus] - 0.125}] $length [expr {[top tbus] + 0.125}]
pin iref  metal3 [expr {$length - 0.5}] [expr {$track_b - 0.125}] $length [expr {$track_b + 0.125}]
foreach {port name} {en xls_en trim0 xls_trim0 trim1 xls_trim1 trim2 xls_trim2 trim3 xls_trim3
                     tsel0 xls_tsel0 tsel1 xls_tsel1 fire xls_fire} {
    set y [lindex [at $name 0 10.5] 1]
    pin $port metal4 [expr {$length - 0.5}] [expr {$y - 0.125}] $length [expr {$y + 0.125}]
}
pin vdd  metal7 152.0 99.0 161.0 101.0
pin dvdd metal7 653.4 99.0 656.4 101.0
pin vss  metal7 168.0 99.0 177.0 101.0

tag node1    metal4 154.875 100.0 155.125 101.0
tag node2    metal4 156.875 100.0 157.125 101.0
tag node3    metal3 450.0 [expr {$node3_over - 0.125}] 451.0 [expr {$node3_over + 0.125}]
tag vref     metal3 440.0 [expr {$track_c - 0.125}] 441.0 [expr {$track_c + 0.125}]
tag vref_raw metal4 510.0 143.375 511.0 143.625
tag fire_h   metal2 300.0 [expr {[top fire_h] - 0.125}] 301.0 [expr {[top fire_h] + 0.125}]
foreach net {t0 t1 t2 t3} {
    tag $net metal2 300.0 [expr {[bus $net] - 0.125}] 301.0 [expr {[bus $net] + 0.125}]
}

# bias's bypass line, drawn over again here to carry its name up
lassign [at xbias 76.0 62.3] x1 y1
lassign [at xbias 77.0 62.7] x2 y2
rect metal2 $x1 $y1 $x2 $y2
tag bypass metal2 $x1 $y1 $x2 $y2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
save channel
gds write channel.gds
quit -noprompt

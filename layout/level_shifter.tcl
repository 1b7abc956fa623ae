# ------------------------------------------------------------------------------
# level_shifter.tcl: layout of the dvdd to vdd level shifter
# ------------------------------------------------------------------------------
load level_shifter

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# drain column at x up to a Metal3 track 0.35 um to one side (-1 left, 1 right)
proc riser {x y side} {
    set track [expr {$x + 0.35 * $side}]
    rect metal2 [expr {min($x, $track) - 0.2}] [expr {$y - 0.18}] [expr {max($x, $track) + 0.2}] [expr {$y + 0.18}]
    via via1 $x $y
    via via2 $track $y
    return $track
}

# ------------------------------------------------------------------------------
# Devices: PMOS row over the NMOS row, drains of each pair on one x
# ------------------------------------------------------------------------------
# Columns from the left: input inverter, out_b, na, nb, out. Each output
# inverter sits beside the node that drives it, because nb is charged only by
# the weak MP2 and its wiring sets the falling delay.
# PMOS, NMOS, orientation, x of their drains, PMOS w and l, NMOS w
set stages {
    MP1 MN1 0  1.2  2   0.5 1
    MP4 MN4 0  5.7  2   0.5 1
    MP3 MN3 0  8.0  0.5 1   4
    MP2 MN2 h 11.69 0.5 1   4
    MP5 MN5 h 13.44 2   0.5 1
}
set n_base 1.0
set p_base 9.5
foreach {pmos nmos orient drain wp lp wn} $stages {
    set side [expr {$orient eq "h" ? 1 : -1}]
    set px($pmos) [expr {$drain - $side * ($lp + 0.38) / 2.0}]
    set nx($nmos) [expr {$drain - $side * 0.49}]
    set py($pmos) [expr {$p_base + $wp / 2.0}]
    set ny($nmos) [expr {$n_base + $wn / 2.0}]
    set pw($pmos) $wp
    set nw($nmos) $wn
    device $pmos sg13_hv_pmos $orient $px($pmos) $py($pmos) w $wp l $lp nf 1 {*}$mos
    device $nmos sg13_hv_nmos $orient $nx($nmos) $ny($nmos) w $wn l 0.6 nf 1 {*}$mos
    drop [columns $px($pmos) 1 $lp s $orient] $py($pmos) $wp 8.5
    drop [columns $nx($nmos) 1 0.6 s $orient] $ny($nmos) $wn 0.0

    # drains joined on a Metal3 track beside them, from the top of a 4 um NMOS
    set track($pmos) [riser $drain 9.65 $side]
    riser $drain [expr {$wn > 1 ? 4.4 : 1.4}] $side
    vertical metal3 $track($pmos) [expr {$wn > 1 ? 4.4 : 1.4}] 9.65
}

# ------------------------------------------------------------------------------
# Wells and taps
# ------------------------------------------------------------------------------
# The dvdd well of MP1 keeps the 1.8 um of NW.b1 from the vdd well.
tap_row hvpsd hvpsc 0.0 0.5 14.3
rect nwell 0.35 7.7 2.95 12.1
tap_row hvnsd hvnsc 8.5 1.0 2.3
rect nwell 4.8 7.7 14.35 12.1
tap_row hvnsd hvnsc 8.5 5.45 13.7

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
foreach {nmos y} {MN1 6.0 MN2 6.0 MN3 6.8 MN4 5.2 MN5 5.2} {
    gate $nx($nmos) $ny($nmos) $nw($nmos) $y
}
foreach {pmos y} {MP1 12.0 MP2 12.8 MP3 12.0 MP4 12.8 MP5 12.0} {
    gate $px($pmos) $py($pmos) $pw($pmos) $y
}

# in: MN1 and MN2, up to MP1
horizontal metal2 6.0 $nx(MN1) $nx(MN2) 0.5
horizontal metal2 12.0 $px(MP1) 2.3 0.5
vertical metal3 2.3 6.0 12.0
via via2 2.3 6.0
via via2 2.3 12.0

# in_b: MP1 and MN1 drains to MN3
horizontal metal2 6.8 $track(MP1) $nx(MN3) 0.5
via via2 $track(MP1) 6.8

# na: MP3 and MN3 drains to MN4, MP4 and MP2
horizontal metal2 5.2 $nx(MN4) $track(MP3) 0.5
horizontal metal2 12.8 $px(MP4) $px(MP2) 0.5
vertical metal3 $track(MP3) 4.4 12.8
via via2 $track(MP3) 5.2
via via2 $track(MP3) 12.8

# nb: MP2 and MN2 drains to MN5, MP5 and MP3
horizontal metal2 5.2 $track(MP2) $nx(MN5) 0.5
horizontal metal2 12.0 $px(MP3) $px(MP5) 0.5
vertical metal3 $track(MP2) 4.4 12.0
via via2 $track(MP2) 5.2
via via2 $track(MP2) 12.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin in    metal3 2.1 7.5 2.5 11.0
pin out   metal3 [expr {$track(MP5) - 0.2}] 3.0 [expr {$track(MP5) + 0.2}] 8.0
pin out_b metal3 [expr {$track(MP4) - 0.2}] 3.0 [expr {$track(MP4) + 0.2}] 8.0
pin dvdd  metal1 1.0 8.32 2.3 8.68
pin vdd   metal1 5.45 8.32 13.7 8.68
pin vss   metal1 0.5 -0.18 14.3 0.18

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write level_shifter.gds
quit -noprompt

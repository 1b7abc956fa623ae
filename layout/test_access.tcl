# ------------------------------------------------------------------------------
# test_access.tcl: layout of Cinj, its drive and the test bus
# ------------------------------------------------------------------------------
load test_access

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The hold resistor fills the left of the cell. Beside it, from the bottom: the
# pass gates, the decoder, the break-before-make row, c_hold, the switches and
# Cinj in its shield. vss and vdd run up the gap between on Metal3.
set pitch   2.5
set first   37.5
set tg_y    1.0
set dec_y   7.6
set bbm_y   95.0
set sw_y    131.0
set vss_x   33.6
set vdd_x   34.4
set hold_x  32.85

proc column {k} { expr {$::first + $::pitch * ($k - 1)} }

# ------------------------------------------------------------------------------
# Logic rows
# ------------------------------------------------------------------------------
# A row has its ptap at y, the NMOS above it and the PMOS above a gap of five
# Metal3 lanes. The PMOS has its gate contact at the bottom, so that one Metal1
# strip joins both gates, and sits 50 nm left so that both drains line up.
proc lane_y {row k} { expr {$row + 2.5 + 0.6 * ($k - 1)} }

proc lane {row k x1 x2} {
    set y [lane_y $row $k]
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# gate strip of the column at x up to lane k
proc gate_tap {row k x} {
    set y [lane_y $row $k]
    set x [expr {$x + 0.05}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

# drain line of the column at x onto lane k
proc out_tap {row k x} { via via2 [expr {$x - 0.49}] [lane_y $row $k] }

proc pair {nmos pmos row x} {
    device $nmos sg13_hv_nmos 0 $x [expr {$row + 1.495}] w 1 l 0.6 nf 1 {*}$::mos
    device $pmos sg13_hv_pmos 0 [expr {$x - 0.05}] [expr {$row + 6.505}] w 2 l 0.5 nf 1 \
        {*}$::mos topc 0 botc 1
    rect metal1 [expr {$x - 0.1}] [expr {$row + 2.04}] [expr {$x + 0.2}] [expr {$row + 5.46}]
}

# drain line on the left column from the NMOS to the PMOS, y1 and y2 stretch it
proc drain {row x {y1 {}} {y2 {}}} {
    set xd [expr {$x - 0.49}]
    set lo [expr {$y1 eq "" ? $row + 1.4 : $y1}]
    set hi [expr {$y2 eq "" ? $row + 6.6 : $y2}]
    rect metal2 [expr {$xd - 0.13}] [expr {$lo - 0.15}] [expr {$xd + 0.13}] [expr {$hi + 0.15}]
    via via1 $xd [expr {$row + 1.4}]
    via via1 $xd [expr {$row + 6.6}]
}

# NMOS source column at x down to the ptap, PMOS one up to the ntap
proc to_vss {row x} { drop [list $x] [expr {$row + 1.495}] 1 $row }
proc to_vdd {row x} {
    rect metal1 [expr {$x - 0.13}] [expr {$row + 7.4}] [expr {$x + 0.13}] [expr {$row + 8.6}]
}

# Metal4 input from the bottom edge onto a lane at x
proc riser {row k x} {
    set y [lane_y $row $k]
    rect metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via3 $x $y
}

proc inverter {nmos pmos row x} {
    pair $nmos $pmos $row $x
    to_vss $row [expr {$x + 0.49}]
    to_vdd $row [expr {$x + 0.39}]
}

# NOR2: gate b in the left column next to the output, gate a (the PMOS at vdd)
# in the right column
proc nor2 {nmos_b pmos_b nmos_a pmos_a row x} {
    set xa $x
    set xb [expr {$x + $::pitch}]
    pair $nmos_b $pmos_b $row $xa
    pair $nmos_a $pmos_a $row $xb
    to_vss $row [expr {$xa + 0.49}]
    to_vss $row [expr {$xb - 0.49}]
    to_vdd $row [expr {$xb + 0.39}]

    # second NMOS drain to the output, PMOS in series
    via via1 [expr {$xb + 0.49}] [expr {$row + 1.4}]
    rect metal2 [expr {$xa - 0.62}] [expr {$row + 1.27}] [expr {$xb + 0.65}] [expr {$row + 1.53}]
    rect metal1 [expr {$xa + 0.26}] [expr {$row + 6.47}] [expr {$xb - 0.36}] [expr {$row + 6.73}]
}

# taps and well of a row from x1 to x2
proc row_taps {row x1 x2} {
    tap_row hvpsd hvpsc $row $x1 $x2
    rect nwell [expr {$x1 - 0.2}] [expr {$row + 4.9}] [expr {$x2 + 0.5}] [expr {$row + 9.4}]
    tap_row hvnsd hvnsc [expr {$row + 8.5}] [expr {$x1 + 0.5}] [expr {$x2 - 0.2}]
    spine_tap $::vss_x $row $x1
    spine_tap $::vdd_x [expr {$row + 8.5}] [expr {$x1 + 0.5}]
}

# tap strip at y out to a spine at x
proc spine_tap {x y from} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] $from [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via1 $x $y
    via via2 $x $y
}

# ------------------------------------------------------------------------------
# Decoder: NOR and inverter for each selection
# ------------------------------------------------------------------------------
nor2     MDN1B MDP1B MDN1A MDP1A $dec_y [column 1]
inverter MIN1  MIP1              $dec_y [column 3]
nor2     MDN2B MDP2B MDN2A MDP2A $dec_y [column 4]
inverter MIN2  MIP2              $dec_y [column 6]
nor2     MDN3B MDP3B MDN3A MDP3A $dec_y [column 7]
inverter MIN3  MIP3              $dec_y [column 9]
row_taps $dec_y 35.8 58.4

# sel and sel_b run straight down to the pass gates
foreach k {1 3 4 6 7 9} { drain $dec_y [column $k] 6.6 }

# lanes: 1 sel to the inverters, 2 ts0_b, 3 ts1_b, 4 ts1, 5 ts0
foreach {a b} {1 3 4 6 7 9} {
    lane $dec_y 1 [expr {[column $a] - 0.49}] [expr {[column $b] + 0.05}]
    out_tap $dec_y 1 [column $a]
    gate_tap $dec_y 1 [column $b]
}
foreach {k ks} {2 {2 8} 3 {4 7} 4 {1} 5 {5}} {
    foreach c $ks { gate_tap $dec_y $k [column $c] }
}

# ts inputs: name, x of the riser, lane, first column on the lane
set inputs {ts0 55.0 5 5 ts1 55.6 4 1 ts0_b 56.2 2 2 ts1_b 56.8 3 4}
foreach {name x k c} $inputs {
    lane $dec_y $k [expr {[column $c] + 0.05}] $x
    riser $dec_y $k $x
}

# ------------------------------------------------------------------------------
# Test-bus pass gates below the decoder, each under its own sel and sel_b
# ------------------------------------------------------------------------------
# NMOS and PMOS side by side, gates up; each PMOS in a well of its own
set tg_cy [expr {$tg_y + 3.695}]
foreach k {1 2 3} nmos {MBN1 MBN2 MBN3} pmos {MBP1 MBP2 MBP3} {
    set xn [expr {[column [expr {3 * $k - 2}]] - 0.49}]
    set xp [expr {[column [expr {3 * $k}]] - 0.49}]
    set tg_n($k) $xn
    device $nmos sg13_hv_nmos 0 $xn $tg_cy w 2 l 0.6 nf 1 {*}$mos
    device $pmos sg13_hv_pmos 0 $xp $tg_cy w 2 l 0.5 nf 1 {*}$mos
    gate $xn $tg_cy 2 6.6
    gate $xp $tg_cy 2 6.6

    rect nwell [expr {$xp - 1.21}] [expr {$tg_y + 0.9}] [expr {$xp + 1.21}] [expr {$tg_y + 5.4}]
    tap hvnsd hvnsc [expr {$xp - 0.59}] [expr {$tg_y + 1.52}] [expr {$xp + 0.59}] [expr {$tg_y + 1.88}]
    via via1 $xp [expr {$tg_y + 1.7}]

    # node on the left columns, tbus on the right
    set y [expr {$tg_y + 4.1}]
    foreach x [list [expr {$xn - 0.49}] [expr {$xp - 0.44}]] { via via1 $x $y }
    rect metal2 [expr {$xn - 0.65}] [expr {$y - 0.13}] [expr {$xp - 0.28}] [expr {$y + 0.13}]
    set y [expr {$tg_y + 3.1}]
    foreach x [list [expr {$xn + 0.49}] [expr {$xp + 0.44}]] { via via1 $x $y }

    # node down to the bottom edge
    set x [expr {$xn + 1.5}]
    via via2 $x [expr {$tg_y + 4.1}]
    rect metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] [expr {$tg_y + 4.3}]
}
rect metal2 [expr {$tg_n(1) + 0.33}] [expr {$tg_y + 2.97}] 59.0 [expr {$tg_y + 3.23}]
via via2 58.8 [expr {$tg_y + 3.1}]
rect metal3 58.6 0.0 59.0 [expr {$tg_y + 3.3}]

# ptap under the NMOS, vdd rail to the wells
tap_row hvpsd hvpsc $tg_y 35.6 58.6
spine_tap $vss_x $tg_y 35.6
rect metal2 [expr {$vdd_x - 0.15}] [expr {$tg_y + 1.55}] 57.2 [expr {$tg_y + 1.85}]
via via2 $vdd_x [expr {$tg_y + 1.7}]

# ------------------------------------------------------------------------------
# Break-before-make row: NOR and two inverters for conn, the same for dis
# ------------------------------------------------------------------------------
nor2     MNCN2 MNCP2 MNCN1 MNCP1 $bbm_y [column 1]
inverter MCBN  MCBP              $bbm_y [column 3]
inverter MCON  MCOP              $bbm_y [column 4]
nor2     MNDN2 MNDP2 MNDN1 MNDP1 $bbm_y [column 5]
inverter MDBN  MDBP              $bbm_y [column 7]
inverter MDON  MDOP              $bbm_y [column 8]
row_taps $bbm_y 35.8 56.4

# conn_b, conn and dis carry on up to the switches
set gate_y [expr {$sw_y - 2.8}]
foreach k {1 5 7} { drain $bbm_y [column $k] }
foreach k {3 4 8} { drain $bbm_y [column $k] {} $gate_y }

# lanes: 1 nor_c and dis_b, 2 conn_b and nor_d, 3 conn and fire_b, 4 dis, 5 fire
foreach {k from to} {1 1 3 1 7 8 2 3 4 2 5 7 3 4 5 4 8 1} {
    lane $bbm_y $k [expr {[column $from] - 0.49}] [expr {[column $to] + 0.05}]
    out_tap $bbm_y $k [column $from]
    gate_tap $bbm_y $k [column $to]
}
foreach {name x k c} {fire 57.4 5 2 fire_b 58.0 3 6} {
    gate_tap $bbm_y $k [column $c]
    lane $bbm_y $k [expr {[column $c] + 0.05}] $x
    riser $bbm_y $k $x
    lappend inputs $name $x $k $c
}

# ------------------------------------------------------------------------------
# Drive switches below Cinj, gates down to conn_b, conn and dis
# ------------------------------------------------------------------------------
set xp [expr {[column 3] - 0.49}]
set xn [expr {[column 4] - 0.49}]
set xd [expr {[column 8] - 0.49}]
device MINJP sg13_hv_pmos 0 $xp $sw_y w 4 l 0.5 nf 1 {*}$mos topc 0 botc 1
device MINJN sg13_hv_nmos 0 $xn $sw_y w 4 l 0.6 nf 1 {*}$mos topc 0 botc 1
device MDIS  sg13_hv_nmos 0 $xd $sw_y w 4 l 0.6 nf 1 {*}$mos topc 0 botc 1
foreach x [list $xp $xn $xd] {
    rect metal1 [expr {$x - 0.25}] [expr {$gate_y - 0.25}] [expr {$x + 0.25}] [expr {$sw_y - 2.045}]
    via via1 $x $gate_y
}

# hold on the outer columns of MINJP and MINJN, drive on the inner ones and MDIS
set y [expr {$sw_y - 0.8}]
foreach x [list [expr {$xp - 0.44}] [expr {$xn + 0.49}]] { via via1 $x $y }
rect metal2 [expr {$hold_x - 0.15}] [expr {$y - 0.13}] [expr {$xn + 0.65}] [expr {$y + 0.13}]
set y [expr {$sw_y + 1.2}]
foreach x [list [expr {$xp + 0.44}] [expr {$xn - 0.49}] [expr {$xd - 0.49}]] { via via1 $x $y }
rect metal2 [expr {$xp + 0.28}] [expr {$y - 0.13}] [expr {$xd - 0.33}] [expr {$y + 0.13}]

# drive up to the bottom plate of Cinj
tower 48.0 $y 2 4
rect metal4 47.7 [expr {$y - 0.3}] 48.3 139.3
via via4 48.0 139.0

# MINJP well and ntap, ptap of MINJN and MDIS above them, which reaches the
# vss line on Metal2 above the ntap's own way out
set y [expr {$sw_y + 2.975}]
rect nwell [expr {$xp - 1.21}] [expr {$sw_y - 2.525}] [expr {$xp + 1.21}] [expr {$sw_y + 3.8}]
tap hvnsd hvnsc [expr {$xp - 0.59}] [expr {$y - 0.18}] [expr {$xp + 0.59}] [expr {$y + 0.18}]
spine_tap $vdd_x $y [expr {$xp - 0.59}]
tap hvpsd hvpsc [expr {$xp + 1.83}] [expr {$y - 0.18}] [expr {$xd + 1.1}] [expr {$y + 0.18}]
rect metal1 [expr {$xd + 0.36}] [expr {$sw_y + 1.9}] [expr {$xd + 0.62}] $y
via via1 [expr {$xp + 2.2}] $y
rect metal2 [expr {$xp + 2.05}] [expr {$y - 0.25}] [expr {$xp + 2.35}] [expr {$y + 1.075}]
rect metal2 [expr {$vss_x - 0.15}] [expr {$y + 0.775}] [expr {$xp + 2.35}] [expr {$y + 1.075}]
via via2 $vss_x [expr {$y + 0.925}]

# ------------------------------------------------------------------------------
# c_hold between the switches and the logic, bottom plate on vss
# ------------------------------------------------------------------------------
device c_hold cap_cmim 0 47.5 116.0 w 21.6 l 21.6
tower $vss_x 108.0 3 5
rect metal5 33.0 107.4 36.3 108.6

# hold: the top plate out to the hold line in the gap beside the resistor
tower $hold_x 125.3 2 6
rect metal6 31.85 124.3 37.5 126.3

# ------------------------------------------------------------------------------
# Cinj: top plate on qinj, shielded by vss on TopMetal1 and Metal5
# ------------------------------------------------------------------------------
# The ring leaves a gap only for the qinj wire, which runs to the top edge
# over the Metal5 part of the shield.
set cx 47.5
set cy 144.5
device CINJ cap_cmim 0 $cx $cy w 11.55 l 11.55

proc square {layer cx cy inner outer} {
    rect $layer [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx - $inner}] [expr {$cy + $outer}]
    rect $layer [expr {$cx + $inner}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy + $outer}]
    rect $layer [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy - $inner}]
}
square metal5 $cx $cy 7.0 8.855
rect metal5 [expr {$cx - 8.855}] [expr {$cy + 7.0}] [expr {$cx + 8.855}] [expr {$cy + 8.855}]
square metal6 $cx $cy 7.215 8.855
rect metal6 [expr {$cx - 8.855}] [expr {$cy + 7.215}] [expr {$cx - 2.64}] [expr {$cy + 8.855}]
rect metal6 [expr {$cx + 2.64}] [expr {$cy + 7.215}] [expr {$cx + 8.855}] [expr {$cy + 8.855}]
for {set y 137.0} {$y < 152.0} {set y [expr {$y + 2.5}]} {
    foreach x [list [expr {$cx - 8.035}] [expr {$cx + 8.035}]] {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# qinj wire
rect metal6 [expr {$cx - 1.0}] [expr {$cy + 5.4}] [expr {$cx + 1.0}] [expr {$cy + 8.855}]

# shield down to the vss line
tower $vss_x 141.0 3 5
rect metal5 33.0 140.4 [expr {$cx - 8.6}] 141.6

# ------------------------------------------------------------------------------
# Hold resistor: forty segments side by side, rest in at the left
# ------------------------------------------------------------------------------
set bank_y 77.0
set head 75.28
proc segment_x {n} { expr {1.0 + 0.8 * $n} }
for {set n 0} {$n < 40} {incr n} {
    device XRHOLD$n rppd 0 [segment_x $n] $bank_y w 0.5 l 150 bar 0 guard 0 vias 0
}

# neighbours joined at alternate ends, bottom then top
for {set n 0} {$n < 39} {incr n} {
    set y [expr {$bank_y + ($n % 2 ? 1 : -1) * $head}]
    rect metal1 [expr {[segment_x $n] - 0.23}] [expr {$y - 0.16}] [expr {[segment_x [expr {$n + 1}]] + 0.23}] [expr {$y + 0.16}]
}

# rest at the top of the first segment, hold at the top of the last
set top [expr {$bank_y + $head}]
rect metal1 0.75 [expr {$top - 0.16}] 1.25 [expr {$top + 0.67}]
via via1 1.0 [expr {$top + 0.47}]
rect metal2 0.7 [expr {$top + 0.22}] 1.3 153.355

rect metal1 [expr {[segment_x 39] - 0.23}] [expr {$top - 0.2}] [expr {$hold_x + 0.25}] [expr {$top + 0.2}]
via via1 $hold_x $top
rect metal2 [expr {$hold_x - 0.15}] 125.0 [expr {$hold_x + 0.15}] [expr {$top + 0.2}]

# ------------------------------------------------------------------------------
# Supply lines
# ------------------------------------------------------------------------------
rect metal3 [expr {$vss_x - 0.2}] 0.0 [expr {$vss_x + 0.2}] 141.3
rect metal3 [expr {$vdd_x - 0.2}] 0.0 [expr {$vdd_x + 0.2}] 134.3

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach {name x k c} $inputs {
    pin $name metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.4
}
foreach k {1 2 3} {
    set x [expr {$tg_n($k) + 1.5}]
    pin node$k metal3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.4
}
pin tbus metal3 58.6 0.0 59.0 0.4
pin qinj metal6 [expr {$cx - 1.0}] [expr {$cy + 8.355}] [expr {$cx + 1.0}] [expr {$cy + 8.855}]
pin rest metal2 0.7 152.9 1.3 153.355
pin vss  metal3 [expr {$vss_x - 0.2}] 0.0 [expr {$vss_x + 0.2}] 0.4
pin vdd  metal3 [expr {$vdd_x - 0.2}] 0.0 [expr {$vdd_x + 0.2}] 0.4

tag hold metal2 [expr {$hold_x - 0.15}] 145.0 [expr {$hold_x + 0.15}] 146.0
tag conn metal1 [expr {$xn - 0.2}] [expr {$gate_y + 0.3}] [expr {$xn + 0.2}] [expr {$gate_y + 0.6}]
tag dis  metal1 [expr {$xd - 0.2}] [expr {$gate_y + 0.3}] [expr {$xd + 0.2}] [expr {$gate_y + 0.6}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write test_access.gds
quit -noprompt

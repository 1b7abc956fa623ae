# ------------------------------------------------------------------------------
# bias.tcl: layout of the bias mirror, VREF divider and filter bypass
# ------------------------------------------------------------------------------
load bias

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# PMOS with the gate contact below the channel, facing the NMOS row
set bmos {topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}

# gate bar below a bottom-contact device up to a via1 at y
proc gate_below {x cy w y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$cy - $w / 2.0 - 0.045}]
    via via1 $x $y
}

# via1 on a column at xc, via2 at xm beside it
proc lift {xc xm y} {
    rect metal2 [expr {min($xc, $xm) - 0.2}] [expr {$y - 0.2}] [expr {max($xc, $xm) + 0.2}] [expr {$y + 0.2}]
    via via1 $xc $y
    via via2 $xm $y
}

# ------------------------------------------------------------------------------
# Divider: 30 units in one row, ref and up interleaved, a dummy at each end
# ------------------------------------------------------------------------------
# position 0 and 31 dummies, R the 16 units to vss, U the 14 units to div_top
set order {D R U R U R U R U R U R U R U R R U R U R U R U R U R U R U R D}
set div_y 13.0
set div_head 9.83
proc div_x {m} { expr {2.0 + 2.0 * $m} }
proc div_head_y {side} {
    expr {$side eq "top" ? $::div_y + $::div_head : $::div_y - $::div_head}
}

set ref_units {}
set up_units {}
for {set m 0} {$m < 32} {incr m} {
    switch [lindex $order $m] {
        D { set name [expr {$m ? "dummy_r" : "dummy_l"}] }
        R { lappend ref_units $m; set name XRR$m }
        U { lappend up_units $m; set name XRU$m }
    }
    device $name rppd 0 [div_x $m] $div_y w 1 l 19.1 bar 0 guard 0 vias 0
}

# Metal1 stub from a head to a via1 at y
proc div_stub {m side y} {
    set h [div_head_y $side]
    set x [div_x $m]
    rect metal1 [expr {$x - 0.25}] [expr {min($h, $y) - 0.25}] [expr {$x + 0.25}] [expr {max($h, $y) + 0.25}]
    via via1 $x $y
}

# Each chain runs left to right, its links alternating bottom and top, so
# both chains end on a top head: vss and div_top on the left, vref_string on
# the right. Ref links take the inner Metal2 track, up links the outer one.
foreach units [list $ref_units $up_units] inner {1 0} {
    for {set j 0} {$j < [llength $units] - 1} {incr j} {
        set a [lindex $units $j]
        set b [lindex $units [expr {$j + 1}]]
        set side [expr {$j % 2 ? "top" : "bot"}]
        set offset [expr {$inner ? 11.0 : 12.0}]
        set y [expr {$side eq "top" ? $div_y + $offset : $div_y - $offset}]
        div_stub $a $side $y
        div_stub $b $side $y
        horizontal metal2 $y [div_x $a] [div_x $b]
    }
}

# dummies and both heads to the ptap strip under the row
set div_tap [expr {$div_y - 13.2}]
tap_row hvpsd hvpsc $div_tap 0.5 65.3
foreach {m s} {0 -1 31 1} {
    set x [div_x $m]
    foreach side {top bot} {
        set y [div_head_y $side]
        rect metal1 [expr {min($x, $x + $s * 0.95)}] [expr {$y - 0.16}] [expr {max($x, $x + $s * 0.95)}] [expr {$y + 0.16}]
    }
    rect metal1 [expr {min($x + $s * 0.65, $x + $s * 0.95)}] $div_tap \
        [expr {max($x + $s * 0.65, $x + $s * 0.95)}] [expr {[div_head_y top] + 0.16}]
}

# vss end of the ref chain on the left dummy, string end joined on the right
set y [div_head_y top]
rect metal1 [div_x 0] [expr {$y - 0.16}] [div_x 1] [expr {$y + 0.16}]
rect metal1 [div_x 29] [expr {$y - 0.16}] [div_x 30] [expr {$y + 0.16}]

# div_top and vref_string above the tracks
set div_out [expr {$div_y + 13.0}]
div_stub 2 top $div_out
horizontal metal2 $div_out 0.8 [div_x 2]
via via2 0.8 $div_out
div_stub 30 top $div_out
horizontal metal2 $div_out [div_x 30] 65.6
via via2 65.6 $div_out

# ------------------------------------------------------------------------------
# NMOS mirror: sinks beside the reference diode, cascodes above, one orientation
# ------------------------------------------------------------------------------
set sink_y 30.5
set cascode_y 38.5
set mirror {int1 7.0 int2 17.5 ref 28.0 ota 38.5 vref 49.0}

tap_row hvpsd hvpsc [expr {$sink_y - 3.4}] 1.8 61.0
tap_row hvpsd hvpsc [expr {$sink_y + 4.0}] 1.8 61.0
tap_row hvpsd hvpsc [expr {$cascode_y + 4.0}] 1.8 61.0

foreach {name cx} $mirror {
    device mn_$name sg13_hv_nmos 0 $cx $sink_y w 5 l 4 nf 2 {*}$mos
    device mn_${name}_cascode sg13_hv_nmos 0 $cx $cascode_y w 5 l 4 nf 2 {*}$mos
    set drains [columns $cx 2 4 d]

    # sink source to vss, drains up to the cascode source
    drop [list $cx] $sink_y 5 [expr {$sink_y - 3.4}]
    strap [expr {$cx - 4.6}] [expr {$cx + 4.6}] [expr {$sink_y - 1.0}] $drains
    vertical metal2 $cx [expr {$sink_y - 1.0}] [expr {$cascode_y - 1.0}]
    via via1 $cx [expr {$cascode_y - 1.0}]

    if {$name eq "ref"} {
        foreach x $drains {
            bridge $x $sink_y 5
            bridge $x $cascode_y 5
        }
    } else {
        strap [expr {$cx - 4.6}] [expr {$cx + 4.6}] [expr {$cascode_y + 1.0}] $drains
    }
}

# nref and ncas gate bars along both rows
foreach y [list $sink_y $cascode_y] {
    rect metal1 2.62 [expr {$y + 2.545}] 55.3 [expr {$y + 2.705}]
}

# pd_nref and pd_ncas at the row ends, drains up to the bars, gates on en_b
foreach {name y tap} [list pd_nref $sink_y [expr {$sink_y - 3.4}] pd_ncas $cascode_y [expr {$sink_y + 4.0}]] {
    device $name sg13_hv_nmos 0 57.5 $y w 1 l 0.6 nf 1 {*}$mos
    drop 57.99 $y 1 $tap
    set bar [expr {$y + 3.0}]
    gate 55.0 $y 5 $bar
    horizontal metal2 $bar 55.0 57.01
    vertical metal2 57.01 [expr {$y - 0.1}] $bar
    via via1 57.01 [expr {$y - 0.1}]
    rect metal1 57.5 [expr {$y + 0.545}] 58.0 [expr {$y + 2.05}]
    via via1 57.75 [expr {$y + 1.8}]
    horizontal metal2 [expr {$y + 1.8}] 57.75 59.0
    via via2 59.0 [expr {$y + 1.8}]
}

# ------------------------------------------------------------------------------
# PMOS row: iref diode, ncas source, power-down switches, one well at vdd
# ------------------------------------------------------------------------------
set pmos_y 48.5
set en_y 53.0
set en_b_y 52.0
rect nwell 0.3 44.2 62.7 52.1
tap_row hvnsd hvnsc [expr {$pmos_y - 3.4}] 1.0 62.0

# pd_divider: div_top from the divider on the left edge
device pd_divider sg13_hv_pmos 0 4.0 $pmos_y w 5 l 0.5 nf 4 {*}$mos
drop [columns 4.0 4 0.5 s] $pmos_y 5 [expr {$pmos_y - 3.4}]
strap 0.6 6.0 $pmos_y [columns 4.0 4 0.5 d]
via via2 0.8 $pmos_y
vertical metal3 0.8 $div_out $pmos_y
gate 4.0 $pmos_y 5 $en_b_y

# ib switches: source to vdd, drain to the ib line at x
foreach {name cx x} {pd_int1 9.0 11.0 pd_int2 14.5 13.5 pd_ota 40.0 42.5 pd_vref 50.5 53.0} {
    device $name sg13_hv_pmos 0 $cx $pmos_y w 1 l 0.5 nf 1 {*}$mos
    drop [expr {$cx - 0.44}] $pmos_y 1 [expr {$pmos_y - 3.4}]
    horizontal metal2 $pmos_y [expr {min($cx + 0.44, $x)}] [expr {max($cx + 0.44, $x)}]
    via via1 [expr {$cx + 0.44}] $pmos_y
    via via2 $x $pmos_y
    gate $cx $pmos_y 1 $en_y
}

# ib lines from the cascode drains
foreach x {11.0 13.5 42.5 53.0} {
    via via2 $x [expr {$cascode_y + 1.0}]
    vertical metal3 $x [expr {$cascode_y + 1.0}] $pmos_y
}

# pd_pref and pd_iref on pref, left of the diode
device pd_pref sg13_hv_pmos 0 18.5 $pmos_y w 1 l 0.5 nf 1 {*}$mos
drop 18.06 $pmos_y 1 [expr {$pmos_y - 3.4}]
gate 18.5 $pmos_y 1 $en_y
device pd_iref sg13_hv_pmos 0 21.5 $pmos_y w 4 l 0.5 nf 1 {*}$mos
gate 21.5 $pmos_y 4 $en_b_y
via via1 21.94 47.0
horizontal metal2 47.0 19.6 21.94

# mp_ref diode and mp_nref, two units each, gates joined
device mp_ref sg13_hv_pmos 0 26.0 $pmos_y w 5 l 2 nf 2 {*}$mos
device mp_nref sg13_hv_pmos 0 32.5 $pmos_y w 5 l 2 nf 2 {*}$mos
foreach x [columns 26.0 2 2 d] { bridge $x $pmos_y 5 }
drop {26.0 32.5} $pmos_y 5 [expr {$pmos_y - 3.4}]
rect metal1 28.3 [expr {$pmos_y + 2.545}] 30.2 [expr {$pmos_y + 2.705}]
strap 18.74 23.82 $pmos_y {18.94 21.06 23.62}

# ncas: mp_nref drains down to the cascode gate bar
strap 29.92 35.7 $pmos_y [columns 32.5 2 2 d]
via via2 35.5 $pmos_y
gate 35.5 $cascode_y 5 [expr {$cascode_y + 3.3}]
via via2 35.5 [expr {$cascode_y + 3.3}]
rect metal2 35.2 [expr {$cascode_y + 3.1}] 35.8 [expr {$cascode_y + 3.5}]
vertical metal3 35.5 [expr {$cascode_y + 3.3}] $pmos_y

# en and en_b lines over the row
horizontal metal2 $en_y 0.0 67.4
horizontal metal2 $en_b_y 0.0 62.9
via via2 59.0 $en_b_y
vertical metal3 59.0 [expr {$sink_y + 1.8}] $en_b_y
via via2 62.9 $en_b_y

# ------------------------------------------------------------------------------
# vss and vdd trunks
# ------------------------------------------------------------------------------
set cluster_n 60.0
set cluster_p 66.0
set cluster_tap [expr {$cluster_n - 1.4}]
set cluster_ntap [expr {$cluster_p + 1.9}]

vertical metal3 60.5 $div_tap $cluster_tap
foreach y [list $div_tap [expr {$sink_y - 3.4}] [expr {$sink_y + 4.0}] [expr {$cascode_y + 4.0}]] {
    stack 60.5 $y
}
vertical metal3 61.7 [expr {$pmos_y - 3.4}] $cluster_ntap
stack 61.7 [expr {$pmos_y - 3.4}]
stack 61.7 $cluster_ntap

# ------------------------------------------------------------------------------
# Filter and one-shot resistors: 50 um segments side by side
# ------------------------------------------------------------------------------
# r_delay from en (segment 16, bottom) to delay (segment 0, top) nearest the
# one-shot; r_filt from vref_string (segment 39, top) to vref_raw (segment 0,
# top) nearest the switches. The 3.7 um gap keeps the one-shot ramp off the filter.
set res_y 27.3
set res_head 25.28
proc delay_x {k} { expr {70.0 + 0.8 * $k} }
proc filter_x {j} { expr {87.0 + 0.8 * $j} }
set res_top [expr {$res_y + $res_head}]
set res_bot [expr {$res_y - $res_head}]

for {set k 0} {$k < 17} {incr k} {
    device XRD$k rppd 0 [delay_x $k] $res_y w 0.5 l 50 bar 0 guard 0 vias 0
}
for {set j 0} {$j < 40} {incr j} {
    device XRF$j rppd 0 [filter_x $j] $res_y w 0.5 l 50 bar 0 guard 0 vias 0
}

# neighbours joined at alternate ends, bottom then top
foreach {place count} {delay_x 17 filter_x 40} {
    for {set n 0} {$n < $count - 1} {incr n} {
        set y [expr {$n % 2 ? $res_top : $res_bot}]
        rect metal1 [expr {[$place $n] - 0.23}] [expr {$y - 0.16}] [expr {[$place [expr {$n + 1}]] + 0.23}] [expr {$y + 0.16}]
    }
}

# Metal1 stub from a segment head to a via1 at y
proc res_stub {x head y} {
    rect metal1 [expr {$x - 0.25}] [expr {min($head, $y) - 0.25}] [expr {$x + 0.25}] [expr {max($head, $y) + 0.25}]
    via via1 $x $y
}

# en along the bottom into segment 16
res_stub [delay_x 16] $res_bot -0.8
horizontal metal2 -0.8 67.4 [delay_x 16]
via via2 67.4 -0.8
vertical metal3 67.4 -0.8 $en_y
via via2 67.4 $en_y

# vref_string round the bottom into segment 39, and up to the switches
res_stub [filter_x 39] $res_top 54.5
horizontal metal2 54.5 [filter_x 39] 121.0
via via2 121.0 54.5
vertical metal3 121.0 -2.5 54.5
via via2 121.0 -2.5
horizontal metal2 -2.5 65.6 121.0
via via2 65.6 -2.5
vertical metal3 65.6 -2.5 55.5
via via2 65.6 55.5
horizontal metal2 55.5 65.6 78.16
via via2 78.16 55.5

# delay from segment 0 up to the one-shot
res_stub [delay_x 0] $res_top 54.5
horizontal metal2 54.5 69.3 [delay_x 0]
via via2 69.3 54.5

# vref_raw from segment 0 up to the switches
res_stub [filter_x 0] $res_top 54.5
horizontal metal2 54.5 83.0 [filter_x 0]
via via2 83.0 54.5

# ------------------------------------------------------------------------------
# One-shot and bypass switches: NMOS row, PMOS row facing it
# ------------------------------------------------------------------------------
# The bypass and bypass_b lines run as a pair between the rows, and vref_raw
# leaves both switches on the far side, 2.2 um from either line.
set low  [expr {$cluster_n + 2.5}]
set high [expr {$cluster_n + 3.5}]
tap_row hvpsd hvpsc $cluster_tap 60.0 89.5
rect nwell 60.5 [expr {$cluster_p - 1.55}] 80.7 [expr {$cluster_p + 2.8}]
tap_row hvnsd hvnsc $cluster_ntap 61.2 80.0

# pd_delay: vss on the left, delay on the right, gate tapped left of centre
device pd_delay sg13_hv_nmos 0 64.0 $cluster_n w 1 l 0.6 nf 1 {*}$mos
drop 63.51 $cluster_n 1 $cluster_tap
via via1 64.49 [expr {$cluster_n - 0.1}]
vertical metal2 64.49 [expr {$cluster_n - 0.1}] $high
rect metal1 63.5 [expr {$cluster_n + 0.545}] 64.0 [expr {$cluster_n + 1.85}]
via via1 63.75 [expr {$cluster_n + 1.6}]
horizontal metal2 [expr {$cluster_n + 1.6}] 62.9 63.75
via via2 62.9 [expr {$cluster_n + 1.6}]
vertical metal3 62.9 $en_b_y [expr {$cluster_n + 1.6}]

# inverters and switches: NMOS below, PMOS above, gates joined between them
# stage, x, NMOS l, PMOS w, PMOS l
foreach {stage cx ln wp lp} {bypass 68.5 4 1 4 bypass_b 73.5 0.6 2 0.5} {
    device mn_$stage sg13_hv_nmos 0 $cx $cluster_n w 1 l $ln nf 1 {*}$mos
    device mp_$stage sg13_hv_pmos 0 $cx $cluster_p w $wp l $lp nf 1 {*}$bmos
    set half_n [expr {($ln + 0.38) / 2.0}]
    set half_p [expr {($lp + 0.38) / 2.0}]
    drop [expr {$cx - $half_n}] $cluster_n 1 $cluster_tap
    rect metal1 [expr {$cx - $half_p - 0.13}] [expr {$cluster_p + $wp / 2.0}] \
        [expr {$cx - $half_p + 0.13}] [expr {$cluster_ntap + 0.1}]
    rect metal1 [expr {$cx - 0.25}] [expr {$cluster_n + 0.545}] [expr {$cx + 0.25}] [expr {$cluster_p - $wp / 2.0 - 0.045}]
}

# delay into the first inverter and up to c_delay
horizontal metal2 $high 64.49 69.3
via via1 68.5 $high
via via2 69.3 $high
vertical metal3 69.3 54.5 $high
tower 66.6 $high 2 6

# bypass: first inverter's drains, second inverter's gates, sw_bypass_n gate
vertical metal2 70.69 [expr {$cluster_n - 0.1}] [expr {$cluster_p + 0.1}]
via via1 70.69 [expr {$cluster_n - 0.1}]
via via1 70.69 [expr {$cluster_p + 0.1}]
horizontal metal2 $low 70.69 79.0
via via1 73.5 $low

# bypass_b: second inverter's drains on Metal3, to sw_bypass_p gate
lift 73.99 74.34 [expr {$cluster_n - 0.1}]
lift 73.94 74.34 [expr {$cluster_p + 0.1}]
vertical metal3 74.34 [expr {$cluster_n - 0.1}] [expr {$cluster_p + 0.1}]
via via2 74.34 $high
horizontal metal2 $high 74.34 79.0

# switches: vref_string on the left columns, vref_raw on the right
device sw_bypass_n sg13_hv_nmos 0 79.0 $cluster_n w 1 l 0.6 nf 1 {*}$mos
device sw_bypass_p sg13_hv_pmos 0 79.0 $cluster_p w 2 l 0.5 nf 1 {*}$bmos
gate 79.0 $cluster_n 1 $low
gate_below 79.0 $cluster_p 2 $high

lift 78.51 78.16 [expr {$cluster_n - 0.1}]
lift 78.56 78.16 [expr {$cluster_p + 0.1}]
vertical metal3 78.16 55.5 [expr {$cluster_p + 3.2}]

foreach {xc y} [list 79.49 [expr {$cluster_n - 0.1}] 79.44 [expr {$cluster_p + 0.1}]] {
    via via1 $xc $y
    horizontal metal2 $y $xc 83.0
    via via2 83.0 $y
}
vertical metal3 83.0 54.5 [expr {$cluster_p + 0.1}]

# ------------------------------------------------------------------------------
# Capacitors: c_delay left of the one-shot, c_ref above it, c_filt on the right
# ------------------------------------------------------------------------------
device c_delay cap_cmim 0 38.2 79.6 w 45 l 45 wmax 50 lmax 50
device c_ref cap_cmim 0 73.6 77.5 w 13 l 13
device c_filt cap_cmim 0 103.0 71.1 w 28 l 28

# delay onto the c_delay top plate
rect metal6 59.0 [expr {$high - 1.0}] 67.6 [expr {$high + 1.0}]

# vref_string onto the c_ref top plate
tower 78.16 [expr {$cluster_p + 3.2}] 3 6
rect metal6 77.16 [expr {$cluster_p + 2.4}] 79.16 73.0

# vref_raw onto the c_filt top plate, midway between the bypass lines
tower 83.0 [expr {($low + $high) / 2.0}] 3 6
rect metal6 82.4 [expr {($low + $high) / 2.0 - 1.0}] 91.0 [expr {($low + $high) / 2.0 + 1.0}]

# bottom plates to vss at the switch ptap
tower 60.5 $cluster_tap 1 5
tower 88.9 $cluster_tap 1 5
rect metal5 61.0 73.0 67.0 75.0
rect metal5 80.0 73.0 89.0 75.0

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------
pin iref     metal2 19.6 46.8 20.6 47.2
pin en       metal2 0.0 [expr {$en_y - 0.2}] 1.0 [expr {$en_y + 0.2}]
pin en_b     metal2 0.0 [expr {$en_b_y - 0.2}] 1.0 [expr {$en_b_y + 0.2}]
pin vref_raw metal3 82.8 56.0 83.2 58.0
pin ib_int1  metal3 10.8 43.0 11.2 44.0
pin ib_int2  metal3 13.3 43.0 13.7 44.0
pin ib_ota   metal3 42.3 43.0 42.7 44.0
pin ib_vref  metal3 52.8 43.0 53.2 44.0
pin vdd      metal1 2.0 [expr {$pmos_y - 3.58}] 4.0 [expr {$pmos_y - 3.22}]
pin vss      metal1 2.0 [expr {$sink_y - 3.58}] 4.0 [expr {$sink_y - 3.22}]

tag vref_string metal3 65.4 30.0 65.8 31.0
tag delay       metal3 69.1 56.0 69.5 57.0
tag bypass      metal2 76.0 [expr {$low - 0.2}] 77.0 [expr {$low + 0.2}]
tag bypass_b    metal2 76.0 [expr {$high - 0.2}] 77.0 [expr {$high + 0.2}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write bias.gds
quit -noprompt

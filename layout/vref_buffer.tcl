# ------------------------------------------------------------------------------
# vref_buffer.tcl: layout of the VREF buffer
# ------------------------------------------------------------------------------
load vref_buffer

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# Drains take the inner columns of every device with an even number of fingers
# and sources the outer ones, as the kit's model assumes from ng, so the
# extraction puts no more junction on mirror, drive and shunt than the schematic.

# ------------------------------------------------------------------------------
# Input pair: units A B over B A, dummies at the row ends, well on tail
# ------------------------------------------------------------------------------
# row centre, unit at x 6.4, unit at x 9.3, y of the in and inn gate lines
foreach {row cy left right in_y inn_y} {
    1 17.5 mp_in1  mp_inn1 33.5 34.5
    2 51.5 mp_inn2 mp_in2  68.5 67.5
} {
    device $left  sg13_hv_pmos 0 6.4 $cy w 30 l 0.5 nf 2 {*}$mos
    device $right sg13_hv_pmos 0 9.3 $cy w 30 l 0.5 nf 2 {*}$mos
    device dummy${row}l sg13_hv_pmos 0 4.0 $cy w 30 l 0.5 nf 1 {*}$mos
    device dummy${row}r sg13_hv_pmos 0 11.7 $cy w 30 l 0.5 nf 1 {*}$mos

    # outer columns and dummies down to the tail tap under the row
    set tap_y [expr {$cy - 16.0}]
    tap_row hvnsd hvnsc $tap_y 3.0 14.35
    set dummies [concat [columns 4.0 1 0.5 d] [columns 4.0 1 0.5 s] [columns 11.7 1 0.5 d] [columns 11.7 1 0.5 s]]
    foreach x $dummies { bridge $x $cy 30 }
    drop [concat $dummies [columns 6.4 2 0.5 d] [columns 9.3 2 0.5 d]] $cy 30 $tap_y
    stack 14.0 $tap_y

    # drains on the middle column: mirror from the in units, drive from the inn units
    set in_x  [expr {$left eq "mp_in1" ? 6.4 : 9.3}]
    set inn_x [expr {$left eq "mp_in1" ? 9.3 : 6.4}]
    strap [expr {$in_x - 0.2}] 15.5 [expr {$cy + 6.0}] $in_x
    strap [expr {$inn_x - 0.2}] 16.8 [expr {$cy + 3.0}] $inn_x
    via via2 15.3 [expr {$cy + 6.0}]
    via via2 16.6 [expr {$cy + 3.0}]

    # gates out to the tracks on the left
    gate $in_x $cy 30 $in_y
    gate $inn_x $cy 30 $inn_y
    horizontal metal2 $in_y 1.0 $in_x 0.5
    horizontal metal2 $inn_y 2.0 $inn_x 0.5
    via via2 1.0 $in_y
    via via2 2.0 $inn_y
}

# top tap, so that no part of row 2 is more than 20 um from a well tie
tap_row hvnsd hvnsc 69.5 3.0 14.35
stack 14.0 69.5
rect nwell 2.3 0.7 15.0 70.3
vertical metal3 1.0 33.5 68.5
vertical metal3 2.0 34.5 67.5

# tail, mirror and drive tracks on the right of the pair
vertical metal3 14.0 1.5 69.5
vertical metal3 15.3 17.0 57.5
vertical metal3 16.6 13.0 68.5

# ------------------------------------------------------------------------------
# Super source follower: mp_follow in its own well at out, mn_shunt beside it
# ------------------------------------------------------------------------------
# Both are single 40 um fingers as in the schematic, so each gets a tap strip
# along its whole length.
device mp_follow sg13_hv_pmos h 19.5 47.0 w 40 l 0.5 nf 1 {*}$mos
rect nwell 17.1 25.2 21.0 67.6
tap_row hvnsd hvnsc 26.0 17.75 20.3
tap hvnsd hvnsc 17.75 25.82 18.11 66.7
drop [columns 19.5 1 0.5 s h] 47.0 40 26.0
rect metal1 17.75 66.3 19.19 66.7
gate 19.5 47.0 40 68.5
horizontal metal2 68.5 16.6 19.5 0.5
via via2 16.6 68.5

device mn_shunt sg13_hv_nmos 0 23.6 47.0 w 40 l 0.6 nf 1 {*}$mos
tap_row hvpsd hvpsc 26.0 22.6 25.21
tap hvpsd hvpsc 24.85 25.82 25.21 66.7
drop [columns 23.6 1 0.6 s] 47.0 40 26.0
rect metal1 23.96 66.3 25.21 66.7
gate 23.6 47.0 40 68.5
horizontal metal2 68.5 22.0 23.6 0.5

# shunt: mp_follow drain to the track at x 22
foreach y {31.0 47.0 63.0} {
    strap 19.74 22.2 $y [columns 19.5 1 0.5 d h]
    via via2 22.0 $y
}
via via2 22.0 68.5

# out: mp_follow source, mn_shunt drain, on to the track at x 26
foreach y {35.0 43.0 59.0} {
    strap 18.86 26.2 $y [concat [columns 19.5 1 0.5 s h] [columns 23.6 1 0.6 d]]
    via via2 26.0 $y
}
vertical metal3 22.0 3.0 68.5
vertical metal3 26.0 35.0 63.0

# ------------------------------------------------------------------------------
# PMOS at vdd: mp_tail, mp_nbias, mp_bias, pd_bias (row at y 49)
# ------------------------------------------------------------------------------
rect nwell 26.7 42.2 69.7 68.4
tap_row hvnsd hvnsc 43.0 27.4 69.0

device mp_tail sg13_hv_pmos 0 35.0 49.0 w 10 l 1 nf 10 {*}$mos
device mp_nbias sg13_hv_pmos 0 51.0 49.0 w 10 l 1 nf 10 {*}$mos
drop [concat [columns 35.0 10 1 d] [columns 51.0 10 1 d]] 49.0 10 43.0
strap 13.8 42.1 51.0 [columns 35.0 10 1 s]
via via2 14.0 51.0
strap 43.9 58.7 51.0 [columns 51.0 10 1 s]
via via2 58.5 51.0
foreach x {31.5 38.5 47.5 54.5} { gate $x 49.0 10 55.5 }

device mp_bias sg13_hv_pmos h 61.0 49.0 w 10 l 1 nf 1 {*}$mos
bridge 61.69 49.0 10
drop 60.31 49.0 10 43.0
gate 61.0 49.0 10 55.5
horizontal metal2 55.5 29.0 61.0 0.5

device pd_bias sg13_hv_pmos 0 63.5 49.0 w 1 l 0.5 nf 1 {*}$mos
drop 63.94 49.0 1 43.0
rect metal1 61.56 48.8 63.19 49.2
gate 63.5 49.0 1 55.5
horizontal metal2 55.5 63.5 69.5 0.5

# ------------------------------------------------------------------------------
# mp_source: the 280 um output source as one array of 28 fingers (row at y 62.5)
# ------------------------------------------------------------------------------
tap_row hvnsd hvnsc 56.5 28.3 69.0
device mp_source sg13_hv_pmos 0 48.0 62.5 w 10 l 1 nf 28 {*}$mos
drop [columns 48.0 28 1 d] 62.5 10 56.5
strap 25.8 67.5 63.0 [columns 48.0 28 1 s]
via via2 26.0 63.0
foreach x {35.0 48.0 61.0} { gate $x 62.5 10 68.5 }
horizontal metal2 68.5 29.0 69.5 0.5

# ibias lines of both rows joined, vdd taps joined
vertical metal3 29.0 55.5 68.5
via via2 29.0 55.5
via via2 29.0 68.5
vertical metal3 68.5 43.0 56.5
stack 68.5 43.0
stack 68.5 56.5

# ------------------------------------------------------------------------------
# NMOS row at y 3: mn_sink, pd_shunt, mn_nbias, pd_nbias
# ------------------------------------------------------------------------------
tap_row hvpsd hvpsc 1.0 16.5 62.5

# mn_sink and mn_nbias side by side in one orientation, as they are matched
device mn_sink sg13_hv_nmos 0 24.0 3.0 w 2 l 1 nf 10 {*}$mos
device pd_shunt sg13_hv_nmos 0 33.0 3.0 w 1 l 0.6 nf 1 {*}$mos
device mn_nbias sg13_hv_nmos 0 42.5 3.0 w 2 l 1 nf 10 {*}$mos
device pd_nbias sg13_hv_nmos 0 51.5 3.0 w 1 l 0.6 nf 1 {*}$mos
drop [concat [columns 24.0 10 1 d] [columns 42.5 10 1 d]] 3.0 2 1.0
drop {33.49 51.99} 3.0 1 1.0

# shunt: mn_sink and pd_shunt drains to the track
strap 17.9 32.71 3.0 [concat [columns 24.0 10 1 s] 32.51]
via via2 22.0 3.0

# nbias: mn_nbias drains on its gate, pd_nbias drain up to the gate line
foreach x [columns 42.5 10 1 s] { bridge $x 3.0 2 }
via via1 51.01 3.0
rect metal2 50.86 2.8 51.16 5.5
foreach x {20.55 27.45 38.4 46.6} { gate $x 3.0 2 5.5 }
horizontal metal2 5.5 20.55 58.5 0.5
via via2 58.5 5.5
vertical metal3 58.5 5.5 51.0

# en_b to pd_shunt and pd_nbias
gate 33.0 3.0 1 6.5
gate 51.5 3.0 1 6.5
horizontal metal2 6.5 33.0 69.5 0.5

# ------------------------------------------------------------------------------
# NMOS row at y 13: mn_mirror, mn_drive, pd_drive
# ------------------------------------------------------------------------------
tap_row hvpsd hvpsc 9.0 16.5 32.2
device mn_mirror sg13_hv_nmos 0 20.0 13.0 w 5 l 4 nf 1 {*}$mos
device mn_drive sg13_hv_nmos 0 26.0 13.0 w 5 l 4 nf 1 {*}$mos
device pd_drive sg13_hv_nmos 0 31.0 13.0 w 1 l 0.6 nf 1 {*}$mos
drop {22.19 28.19} 13.0 5 9.0
drop 31.49 13.0 1 9.0

# mirror: diode and mn_drive gate
bridge 17.81 13.0 5
gate 20.0 13.0 5 17.0
gate 26.0 13.0 5 17.0
horizontal metal2 17.0 15.3 26.0 0.5
via via2 15.3 17.0

# drive: mn_drive and pd_drive drains to the track and to c_comp
strap 16.4 33.7 13.0 {23.81 30.51}
via via2 16.6 13.0

# en_b from pd_drive down to the lower row
gate 31.0 13.0 1 17.0
horizontal metal2 17.0 31.0 35.5 0.5
vertical metal3 35.5 6.5 17.0
via via2 35.5 6.5
via via2 35.5 17.0

# ------------------------------------------------------------------------------
# c_comp on drive, fed on TopMetal1 from the drive strap beside it
# ------------------------------------------------------------------------------
device c_comp cap_cmim 0 52.5 22.0 w 30 l 30
tower 33.5 13.0 2 6
rect metal6 32.5 12.0 38.5 14.0

# bottom plate down to the vss tap row
rect metal5 61.4 0.4 62.6 6.6
tower 62.0 1.0 1 5

# ------------------------------------------------------------------------------
# vss: tap rows joined on Metal3
# ------------------------------------------------------------------------------
vertical metal3 25.0 1.0 26.0
foreach y {1.0 9.0 26.0} { stack 25.0 $y }

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
pin in    metal3 0.8 40.0 1.2 44.0
pin inn   metal3 1.8 40.0 2.2 44.0
pin out   metal3 25.8 45.0 26.2 55.0
pin ibias metal2 68.5 68.25 69.7 68.75
pin en    metal2 68.5 55.25 69.7 55.75
pin en_b  metal2 68.5 6.25 69.7 6.75
pin vdd   metal3 68.3 45.0 68.7 54.0
pin vss   metal3 24.8 12.0 25.2 20.0

# inner nets that vref_wake starts from zero
tag tail   metal3 13.8 40.0 14.2 41.0
tag mirror metal3 15.1 40.0 15.5 41.0
tag drive  metal3 16.4 40.0 16.8 41.0
tag shunt  metal3 21.8 40.0 22.2 41.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write vref_buffer.gds
quit -noprompt

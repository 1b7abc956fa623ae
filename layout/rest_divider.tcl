# ------------------------------------------------------------------------------
# rest_divider.tcl: layout of the shared rest divider and c_rest
# ------------------------------------------------------------------------------
load rest_divider

# the empty start-up cell has no name, which writeall refuses
cellname delete (UNNAMED)

source [file join [file dirname [info script]] paint.tcl]

# ------------------------------------------------------------------------------
# Segments: one row of 45, a dummy at each end
# ------------------------------------------------------------------------------
# Odd positions hold the upper leg and even ones the lower leg, except at the
# centre, where 21 and 23 are lower and 22 is upper, so that both legs are
# symmetric about position 22.
set bank_y 77.78
set head   75.28
set top    [expr {$bank_y + $head}]
set bottom [expr {$bank_y - $head}]
proc position_x {i} { expr {1.8 + 0.8 * $i} }

set upper {}
set lower {}
for {set i 0} {$i < 45} {incr i} {
    set mirror [expr {min($i, 44 - $i)}]
    if {$i == 22 || ($mirror < 21 && $mirror % 2)} {
        lappend upper $i
    } else {
        lappend lower $i
    }
}
for {set i -1} {$i <= 45} {incr i} {
    set name [expr {$i < 0 ? "dummy_l" : $i > 44 ? "dummy_r" : "XR$i"}]
    device $name rppd 0 [position_x $i] $bank_y w 0.5 l 150 bar 0 guard 0 vias 0
}

# ------------------------------------------------------------------------------
# Series links on Metal2 tracks, one pair of tracks for each leg
# ------------------------------------------------------------------------------
# The upper leg runs left to right from vdd, the lower leg right to left to
# vss, and each turns at alternate ends.
set track {upper,top 0.7 lower,top 1.3 upper,bot -0.7 lower,bot -1.3}

proc link {leg side a b} {
    set h [expr {$side eq "top" ? $::top : $::bottom}]
    set y [expr {$h + [dict get $::track $leg,$side]}]
    foreach i [list $a $b] {
        set x [position_x $i]
        rect metal1 [expr {$x - 0.15}] [expr {min($h, $y) - 0.15}] [expr {$x + 0.15}] [expr {max($h, $y) + 0.15}]
        via via1 $x $y
    }
    rect metal2 [expr {[position_x [expr {min($a, $b)}]] - 0.15}] [expr {$y - 0.15}] \
        [expr {[position_x [expr {max($a, $b)}]] + 0.15}] [expr {$y + 0.15}]
}

foreach {leg order} [list upper $upper lower [lreverse $lower]] {
    for {set k 0} {$k < [llength $order] - 1} {incr k} {
        set side [expr {($leg eq "upper") == ($k % 2 == 0) ? "bot" : "top"}]
        link $leg $side [lindex $order $k] [lindex $order [expr {$k + 1}]]
    }
}

# rest: the free bottom ends of the two legs, side by side at the right
set a [lindex $upper end]
set b [lindex $lower end]
rect metal1 [expr {[position_x $a] - 0.23}] [expr {$bottom - 0.16}] [expr {[position_x $b] + 0.23}] [expr {$bottom + 0.16}]
set rest_x [expr {([position_x $a] + [position_x $b]) / 2.0}]
via via1 $rest_x $bottom

# vdd at the top of the first upper segment, above both tracks
set x [position_x [lindex $upper 0]]
rect metal1 [expr {$x - 0.15}] [expr {$top - 0.15}] [expr {$x + 0.15}] [expr {$top + 2.25}]
via via1 $x [expr {$top + 2.1}]
rect metal2 [expr {$x - 0.15}] [expr {$top + 1.85}] [expr {$x + 0.15}] [expr {$top + 2.6}]

# ------------------------------------------------------------------------------
# vss: ptap under the row, the last lower segment and both dummies
# ------------------------------------------------------------------------------
set tap_y 0.4
tap_row hvpsd hvpsc $tap_y 0.15 42.6
set x [position_x [lindex $lower 0]]
rect metal1 [expr {$x - 0.15}] $tap_y [expr {$x + 0.15}] [expr {$bottom + 0.15}]

foreach {i edge} {-1 0.15 45 38.65} {
    set x [position_x $i]
    foreach h [list $top $bottom] {
        rect metal1 [expr {min($x, $edge)}] [expr {$h - 0.16}] [expr {max($x, $edge)}] [expr {$h + 0.16}]
    }
    set line [expr {$edge < $x ? $edge + 0.3 : $edge - 0.3}]
    rect metal1 [expr {min($line, $edge)}] $tap_y [expr {max($line, $edge)}] [expr {$top + 0.16}]
}

# ------------------------------------------------------------------------------
# c_rest beside the row, its top plate reached from rest at the bottom
# ------------------------------------------------------------------------------
set cx 69.25
set cy 29.45
device c_rest cap_cmim 0 $cx $cy w 57.7 l 57.7 wmax 60 lmax 60

set x 38.95
rect metal2 [expr {$rest_x - 0.15}] [expr {$bottom - 0.15}] $x [expr {$bottom + 0.15}]
tower $x $bottom 2 6
rect metal6 [expr {$x - 1.0}] [expr {$bottom - 1.0}] 41.0 [expr {$bottom + 1.0}]

# bottom plate down to the ptap
tower 42.0 $tap_y 1 5

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set x [position_x [lindex $upper 0]]
pin vdd  metal2 [expr {$x - 0.15}] [expr {$top + 2.1}] [expr {$x + 0.15}] [expr {$top + 2.6}]
pin rest metal2 37.6 [expr {$bottom - 0.15}] 38.2 [expr {$bottom + 0.15}]
pin vss  metal1 5.0 0.22 6.0 0.58

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
writeall force
gds write rest_divider.gds
quit -noprompt

# ------------------------------------------------------------------------------
# paint.tcl: painting procedures shared by the layout scripts
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical and horizontal wires, ends 0.2 um past the points given
proc vertical {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] [expr {$y1 - 0.2}] [expr {$x + $width / 2}] [expr {$y2 + 0.2}]
}
proc horizontal {layer y x1 x2 {width 0.4}} {
    rect $layer [expr {$x1 - 0.2}] [expr {$y - $width / 2}] [expr {$x2 + 0.2}] [expr {$y + $width / 2}]
}

# kit device with its origin at x y, orientation 0 or h (mirrored)
proc device {name type orient x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# gate contacts on top only, which leaves the bottom free for the source drops
set mos {topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 guard 0}

# x of the drain (d) or source (s) columns of a device at cx
# The generator puts drains on the even columns, counted from the left of the
# unmirrored device, so a mirrored device with an odd nf has them swapped.
proc columns {cx nf l side {orient 0}} {
    set pitch [expr {$l + 0.38}]
    set sign [expr {$orient eq "h" ? -1 : 1}]
    set xs {}
    for {set j [expr {$side eq "d" ? 0 : 1}]} {$j <= $nf} {incr j 2} {
        lappend xs [expr {$cx + $sign * ($j - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# Metal2 strap, via1 on each column
proc strap {x1 x2 y xs} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach x $xs { via via1 $x $y }
}

# columns down to a tap at y
proc drop {xs cy w y} {
    foreach x $xs {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$cy - $w / 2.0}]
    }
}

# gate bar up to a via1 at y
proc gate {x cy w y} {
    rect metal1 [expr {$x - 0.25}] [expr {$cy + $w / 2.0 + 0.045}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via1 $x $y
}

# column to gate bar, for diodes and dummies
proc bridge {x cy w} {
    rect metal1 [expr {$x - 0.13}] [expr {$cy + $w / 2.0 - 0.2}] [expr {$x + 0.13}] [expr {$cy + $w / 2.0 + 0.205}]
}

# tap strip
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
proc tap_row {diff cont y x1 x2} { tap $diff $cont $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }

# Metal3 down to Metal1
proc stack {x y} {
    rect metal2 [expr {$x - 0.55}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    via via2 $x $y
    via via1 [expr {$x - 0.35}] $y
}

# net name on metal, no port
proc tag {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make
    select clear
}


# via stack from metal a up to metal b
proc tower {x y a b} {
    set pads {0.6 0.6 0.6 0.6 1.2 2.0}
    for {set m $a} {$m <= $b} {incr m} {
        set half [expr {[lindex $pads [expr {$m - 1}]] / 2.0}]
        rect metal$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set m $a} {$m < $b} {incr m} {
        if {$m == 5} {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        } else {
            via via$m $x $y
        }
    }
}

# ------------------------------------------------------------------------------
# wells.tcl: integrators' nBuLay outlines and the nets of their wells
# ------------------------------------------------------------------------------

# The channel holds its leaves read-only from their GDS files, and flatten
# copies no paint from such cells, so the channel is read back from its GDS.
proc read_cell {cell} {
    if {$cell eq "channel"} {
        gds readonly false
        gds read ../channel.gds
    }
    load $cell
    units microns
}

# the integrator, or each integrator in a parent, with its outline
proc islands {cell} {
    if {$cell eq "integrator"} {
        select top cell
        return [list integrator [select bbox]]
    }
    set found {}
    foreach use [lsort [cellname list childinst $cell]] {
        if {[instance list celldef $use] ne "integrator"} continue
        select cell $use
        lappend found $use [box values]
        select clear
    }
    return $found
}

# the nBuLay inside an outline of the flattened cell
proc nbulay {outline} {
    box {*}[lmap value $outline {format %.3fum $value}]
    select area dnwell
    set found [select bbox]
    select clear
    return $found
}

# p-well and ring nets of the nBuLay, read at one point of its p-well tap and
# of its ring, because getnode traces the net again from every tile selected.
# The taps come back from a GDS file under other types.
proc well_nets {x1 y1 x2 y2} {
    set nets {}
    foreach {taps side} {
        hvpsd,hvpsc,hvptapdiff,hvpsubdiffcont middle
        nsd,nsc,ntapdiff,ntapdiffcont         left
    } {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        select area $taps
        lassign [select bbox] tx1 ty1 tx2 ty2
        select clear
        set x [expr {$side eq "left" ? $tx1 + 0.1 : ($tx1 + $tx2) / 2.0}]
        set y [expr {($ty1 + $ty2) / 2.0}]
        box [format %.3fum [expr {$x - 0.02}]] [format %.3fum [expr {$y - 0.02}]] \
            [format %.3fum [expr {$x + 0.02}]] [format %.3fum [expr {$y + 0.02}]]
        select area $taps
        lappend nets [lsort -unique [getnode]]
        select clear
    }
    return $nets
}

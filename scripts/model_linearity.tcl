# ------------------------------------------------------------------------------
# model_linearity.tcl: model and transistor nonlinearity per corner
# ------------------------------------------------------------------------------
# Reads the tables that make model-linearity leaves and prints both figures.
package require csv
set folder [lindex $argv 0]

proc read_rows {path row} {
    if {![file readable $path]} {
        puts stderr "model_linearity: $path not readable"
        exit 1
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name corner value
        if {$name eq $row} {
            dict set values $corner $value
        }
    }
    return $values
}

set transistor [read_rows [file join $folder transistor spec values.csv] nonlinearity]
set model [read_rows [file join $folder model spec values.csv] model_nonlinearity]

# a corner without both figures fails the record
set status 0
puts [format "%-8s %15s %10s" corner transistor_pct model_pct]
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    set figures {}
    foreach table [list $transistor $model] {
        if {[dict exists $table $corner]} {
            lappend figures [dict get $table $corner]
        } else {
            lappend figures missing
            set status 1
        }
    }
    puts [format "%-8s %15s %10s" $corner {*}$figures]
}
exit $status

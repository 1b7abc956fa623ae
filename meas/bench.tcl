# ------------------------------------------------------------------------------
# bench.tcl: settings and ngspice runs of a command bench
# ------------------------------------------------------------------------------
package provide bench 1.0

namespace eval bench {}

# SIGNOFF_* settings of a command bench as a dict; a missing one stops the
# bench with exit status 2.
proc bench::environment {bench names} {
    global env
    set settings {}
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
        dict set settings $name $env($name)
    }
    return $settings
}

# Writes a deck in the run folder and runs ngspice on it. Any error voids the
# run, so that a missing figure never turns into a default. Returns the log.
proc bench::simulate {folder name text} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice failed to run $name: $message"
    }
    set log [read [set channel [open [file join $folder $name.log]]]][close $channel]
    if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted|Timestep too small).*$} $log line]} {
        error "ngspice reported in $name: $line"
    }
    return $log
}

# ------------------------------------------------------------------------------
# all.tcl: runs every tcltest file and sums the results
# ------------------------------------------------------------------------------
# Each file runs in its own tclsh. Names listed in tests/misses (one per line,
# with its reason after the name) are known misses: they are reported, and
# fail nothing.
set here [file dirname [file normalize [info script]]]

set misses {}
set list [file join $here misses]
if {[file exists $list]} {
    set channel [open $list]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set files [lsort [glob -directory $here *.test]]
if {![llength $files]} {
    puts "no test files"
    exit 1
}
foreach file $files {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: no tests ran"
        incr failed
        continue
    }
    incr passed $pass
    foreach name [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {[string match "====*" $name]} {
            continue
        }
        if {$name in $misses} {
            puts "known miss: $name"
            incr missed
        } else {
            incr failed
        }
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, which counts as failed"
        incr failed $skip
    }
}
puts "$passed passed, $failed failed"
if {$missed} {
    puts "$missed known misses"
}
exit [expr {$failed > 0}]

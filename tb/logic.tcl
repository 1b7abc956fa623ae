# ------------------------------------------------------------------------------
# logic.tcl: controller testbench and reset test in Icarus
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc simulate {name sources} {
    global root work
    set image [file join $work $name.vvp]
    file delete $image
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} output]} {
        puts $output
        fail "$name does not compile"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        fail "$name ended with an error"
    }
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    return $output
}

# The figure must be printed exactly once, as a count.
proc count {output name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        fail "no single count $name in the output"
    }
    return [lindex $values 1]
}

proc report {output} {
    foreach line [split $output \n] {
        if {[string match "FAIL*" $line]} {
            puts $line
        }
    }
}

# ------------------------------------------------------------------------------
# Controller testbench
# ------------------------------------------------------------------------------
set output [simulate ilmara_tb {rtl/ilmara_control.sv model/ilmara.sv tb/ilmara_tb.sv}]
report $output
set checks   [count $output checks]
set failures [count $output failures]
if {$checks == 0} {
    fail "the testbench made no check"
}

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
set output [simulate reset_tb {rtl/ilmara_control.sv tb/reset_tb.sv}]
report $output
set reset_checks [count $output reset_checks]
set unknowns     [count $output reset_unknowns]
if {$reset_checks == 0} {
    fail "the reset test made no check"
}

puts "checks = $checks"
puts "failures = $failures"
puts "reset_checks = $reset_checks"
puts "reset_unknowns = $unknowns"

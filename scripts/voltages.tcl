# ------------------------------------------------------------------------------
# voltages.tcl: MOS terminal voltages against the 3.3 V length rule
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/voltages.tcl CORNER
# Every MOS of the channel is listed whose terminals see more than 3.3 V
# against each other, enabled and in sleep, by class of stress. Such a device
# needs L of at least 0.6 um (NMOS) or 0.5 um (PMOS); the script fails on a
# shorter one.
set root [file dirname [file dirname [file normalize [info script]]]]
set corner [lindex $argv 0]
set corners {
    tt      {tt typ 27  3.3 1.2}
    ss_cold {ss wcs -20 3.0 1.08}
    ss_hot  {ss wcs 85  3.0 1.08}
    ff_cold {ff bcs -20 3.6 1.32}
    ff_hot  {ff bcs 85  3.6 1.32}
}
if {![dict exists $corners $corner]} {
    puts stderr "voltages: unknown corner '$corner'"
    exit 2
}
lassign [dict get $corners $corner] mos passive temp vdd dvdd
set limit 3.3
set min_length {nmos 0.6e-6 pmos 0.5e-6}
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
proc spice_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\s\$.*|;.*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc spice_value {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $word -> number unit]} {
        error "voltages: cannot read the value '$word'"
    }
    if {$unit ne ""} {
        set number [expr {$number * [dict get $scales [string tolower $unit]]}]
    }
    return $number
}

set subckts {}
set files [glob [file join $root build xschem *.spice]]
lappend files [file join $root spice ilmara.sp]
foreach file [concat $files [list [file join $root spice channel.sp]]] {
    set current ""
    foreach line [spice_lines $file] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set pins {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} { lappend pins $word }
                }
                dict set subckts $current pins $pins
                dict set subckts $current body {}
            }
            .ends { set current "" }
            x* {
                if {$current ne ""} {
                    dict with subckts $current { lappend body $words }
                }
            }
        }
    }
}

# flattened MOS list: path kind d g s b l
proc flatten {subckts name prefix map} {
    set devices {}
    foreach words [dict get $subckts $name body] {
        set instance [lindex $words 0]
        set nodes {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend params {*}[split $word =]
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set mapped {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$node in {0 vss gnd}} {
                lappend mapped $node
            } else {
                lappend mapped $prefix$node
            }
        }
        if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
            lappend devices [list $prefix$instance [string range $model 8 end] {*}$mapped \
                [spice_value [dict get $params l]]]
        } elseif {[dict exists $subckts $model]} {
            set child {}
            foreach pin [dict get $subckts $model pins] node $mapped {
                dict set child $pin $node
            }
            lappend devices {*}[flatten $subckts $model $prefix$instance. $child]
        }
    }
    return $devices
}

set top_pins {in out qinj tbus iref en trim0 trim1 trim2 trim3 tsel0 tsel1 fire vdd dvdd 0}
set map {}
foreach pin [dict get $subckts ilmara pins] node $top_pins {
    dict set map $pin $node
}
set devices [flatten $subckts ilmara xdut. $map]
if {![llength $devices]} {
    puts stderr "voltages: no MOS found in the channel"
    exit 1
}

# ------------------------------------------------------------------------------
# Operating points, enabled and in sleep
# ------------------------------------------------------------------------------
set folder [file join $root build voltages $corner]
file mkdir $folder
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi '$models/osdi/$model.osdi'"
}
close $init

set states {enabled 1 sleep 0}
cd $folder
foreach {state awake} $states {
    set deck [open [file join $folder $state.sp] w]
    puts $deck "* voltages: operating point, $state, $corner"
    puts $deck ".lib $models/models/cornerMOShv.lib mos_$mos"
    puts $deck ".lib $models/models/cornerRES.lib res_$passive"
    puts $deck ".lib $models/models/cornerCAP.lib cap_$passive"
    puts $deck ".lib $models/models/cornerDIO.lib dio_$mos"
    puts $deck ".option method=gear reltol=1e-4"
    puts $deck ".temp $temp"
    puts $deck ".param vdd=$vdd dvdd=$dvdd"
    puts $deck ".param code=15 amp=0 tstep=1 awake=$awake ten=1 tsel=0 tfire=1 thold=1"
    foreach file $files {
        puts $deck ".include $file"
    }
    puts $deck ".include [file join $root benches fixture.sp]"
    puts $deck ".include [file join $root benches preamp_step.sp]"
    puts $deck ".control"
    puts $deck "op"
    puts $deck "print all > $state.txt"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    file delete [file join $folder $state.txt]
    set log [file join $folder $state.log]
    catch {exec ngspice -b $state.sp > $log 2>@1}
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted).*$} $text line]} {
        puts stderr "voltages: ngspice in state $state: $line"
        exit 1
    }
    if {![file exists [file join $folder $state.txt]]} {
        puts stderr "voltages: ngspice wrote no operating point in state $state"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Listing
# ------------------------------------------------------------------------------
# Each device state above the limit falls in one class: gate oxide (VGS, VGD
# or VGB), else drain to source (VDS), else a junction alone (VDB or VSB).
set failures 0
set counts {}
foreach class {oxide channel junction} {
    foreach {state awake} $states {
        dict set counts $class.$state 0
    }
}
set rows {oxide {} channel {} junction {}}
foreach {state awake} $states {
    set voltages {0 0.0 vss 0.0 gnd 0.0}
    set channel [open [file join $folder $state.txt]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set voltages [string tolower $name] $value
        }
    }
    close $channel
    if {[dict size $voltages] < 10} {
        puts stderr "voltages: no node voltages read in state $state"
        exit 1
    }
    foreach device $devices {
        lassign $device path kind drain gate source body length
        set v {}
        foreach node [list $drain $gate $source $body] {
            if {![dict exists $voltages $node]} {
                puts stderr "voltages: no voltage for node $node of $path"
                exit 1
            }
            lappend v [dict get $voltages $node]
        }
        lassign $v vd vg vs vb
        set pairs [list [expr {$vg - $vs}] [expr {$vg - $vd}] [expr {$vd - $vs}] [expr {$vg - $vb}]]
        lassign $pairs vgs vgd vds vgb
        set junction [expr {max(abs($vd - $vb), abs($vs - $vb))}]
        if {max(abs($vgs), abs($vgd), abs($vgb)) > $limit} {
            set class oxide
        } elseif {abs($vds) > $limit} {
            set class channel
        } elseif {$junction > $limit} {
            set class junction
        } else {
            continue
        }
        dict incr counts $class.$state
        set short [expr {$length < [dict get $min_length $kind] - 1e-9}]
        if {$short} {
            incr failures
        }
        dict lappend rows $class [format "%-34s %-5s %-8s %8.3f %8.3f %8.3f %8.3f %7.2f%s" $path $kind \
            $state {*}$pairs [expr {$length * 1e6}] [expr {$short ? "  SHORT" : ""}]]
    }
}

set titles {
    oxide    "Gate-oxide stress: VGS, VGD or VGB above"
    channel  "Drain-source stress: VDS above, gate oxide within"
    junction "Junction stress alone: VDB or VSB above"
}
foreach class {oxide channel junction} {
    puts "[dict get $titles $class] $limit V at $corner"
    puts [format "%-34s %-5s %-8s %8s %8s %8s %8s %7s" device kind state vgs vgd vds vgb l_um]
    foreach row [dict get $rows $class] {
        puts $row
    }
    puts ""
}
set total 0
set labels {
    oxide    "gate oxide above"
    channel  "drain-source, oxide within, above"
    junction "junction alone above"
}
foreach class {oxide channel junction} {
    set count [llength [dict get $rows $class]]
    incr total $count
    puts [format "%s %s V: %d device states (enabled %d, sleep %d)" [dict get $labels $class] $limit \
        $count [dict get $counts $class.enabled] [dict get $counts $class.sleep]]
}
puts "devices above $limit V: $total, of which too short: $failures"
exit [expr {$failures > 0}]

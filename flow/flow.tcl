# ------------------------------------------------------------------------------
# flow.tcl: controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Each run starts from an empty folder, so that no stale result can be reported.
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# ------------------------------------------------------------------------------
# Stock flow, then KLayout DRC of the final GDS
# ------------------------------------------------------------------------------
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
              WORK_HOME=$work ILMARA_ROOT=$root]
set start [clock milliseconds]
foreach target {finish drc} {
    if {[catch {exec {*}$make $target >>& $log} message]} {
        puts stderr [exec tail -n 30 $log]
        fail "make $target failed, see $log"
    }
}
puts "flow_wall_s = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"

# ------------------------------------------------------------------------------
# Parasitics and timing at each corner with the 5% derate
# ------------------------------------------------------------------------------
set figures [file join $work figures.txt]
set env(ILMARA_ROOT)    $root
set env(ILMARA_WORK)    $work
set env(ILMARA_FIGURES) $figures
if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow report.tcl] \
                >& [file join $work report.log]} message]} {
    puts stderr [exec tail -n 30 [file join $work report.log]]
    fail "timing report failed, see [file join $work report.log]"
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
proc read_file {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc lyrdb_items {path} {
    set text [read_file $path]
    if {![string match "*<report-database>*" $text]} {
        fail "not a KLayout report database: $path"
    }
    return [regexp -all {<item>} $text]
}

set reports [file join $work reports ihp-sg13g2 ilmara_control base]
set route_drc [regexp -all -line {^\s*violation type:} [read_file [file join $reports 5_route_drc.rpt]]]

# The stock deck's density rules hold over chip areas of up to 800 um, which
# the chip's own fill meets. They are counted apart, from a second run without them.
set gds [file join $work results ihp-sg13g2 ilmara_control base 6_final.gds]
set drc_all [lyrdb_items [file join $reports 6_drc.lyrdb]]
set drc_local_db [file join $work drc_local.lyrdb]
if {[catch {exec klayout -zz -rd in_gds=$gds -rd report_file=$drc_local_db \
                -rd densityRules=false -r $env(FLOW_HOME)/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc \
                >& [file join $work drc_local.log]} message]} {
    fail "KLayout DRC without density rules failed: $message"
}
set drc_local [lyrdb_items $drc_local_db]

# ------------------------------------------------------------------------------
# Timing figures from the report
# ------------------------------------------------------------------------------
set found [dict create]
foreach line [split [read_file $figures] \n] {
    if {[llength $line] == 2} {
        dict set found {*}$line
    }
}
set names {antenna_nets setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns
           sdi_setup_ns sdi_hold_ns load_setup_ns load_hold_ns rst_n_setup_ns rst_n_hold_ns
           output_settle_ns}
foreach name $names {
    if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
        fail "timing report gave no figure $name"
    }
    if {abs([dict get $found $name]) > 1000} {
        fail "timing report gave $name [dict get $found $name], so no path was timed"
    }
}

set antennas [dict get $found antenna_nets]
puts "route_drc = $route_drc"
puts "antenna_nets = $antennas"
puts "drc_local = $drc_local"
puts "drc_density = [expr {$drc_all - $drc_local}]"
puts "violations = [expr {$route_drc + $antennas + $drc_local}]"
foreach corner {slow fast} {
    set setup [dict get $found setup_${corner}_ns]
    set hold  [dict get $found hold_${corner}_ns]
    puts "setup_${corner}_ns = $setup"
    puts "hold_${corner}_ns = $hold"
    puts "slack_${corner}_ns = [expr {min($setup, $hold)}]"
}
foreach name [lrange $names 5 end] {
    puts "$name = [dict get $found $name]"
}

# ------------------------------------------------------------------------------
# report.tcl: slack of the routed controller at each corner
# ------------------------------------------------------------------------------
set root     $env(ILMARA_ROOT)
set work     $env(ILMARA_WORK)
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results  [file join $work results ihp-sg13g2 ilmara_control base]

# ------------------------------------------------------------------------------
# Design, libraries and constraints
# ------------------------------------------------------------------------------
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
    read_liberty -corner $corner [file join $platform lib $library]
}
read_db [file join $results 6_final.odb]
read_sdc [file join $root flow ilmara_control.sdc]
set_propagated_clock [all_clocks]

# Set again here, so that the figures never depend on what the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Parasitics: nominal extraction scaled by 11% to each corner
# ------------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
foreach {corner factor} {slow 1.11 fast 0.89} {
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    set spef [file join $work $corner.spef]
    write_spef $spef
    read_spef -corner $corner $spef
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set figures [open $env(ILMARA_FIGURES) w]

proc figure {name value} {
    puts $::figures [format "%-22s %s" $name $value]
}

figure antenna_nets [check_antennas -report_file [file join $work antennas.log]]

foreach corner [dict keys $libraries] {
    figure setup_${corner}_ns [format %.4f [worst_slack -corner $corner -max]]
    figure hold_${corner}_ns  [format %.4f [worst_slack -corner $corner -min]]
    report_checks -path_delay min_max -scenes $corner -fields {slew capacitance} \
        -digits 3 > [file join $work paths_$corner.rpt]
}

# Pin timing: the largest setup or hold time that any corner asks for at the pin
# is the constrained 5 ns less the worst slack of its paths.
proc worst_path_slack {from delay} {
    set worst 1e30
    foreach corner [dict keys $::libraries] {
        foreach path [find_timing_paths -from $from -path_delay $delay -scenes $corner \
                          -group_path_count 100 -sort_by_slack] {
            set worst [expr {min($worst, [$path slack] * 1e9)}]
        }
    }
    if {$worst >= 1e29} {
        error "no $delay path from [get_full_name $from]"
    }
    return $worst
}

foreach port {sdi load rst_n} {
    figure ${port}_setup_ns [format %.3f [expr {5.0 - [worst_path_slack [get_ports $port] max]}]]
    figure ${port}_hold_ns  [format %.3f [expr {5.0 - [worst_path_slack [get_ports $port] min]}]]
}

# outputs: latest settling after the sclk edge, against the 15 ns budget
set worst 1e30
foreach corner [dict keys $libraries] {
    foreach path [find_timing_paths -from [all_registers -clock_pins] -to [all_outputs] -path_delay max \
                      -scenes $corner -group_path_count 100] {
        set worst [expr {min($worst, [$path slack] * 1e9)}]
    }
}
if {$worst >= 1e29} {
    error "no path from sclk to an output"
}
figure output_settle_ns [format %.3f [expr {15.0 - $worst}]]

close $figures

# ------------------------------------------------------------------------------
# fit.tcl: model parameters from transistor runs at one corner
# ------------------------------------------------------------------------------
# At tt the two fit decks take about 40 s together on one core.
package provide fit 1.0
source [file join [file dirname [file normalize [info script]]] .. meas shaper.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas bench.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi 3.14159265358979

    # fit bands: the pulse lives below a few times the integrators' w0
    variable band_low  10e3
    variable band_high 10e6
    variable diff_low  1e3

    # wake run: en rises at ten, the step comes 2 us later
    variable enable_time 100e-9
    variable wake_delay  2e-6
    variable settle_mv   10
}

# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

# name = value lines of a log
proc fit::printed {log names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![shaper::is_number $value]} {
            error "fit: $name not printed"
        }
        dict set values $name $value
    }
    return $values
}

# Columns of wrdata text as lists, checked for numbers.
proc fit::columns {path count} {
    if {![file readable $path]} {
        error "fit: $path not readable"
    }
    set channel [open $path]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set result [lrepeat $count {}]
    foreach row $rows {
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] < $count} {
            error "fit: $path has a short row"
        }
        for {set i 0} {$i < $count} {incr i} {
            set word [lindex $words $i]
            if {![shaper::is_number $word]} {
                error "fit: $path holds $word"
            }
            lset result $i [concat [lindex $result $i] [list $word]]
        }
    }
    if {[llength [lindex $result 0]] < 3} {
        error "fit: $path holds fewer than three rows"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Channel in the usual fixture: operating point, ac at codes 8, 0 and 15, the
# input swept in DC, a wake from discharged sleep with a step 2 us after en,
# and a short pulse of the channel enabled at its operating point.
proc fit::channel_deck {header netlist vdd} {
    variable root
    variable enable_time
    variable wake_delay
    set step_time [expr {$enable_time + $wake_delay}]
    set sweep_low -0.8
    set sweep_high [format %.3f [expr {$vdd - 0.8}]]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @TEN@ $enable_time @WAKESTEP@ $step_time @LOW@ $sweep_low @HIGH@ $sweep_high] {* model fit: channel in place at one corner
.include @HEADER@
.include @NETLIST@
.param code=8 amp=0 tstep=@WAKESTEP@ awake=1 ten=@TEN@ tsel=0 tfire=1 thold=1
.include @ROOT@/spice/ilmara.sp
.include @ROOT@/benches/fixture.sp

* preamplifier: step with a 5 ns edge and a 50 us decay, an ac source in series
bpre  pre0 0 v = 0.8 + amp * (time > tstep ? min((time - tstep) / 5n, 1) * exp(-(time - tstep) / 50u) : 0)
vpre  pre  pre0 dc 0 ac 1
rpre  pre  in 1k
vqinj qinj 0 0.8

* replica of Cinj
vcrep crep 0 dc 0 ac 1
xcrep crep 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1

.control
save v(in) v(xdut.xch.node1) v(xdut.xch.node2) v(xdut.xch.node3) v(out) v(xdut.xch.vref) v(xdut.xch.xtest.drive) i(vcrep)
op
let in_level = v(in)
let node1_level = v(xdut.xch.node1)
let node2_level = v(xdut.xch.node2)
let node3_level = v(xdut.xch.node3)
let baseline = v(out)
let vref = v(xdut.xch.vref)
let rest_level = v(xdut.xch.xtest.drive)
echo "in_level = $&in_level"
echo "node1_level = $&node1_level"
echo "node2_level = $&node2_level"
echo "node3_level = $&node3_level"
echo "baseline = $&baseline"
echo "vref = $&vref"
echo "rest_level = $&rest_level"
destroy all

alterparam code=8
reset
ac dec 40 1k 1g
wrdata ac_code8.txt v(xdut.xch.node1) v(xdut.xch.node2) v(xdut.xch.node3) v(out) i(vcrep)
destroy all

alterparam code=0
reset
ac dec 40 1k 1g
wrdata ac_code0.txt v(xdut.xch.node1) v(xdut.xch.node2) v(xdut.xch.node3) v(out) i(vcrep)
destroy all

alterparam code=15
reset
ac dec 40 1k 1g
wrdata ac_code15.txt v(xdut.xch.node1) v(xdut.xch.node2) v(xdut.xch.node3) v(out) i(vcrep)
destroy all

alterparam code=8
reset
dc vpre @LOW@ @HIGH@ 10m
wrdata follower.txt v(in) v(xdut.xch.node1) v(xdut.xch.node2)
destroy all

save v(out)
alterparam amp=0.25
alterparam awake=0
reset
tran 2n 2.5u uic
wrdata wake.txt v(out)
destroy all

alterparam awake=1
alterparam tstep=100n
reset
tran 2n 0.7u
wrdata awake.txt v(out)
.endc
.end
}]
}

# output_amp with Rf and Rg on an ideal VREF of 16/30 vdd, swept to its limits
proc fit::amplifier_deck {header netlist} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist] {* model fit: output_amp static transfer
.include @HEADER@
.include @NETLIST@
vsup    vdd     0       {vdd}
vref0   vref0   0       {vdd * 16 / 30}
rref    vref0   vref    10
ibias   ibias   0       10u
ven     en      0       {vdd}
ven_b   en_b    0       0
vinp    inp     vref0   0
cload   out     0       10p
xdut inp fb fb out vref ibias en en_b vdd 0 output_amp

.control
save v(out) v(inp) v(vref0)
dc vinp -0.2 0.2 0.5m
let x = v(inp) - v(vref0)
let y = v(out) - v(vref0)
wrdata amplifier.txt x y
.endc
.end
}]
}

# ------------------------------------------------------------------------------
# Linear least squares
# ------------------------------------------------------------------------------

# Solves the normal equations of rows (lists of coefficients) against right-hand
# sides, by Gaussian elimination with partial pivoting.
proc fit::least_squares {rows rights} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows right $rights {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + [lindex $row $i] * $right}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {$normal($pivot,$column) == 0} {
            error "fit: singular least-squares problem"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $normal($column,$j)
            set normal($column,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$normal($i,$size) / $normal($i,$i)}]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# Section fits
# ------------------------------------------------------------------------------

# A response as lists of frequency, real and imaginary part of output over
# input, inside a band.
proc fit::response {frequencies outputs inputs low high} {
    set result {}
    foreach f $frequencies out $outputs in $inputs {
        if {$f < $low || $f > $high} continue
        lassign $out or oi
        lassign $in ir ii
        set magnitude [expr {$ir * $ir + $ii * $ii}]
        if {$magnitude == 0} {
            error "fit: zero input at $f Hz"
        }
        lappend result [list $f [expr {($or * $ir + $oi * $ii) / $magnitude}] \
                                [expr {($oi * $ir - $or * $ii) / $magnitude}]]
    }
    if {[llength $result] < 5} {
        error "fit: fewer than five points in the band"
    }
    return $result
}

# gain / (1 + s d / w0 + s^2 / w0^2) from 1/H = c0 + c1 s + c2 s^2, each point
# weighted by |H| so that the relative error of H is minimised.
# Returns a dict of gain, w0, d.
proc fit::pole_pair {points} {
    variable pi
    set scale [expr {2 * $pi * 1e6}]
    set even_rows {}
    set even_rights {}
    set odd_rows {}
    set odd_rights {}
    foreach point $points {
        lassign $point f hr hi
        set w [expr {2 * $pi * $f / $scale}]
        set magnitude2 [expr {$hr * $hr + $hi * $hi}]
        set weight [expr {sqrt($magnitude2)}]
        set inverse_real [expr {$hr / $magnitude2}]
        set inverse_imag [expr {-$hi / $magnitude2}]
        lappend even_rows [list $weight [expr {-$weight * $w * $w}]]
        lappend even_rights [expr {$weight * $inverse_real}]
        lappend odd_rows [list [expr {$weight * $w}]]
        lappend odd_rights [expr {$weight * $inverse_imag}]
    }
    lassign [least_squares $even_rows $even_rights] c0 c2
    lassign [least_squares $odd_rows $odd_rights] c1
    if {$c0 <= 0 || $c2 <= 0 || $c1 <= 0} {
        error "fit: pole pair with c0 $c0, c1 $c1, c2 $c2"
    }
    set w0 [expr {sqrt($c0 / $c2) * $scale}]
    return [dict create gain [expr {1.0 / $c0}] w0 $w0 d [expr {$c1 / $c0 * $w0 / $scale}]]
}

# gain (1 + n1 s + n2 s^2) / (1 + s d / w0 + s^2 / w0^2) from
# H (1 + a1 s + a2 s^2) = b0 + b1 s + b2 s^2, re-weighted on every pass
# towards the relative error of H. The numerator holds the feedthrough of C1
# past the follower. Returns a dict of gain, w0, d, n1, n2.
proc fit::integrator {points} {
    variable pi
    set scale [expr {2 * $pi * 1e6}]
    set a1 0.0
    set a2 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set rows {}
        set rights {}
        foreach point $points {
            lassign $point f hr hi
            set w [expr {2 * $pi * $f / $scale}]
            set weight [expr {1.0 / sqrt(($hr * $hr + $hi * $hi)
                                         * ((1 - $a2 * $w * $w) ** 2 + ($a1 * $w) ** 2))}]
            lappend rows [list $weight 0.0 [expr {-$weight * $w * $w}] \
                              [expr {$weight * $w * $hi}] [expr {$weight * $w * $w * $hr}]]
            lappend rights [expr {$weight * $hr}]
            lappend rows [list 0.0 [expr {$weight * $w}] 0.0 \
                              [expr {-$weight * $w * $hr}] [expr {$weight * $w * $w * $hi}]]
            lappend rights [expr {$weight * $hi}]
        }
        lassign [least_squares $rows $rights] b0 b1 b2 a1 a2
    }
    if {$b0 <= 0 || $a1 <= 0 || $a2 <= 0} {
        error "fit: integrator with b0 $b0, a1 $a1, a2 $a2"
    }
    set w0 [expr {$scale / sqrt($a2)}]
    return [dict create gain $b0 w0 $w0 d [expr {$a1 * $w0 / $scale}] \
                n1 [expr {$b1 / $b0 / $scale}] n2 [expr {$b2 / $b0 / $scale / $scale}]]
}

# k (1 + s tz) / (1 + s tau) from H (1 + s tau) = b0 + b1 s, by iterated
# re-weighting towards the relative error of H. Returns a dict of k, tz, tau.
proc fit::lead_lag {points} {
    variable pi
    set scale [expr {2 * $pi * 1e6}]
    set tau 0.0
    for {set pass 0} {$pass < 6} {incr pass} {
        set rows {}
        set rights {}
        foreach point $points {
            lassign $point f hr hi
            set w [expr {2 * $pi * $f / $scale}]
            set weight [expr {1.0 / sqrt(($hr * $hr + $hi * $hi) * (1 + $w * $w * $tau * $tau))}]
            lappend rows [list $weight 0.0 [expr {$weight * $w * $hi}]]
            lappend rights [expr {$weight * $hr}]
            lappend rows [list 0.0 [expr {$weight * $w}] [expr {-$weight * $w * $hr}]]
            lappend rights [expr {$weight * $hi}]
        }
        lassign [least_squares $rows $rights] b0 b1 tau
    }
    if {$b0 <= 0 || $b1 <= 0 || $tau <= 0} {
        error "fit: differentiator with b0 $b0, b1 $b1, tau $tau"
    }
    return [dict create k $b0 tz [expr {$b1 / $b0 / $scale}] tau [expr {$tau / $scale}]]
}

# Sections of one ac record: node1 over the source, node2 over node1, node3
# over node2, out over node3. The source is 1 V, so node1 is its own ratio.
proc fit::sections {path} {
    variable band_low
    variable band_high
    variable diff_low
    lassign [columns $path 15] f n1r n1i - n2r n2i - n3r n3i - outr outi - cr ci
    set unit {}
    set node1 {}
    set node2 {}
    set node3 {}
    set output {}
    foreach a $n1r b $n1i c $n2r d $n2i e $n3r g $n3i h $outr k $outi {
        lappend unit {1.0 0.0}
        lappend node1 [list $a $b]
        lappend node2 [list $c $d]
        lappend node3 [list $e $g]
        lappend output [list $h $k]
    }
    set result {}
    dict set result int1 [integrator [response $f $node1 $unit $band_low $band_high]]
    dict set result int2 [integrator [response $f $node2 $node1 $band_low $band_high]]
    dict set result diff [lead_lag [response $f $node3 $node2 $diff_low $band_high]]
    dict set result amp [pole_pair [response $f $output $node3 $band_low $band_high]]

    # Cinj from the replica's admittance near 1 MHz
    variable pi
    foreach frequency $f real $cr imag $ci {
        if {$frequency >= 1e6} {
            dict set result cinj [expr {hypot($real, $imag) / (2 * $pi * $frequency)}]
            break
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Static transfers
# ------------------------------------------------------------------------------

# Points of a swept curve with x rising by at least 1 uV; flat or folded
# stretches keep their first point.
proc fit::rising {xs ys} {
    set points {}
    set last -1e99
    foreach x $xs y $ys {
        if {$x > $last + 1e-6} {
            lappend points [list $x $y]
            set last $x
        }
    }
    if {[llength $points] < 3} {
        error "fit: a static transfer with fewer than three rising points"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

# Latency (en to out within settle_mv of the baseline), the baseline error
# then and its time constant, and the errors 2 us after en.
proc fit::wake {folder baseline} {
    variable enable_time
    variable wake_delay
    variable settle_mv
    set edge 2.5e-9
    set wave [shaper::read_wave [file join $folder wake.txt]]
    set awake [shaper::read_wave [file join $folder awake.txt]]

    # last time out lies outside the settling band before the step
    set step_time [expr {$enable_time + $wake_delay + $edge}]
    set limit [expr {$settle_mv * 1e-3}]
    set latency_end {}
    set decay_end {}
    foreach time [dict get $wave t] value [dict get $wave v] {
        if {$time < $enable_time || $time > $step_time - 5e-9} continue
        if {abs($value - $baseline) > $limit} {
            set latency_end $time
            set latency_sign [expr {$value > $baseline ? 1 : -1}]
        }
        if {abs($value - $baseline) > $limit / exp(1)} {
            set decay_end $time
        }
    }
    if {$latency_end eq ""} {
        set latency_end $enable_time
        set latency_sign 1
    }
    if {$decay_end eq "" || $decay_end <= $latency_end} {
        set decay_end [expr {$latency_end + 1e-9}]
    }

    set window_from [expr {$step_time - 20e-9}]
    set window_to [expr {$step_time - 2e-9}]
    lassign [shaper::pulse $wave $step_time $window_from $window_to] late_base late_amplitude
    lassign [shaper::pulse $awake [expr {100e-9 + $edge}] 50e-9 95e-9] - amplitude
    return [dict create \
        wake_latency [expr {$latency_end - $enable_time}] \
        wake_base    [expr {$latency_sign * $limit}] \
        wake_tau     [expr {$decay_end - $latency_end}] \
        wake_drift   [expr {$late_base - $baseline}] \
        wake_amp     [expr {$late_amplitude / $amplitude - 1}] \
        wake_hold    $wake_delay]
}

# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

# Runs both decks in folder and returns every parameter of the model as a dict,
# with the static transfers under curves.
proc fit::corner {folder header netlist vdd} {
    bench::simulate $folder model_channel [channel_deck $header $netlist $vdd]
    bench::simulate $folder model_amplifier [amplifier_deck $header $netlist]
    return [parameters $folder]
}

# Parameters from the records of both decks in folder.
proc fit::parameters {folder} {
    set log [read [set channel [open [file join $folder model_channel.log]]]][close $channel]
    set levels [printed $log {in_level node1_level node2_level node3_level baseline vref rest_level}]
    set nominal [sections [file join $folder ac_code8.txt]]
    set slow [sections [file join $folder ac_code15.txt]]
    set fast [sections [file join $folder ac_code0.txt]]

    set parameters $levels
    foreach section {int1 int2} {
        dict for {name value} [dict get $nominal $section] {
            dict set parameters ${section}_$name $value
        }
        set stretch [expr {[dict get $fast $section w0] / [dict get $slow $section w0]}]
        dict set parameters ${section}_ratio [expr {($stretch - 1) / 15.0}]
    }
    dict for {name value} [dict get $nominal diff] {
        dict set parameters diff_$name $value
    }
    set stretch [expr {[dict get $slow diff tau] / [dict get $fast diff tau]}]
    dict set parameters diff_ratio [expr {($stretch - 1) / 15.0}]
    dict for {name value} [dict get $nominal amp] {
        dict set parameters amp_$name $value
    }
    dict set parameters cinj [dict get $nominal cinj]
    dict set parameters sleep_level 0
    set parameters [dict merge $parameters [wake $folder [dict get $levels baseline]]]

    lassign [columns [file join $folder follower.txt] 6] - in - node1 - node2
    lassign [columns [file join $folder amplifier.txt] 4] - x - y
    dict set parameters curves [list [rising $in $node1] [rising $node1 $node2] [rising $x $y]]
    return $parameters
}

# Writes a parameter file of the model; changes is a dict of values to replace.
proc fit::write {path parameters {changes {}}} {
    set parameters [dict merge $parameters $changes]
    set channel [open $path w]
    puts $channel "# model parameters"
    dict for {name value} $parameters {
        if {$name eq "curves"} continue
        puts $channel [format "%-14s %.9g" $name $value]
    }
    set index 0
    foreach curve [dict get $parameters curves] {
        foreach point $curve {
            puts $channel [format "curve %d %.9g %.9g" $index {*}$point]
        }
        incr index
    }
    close $channel
}

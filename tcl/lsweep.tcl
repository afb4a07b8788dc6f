# Vth against channel length

package require Tcl 8.6
package require dose::cli 0.1
package require dose::spice 0.1
package provide dose::lsweep 0.1

namespace eval dose::lsweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lengths {0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0}
    variable current 100e-9
    variable tie 0.005
    variable grid 0.005
    variable step 0.001
    variable spec [list \
        {dev     nfet_01v8 {nfet_01v8 pfet_01v8} "device"} \
        [list corner tt $dose::spice::corners "process corner"] \
        {temp    27        double                "temperature in C"} \
        {vdd     1.8       double                "supply in V, also |Vds|"} \
        {vnoise  0.05      double                "noise on the gate in V"} \
        {w       1.0       double                "width in um"} \
        {samples 100       integer               "mismatch samples at each L"} \
        {seed    1         integer               "ngspice random seed"}]
}

proc dose::lsweep::main {args} {
    variable spec
    variable lengths

    if {$args in {-help -h}} {
        puts [dose::cli::help lsweep "Sweeps L and prints mean and sigma of Vth, the failure\
            margins at Vnoise, and the L whose mean Vth is closest to VDD/2." $spec]
        return 0
    }
    set options [dose::cli::options lsweep $spec $args]
    dict with options {}
    if {$vdd <= 0} {
        dose::cli::usage lsweep "-vdd $vdd must be more than 0"
    }
    if {$vnoise < 0 || $vnoise >= $vdd / 2.0} {
        dose::cli::usage lsweep "-vnoise $vnoise must lie from 0 to under VDD/2"
    }
    if {$w < 0.42 - 1e-9} {
        dose::cli::usage lsweep "-w $w is under the $dev model minimum of 0.42 um"
    }
    if {$samples < 2} {
        dose::cli::usage lsweep "-samples $samples gives no sigma, use 2 or more"
    }

    # simulate every length
    set folder [file join $dose::lsweep::root build lsweep \
        [join [list $dev $corner ${temp}C ${vdd}V w$w n$samples s$seed p[pid]] -]]
    puts "lsweep $dev at $corner, $temp C, VDD $vdd V, Vnoise $vnoise V, W $w um,\
        $samples samples, seed $seed"
    puts "running [expr {[llength $lengths] + 1}] ngspice processes in $folder"
    set rows [measure $dev $corner $temp $vdd $w $samples $seed $folder]

    # margins and the balance point
    set rows [margins $dev $rows $vdd $vnoise]
    puts [table $rows]
    puts [result $dev [balance [lmap row $rows {list [dict get $row l] [dict get $row vth]}] \
        [expr {$vdd / 2.0}]]]
    return 0
}

# One deck per length for the mismatch samples, and one nominal deck that
# holds every length and asks BSIM for its own vth.
proc dose::lsweep::measure {dev corner temp vdd w samples seed folder} {
    variable lengths

    set jobs {}
    set names {}
    foreach l $lengths index [Indices [llength $lengths]] {
        lappend names vth_$index bsim_$index
    }
    lappend jobs [list [file join $folder nominal] \
        [deck $dev $corner $temp $vdd $w $lengths 1 0 0] $names]
    foreach l $lengths {
        set names [lmap index [Indices $samples] {string cat vth_ $index}]
        lappend jobs [list [file join $folder l$l] \
            [deck $dev $corner $temp $vdd $w [lrepeat $samples $l] 0 1 $seed] $names]
    }
    set results [dose::spice::run $jobs]

    # mean from the nominal device, sigma from the samples
    set nominal [lindex $results 0]
    set rows {}
    foreach l $lengths index [Indices [llength $lengths]] values [lrange $results 1 end] {
        lappend rows [dict create l $l \
            vth [dict get $nominal vth_$index] \
            bsim [dict get $nominal bsim_$index] \
            sigma [sigma [dict values $values]]]
    }
    return $rows
}

proc dose::lsweep::deck {dev corner temp vdd w lengths bsim mismatch seed} {
    variable current
    variable step

    set model sky130_fd_pr__$dev
    set top [expr {max(2.0, $vdd)}]
    set lines [list "* lsweep $dev, $corner, $temp C, VDD $vdd V"]
    lappend lines {*}[dose::spice::header $corner $temp $mismatch]
    if {$mismatch} {
        lappend lines ".option seed=$seed"
    }

    # The gate source gives |Vgs| directly for both types, and each drain
    # has its own sense source.
    lappend lines "vsupply supply 0 $vdd"
    if {$dev eq "nfet_01v8"} {
        lappend lines "vgate gate 0 0"
    } else {
        lappend lines "vgate supply gate 0"
    }
    foreach l $lengths index [Indices [llength $lengths]] {
        if {$dev eq "nfet_01v8"} {
            lappend lines "vsense$index supply drain$index 0" \
                "x$index drain$index gate 0 0 $model w=$w l=$l"
        } else {
            lappend lines "vsense$index drain$index 0 0" \
                "x$index drain$index gate supply supply $model w=$w l=$l"
        }
    }

    # sweep the gate and find each device's current
    lappend lines .control "dc vgate 0 $top $step"
    foreach l $lengths index [Indices [llength $lengths]] {
        set target [format %.6g [expr {$current * $w / $l}]]
        lappend lines "meas dc vth_$index when i(vsense$index)=$target"
    }
    if {$bsim} {
        lappend lines "alter vgate dc=[expr {$vdd / 2.0}]" op
        foreach index [Indices [llength $lengths]] {
            lappend lines "let bsim_$index = @m.x$index.m$model\[vth\]" "print bsim_$index"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc dose::lsweep::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two or more samples, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Low- and high-input margins in sigmas. A low input leaves an nfet off and
# turns a pfet on, so the two margins swap between the types.
proc dose::lsweep::margins {dev rows vdd vnoise} {
    set result {}
    foreach row $rows {
        dict with row {
            if {$sigma <= 0} {
                error "sigma of Vth at L = $l um is $sigma, not positive"
            }
            set off [expr {($vth - $vnoise) / $sigma}]
            set on [expr {($vdd - $vnoise - $vth) / $sigma}]
            if {$dev eq "nfet_01v8"} {
                set low $off
                set high $on
            } else {
                set low $on
                set high $off
            }
        }
        dict set row low $low
        dict set row high $high
        dict set row p_low [tail $low]
        dict set row p_high [tail $high]
        lappend result $row
    }
    return $result
}

# Natural log of the upper normal tail Q(x), which stays finite where Q
# itself would underflow (x past about 38)
proc dose::lsweep::tail {x} {
    if {![dose::spice::finite $x]} {
        error "margin $x is not a number"
    }
    set x [expr {double($x)}]
    if {$x < 0} {
        return [expr {log(1.0 - exp([tail [expr {-$x}]]))}]
    }
    set density [expr {-$x * $x / 2.0 - 0.5 * log(2.0 * acos(-1.0))}]
    if {$x < 2.0} {
        # Series for the normal integral from 0 to x, all terms positive
        set term $x
        set sum $x
        for {set k 1} {$k < 200} {incr k} {
            set term [expr {$term * $x * $x / (2 * $k + 1)}]
            set sum [expr {$sum + $term}]
        }
        return [expr {log(0.5 - exp($density) * $sum)}]
    }

    # continued fraction x + 1/(x + 2/(x + 3/(x + ...))), from the bottom
    set fraction $x
    for {set k 200} {$k >= 1} {incr k -1} {
        set fraction [expr {$x + $k / $fraction}]
    }
    return [expr {$density - log($fraction)}]
}

# Print a probability from its natural log, below the double range too
proc dose::lsweep::probability {logq} {
    set decades [expr {$logq / log(10.0)}]
    set exponent [expr {int(floor($decades))}]
    set mantissa [expr {10.0 ** ($decades - $exponent)}]
    if {[format %.2f $mantissa] eq "10.00"} {
        set mantissa 1.0
        incr exponent
    }
    if {$exponent >= -2} {
        return [format %.3g [expr {exp($logq)}]]
    }
    return [format %.2fe%d $mantissa $exponent]
}

# The balanced L is the first crossing of VDD/2, interpolated and rounded
# to the grid. Without a crossing, every L within the tie band of the
# closest counts as closest, and the shortest of them is taken.
proc dose::lsweep::balance {points target {band {}}} {
    variable tie
    if {$band eq {}} {
        set band $tie
    }
    if {[llength $points] < 2} {
        error "balance needs two or more lengths, got [llength $points]"
    }
    foreach point $points {
        lassign $point l vth
        if {![string is double -strict $l] || ![string is double -strict $vth]} {
            error "point \"$point\" is not a pair of numbers"
        }
    }
    set points [lsort -real -index 0 $points]

    set previous {}
    foreach point $points {
        lassign $point l vth
        set distance [expr {$vth - $target}]
        if {$distance == 0} {
            return [dict create balanced 1 l [Snap $l] vth $vth]
        }
        if {$previous ne {}} {
            lassign $previous l0 distance0
            if {$distance0 * $distance < 0} {
                set crossing [expr {$l0 + ($l - $l0) * $distance0 / ($distance0 - $distance)}]
                return [dict create balanced 1 l [Snap $crossing] vth $target]
            }
        }
        set previous [list $l $distance]
    }

    set closest [tcl::mathfunc::min {*}[lmap point $points {
        expr {abs([lindex $point 1] - $target)}
    }]]
    foreach point $points {
        lassign $point l vth
        if {abs($vth - $target) <= $closest + $band + 1e-12} {
            return [dict create balanced 0 l $l vth $vth]
        }
    }
}

proc dose::lsweep::result {dev outcome} {
    dict with outcome {}
    if {$balanced} {
        return "result: $dev balanced at L = $l um"
    }
    return "result: $dev unbalanced, closest L = $l um (Vth [format %.3f $vth] V)"
}

proc dose::lsweep::table {rows} {
    set lines [list \
        "| L (um) | Vth (V) | sigma (mV) | 2 x Vth (V) | low-input margin | high-input margin | P fail, low | P fail, high | BSIM vth (V) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %.4f | %.2f | %.3f | %.1f | %.1f | %s | %s | %.4f |" \
                $l $vth [expr {$sigma * 1000}] [expr {2 * $vth}] $low $high \
                [probability $p_low] [probability $p_high] $bsim]
        }
    }
    return [join $lines \n]
}

proc dose::lsweep::Snap {l} {
    variable grid
    set text [format %.3f [expr {round($l / $grid) * $grid}]]
    return [string trimright [string trimright $text 0] .]
}

proc dose::lsweep::Indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# Fan-out-of-four bench

package require Tcl 8.6
package require dose::table 0.1
package require dose::spice 0.1
package require dose::characterise 0.1
package require dose::latch 0.1
package provide dose::fanout 0.1

namespace eval dose::fanout {
    variable cycles 10
    variable loads 4

    # time points a period, and the source's edge as a share of the period
    variable resolution 200
    variable edge 0.01

    # probe periods: the first in s, and how many, each ten times the last
    variable first 1e-8
    variable rungs 8

    # full swing: 10 % and 90 % of VDD
    variable swing 0.1
}

# Every input of a cell with each side state that lets it switch the
# output alone, as stages {name pin held sense output}. A latch is
# tested from D to Q with GATE held open.
proc dose::fanout::stages {table} {
    if {[llength [dict get $table latches]]} {
        lassign [dose::latch::pins $table] output enable data
        return [list [list $data $data [dict create $enable 1] noninverting $output]]
    }
    set stages {}
    foreach arc [dose::characterise::arcs $table] {
        set pin [dict get $arc pin]
        set sense [expr {[dict get $arc sense] eq "positive_unate" ? "noninverting" : "inverting"}]
        foreach held [dict get $arc sides] {
            set name $pin
            if {[dict size $held]} {
                append name _ [join [lmap {other level} $held {string cat $other $level}] {}]
            }
            lappend stages [list $name $pin $held $sense [dict get $arc output]]
        }
    }
    return $stages
}

# The least 1-2-5 step at or above 20 times the slowest delay, in s
proc dose::fanout::period {delays} {
    if {![llength $delays]} {
        error "fanout: no delay to set the period from"
    }
    foreach delay $delays {
        if {![string is double -strict $delay] || !($delay > 0) || $delay == Inf} {
            error "fanout: delay \"$delay\" is not a number above 0"
        }
    }
    set target [expr {20.0 * [tcl::mathfunc::max {*}$delays]}]
    set decade [expr {10.0 ** floor(log10($target))}]
    foreach step {1 2 5 10} {
        set value [expr {$step * $decade}]
        if {$value >= $target * (1.0 - 1e-9)} {
            return [expr {double([format %.3g $value])}]
        }
    }
    error "fanout: no 1-2-5 step above $target s"
}

# Nodes of one copy: the tested pin, the held pins at a rail, the output
# and the supplies
proc dose::fanout::Nodes {name ports stage input output supply} {
    lassign $stage - pin held - out
    return [lmap port $ports {
        if {$port eq $pin} {
            set input
        } elseif {$port eq $out} {
            set output
        } elseif {[dict exists $held $port]} {
            expr {[dict get $held $port] ? "VPWR" : "0"}
        } elseif {$port in {VGND VNB}} {
            string cat 0
        } elseif {$port in {VPWR VPB}} {
            set supply
        } else {
            error "fanout: port $port of $name is neither a pin of its stages nor a supply"
        }
    }]
}

# Source timing of a period: the first rise, the edge time and the stop
proc dose::fanout::Timing {period cycles} {
    variable edge
    set start [expr {$period / 4.0}]
    set ramp [expr {$period * $edge}]
    set stop [expr {$start + ($cycles + 1) * $period}]
    return [list $start $ramp $stop]
}

# One stage of a design: a source, the driving copy, the cell under test
# on a supply of its own, four loads and a copy on each load
proc dose::fanout::deck {name ports stage header netlist vdd period cycles} {
    variable loads
    variable resolution
    lassign [Timing $period $cycles] start ramp stop
    set width [expr {$period / 2.0 - $ramp}]
    set lines [list "* $name fan-out-of-four bench, stage [lindex $stage 0], VDD $vdd V,\
            period [format %g $period] s" \
        {*}$header ".include $netlist" "Vsupply VPWR 0 DC $vdd" \
        [format "Vin in 0 PULSE(0 %s %.6g %.6g %.6g %.6g %.6g)" $vdd $start $ramp $ramp $width $period] \
        "Vcut cut 0 DC $vdd" \
        "Xdriver [Nodes $name $ports $stage in a VPWR] $name" \
        "Xcut [Nodes $name $ports $stage a y cut] $name"]
    for {set load 1} {$load <= $loads} {incr load} {
        lappend lines \
            "Xload$load [Nodes $name $ports $stage y z$load VPWR] $name" \
            "Xfar$load [Nodes $name $ports $stage z$load w$load VPWR] $name"
    }
    set step [expr {$period / $resolution}]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "wrdata fanout.dat v(a) v(y) i(vcut)" \
        "let points = length(time)" "print points" .endc .end
    return [join $lines \n]\n
}

# Read fanout.dat into the columns time, input, output and current, the
# input and output of the cell under test and the current of its supply
proc dose::fanout::samples {path points} {
    if {![file isfile $path]} {
        error "fanout: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    set expected {time v(a) v(y) i(vcut)}
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $expected} {
        error "fanout: $path starts with \"[lindex $lines 0]\", expected the columns [join $expected { }]"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        error "fanout: $path has [llength $rows] rows, but ngspice reported $points"
    }
    set keys {time input output current}
    foreach key $keys {
        set $key {}
    }
    set number 1
    set last -Inf
    foreach row $rows {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 4} {
            error "fanout: $path line $number: expected 4 columns, got [llength $fields]"
        }
        foreach value $fields {
            if {![dose::spice::finite $value]} {
                error "fanout: $path line $number: \"$value\" is not a number"
            }
        }
        if {[lindex $fields 0] < $last} {
            error "fanout: $path line $number: time [lindex $fields 0] runs backwards"
        }
        set last [lindex $fields 0]
        foreach key $keys value $fields {
            lappend $key $value
        }
    }
    if {[llength $rows] < 2} {
        error "fanout: $path holds fewer than two samples"
    }
    set columns {}
    foreach key $keys {
        dict set columns $key [set $key]
    }
    return $columns
}

# Times at which a waveform crosses a level between two times, each as
# {time direction}, by linear interpolation
proc dose::fanout::crossings {times values level from to} {
    set result {}
    set before {}
    foreach time $times value $values {
        if {$before ne {} && $time > $from && $before < $to} {
            set direction {}
            if {$old < $level && $value >= $level} {
                set direction rise
            } elseif {$old > $level && $value <= $level} {
                set direction fall
            }
            if {$direction ne {}} {
                set when [expr {$before + ($level - $old) * ($time - $before) / ($value - $old)}]
                if {$when >= $from && $when <= $to} {
                    lappend result [list $when $direction]
                }
            }
        }
        set before $time
        set old $value
    }
    return $result
}

# Extreme of a waveform between two times, taking the interpolated ends
proc dose::fanout::Extreme {times values from to which} {
    set found {}
    set before {}
    foreach time $times value $values {
        if {$before ne {}} {
            foreach edge [list $from $to] {
                if {$edge >= $before && $edge <= $time && $time > $before} {
                    set point [expr {$old + ($value - $old) * ($edge - $before) / ($time - $before)}]
                    set found [expr {$found eq {} ? $point : [tcl::mathfunc::$which $found $point]}]
                }
            }
        }
        if {$time >= $from && $time <= $to} {
            set found [expr {$found eq {} ? $value : [tcl::mathfunc::$which $found $value]}]
        }
        set before $time
        set old $value
    }
    return $found
}

# Delay and power of one stage over the measured cycles, after one cycle
# to settle. Every input edge must be followed by a full output swing
# before the next one, else the stage does not switch, with the reason.
# Delays are named by the output edge, and the last cycle's are kept.
proc dose::fanout::measure {times input output supply sense vdd period cycles} {
    variable swing
    if {$sense ni {inverting noninverting}} {
        error "fanout: unknown sense $sense"
    }
    foreach {label wave} [list input $input output $output "supply current" $supply] {
        if {[llength $wave] != [llength $times]} {
            error "fanout: the $label has [llength $wave] samples for [llength $times] times"
        }
    }
    lassign [Timing $period $cycles] start ramp stop
    set from [expr {$start + $period}]
    set to [expr {$start + ($cycles + 1) * $period}]
    set half [expr {$vdd / 2.0}]
    set low [expr {$swing * $vdd}]
    set high [expr {(1.0 - $swing) * $vdd}]

    # the input of the cell under test
    set edges [crossings $times $input $half $from $to]
    set expected [expr {2 * $cycles}]
    if {[llength $edges] != $expected} {
        return [dict create switching 0 reason [format \
            "the input of the cell under test crosses VDD/2 %d times in %d cycles, expected %d" \
            [llength $edges] $cycles $expected]]
    }
    set delays {}
    set count 0
    foreach edge $edges {
        lassign $edge when direction
        incr count
        set next [expr {$count < [llength $edges] ? [lindex $edges $count 0] : $to}]
        if {$sense eq "inverting"} {
            set out [expr {$direction eq "rise" ? "fall" : "rise"}]
        } else {
            set out $direction
        }
        foreach {wave edgeway label} [list $input $direction input $output $out output] {
            if {$edgeway eq "rise"} {
                set reached [Extreme $times $wave $when $next max]
                set ok [expr {$reached >= $high}]
                set target 90
            } else {
                set reached [Extreme $times $wave $when $next min]
                set ok [expr {$reached <= $low}]
                set target 10
            }
            if {!$ok} {
                return [dict create switching 0 reason [format \
                    "the %s reaches %.3f V, not %d %% of VDD, before the next input edge (period %s s)" \
                    $label $reached $target [format %g $period]]]
            }
        }
        set found [lsearch -inline -index 1 [crossings $times $output $half $when $next] $out]
        if {$found eq {}} {
            return [dict create switching 0 reason "the output does not cross VDD/2 after an input edge"]
        }
        dict set delays $out [expr {[lindex $found 0] - $when}]
    }

    # supply power of the cell under test, leakage included
    set result [dict create switching 1 reason {} \
        rise [dict get $delays rise] fall [dict get $delays fall]]
    dict set result delay [expr {([dict get $delays rise] + [dict get $delays fall]) / 2.0}]
    if {[catch {dose::spice::integral $times $supply $from $to} charge]} {
        error "fanout: $charge"
    }
    set power [expr {-$vdd * $charge / ($to - $from)}]
    if {!($power > 0)} {
        error [format "fanout: the cell under test draws %.4g W from its supply, expected a number above 0" $power]
    }
    dict set result power $power
    return $result
}

# The slowest stage of a design's measured stages, by mean delay, or the
# first stage that does not switch
proc dose::fanout::slowest {measured} {
    set worst {}
    foreach {name result} $measured {
        if {![dict get $result switching]} {
            return [dict merge $result [dict create stage $name reason "stage $name: [dict get $result reason]"]]
        }
        if {$worst eq {} || [dict get $result delay] > [dict get $worst delay]} {
            set worst [dict merge $result [dict create stage $name]]
        }
    }
    if {$worst eq {}} {
        error "fanout: no stage was measured"
    }
    return $worst
}

# Jobs of a design at one period, one stage a job in its own folder
proc dose::fanout::Jobs {name design header vdd period cycles folder} {
    return [lmap stage [dict get $design stages] {
        list [file join $folder $name-[lindex $stage 0]] \
            [deck $name [dict get $design ports] $stage $header [dict get $design netlist] \
                $vdd $period $cycles] points
    }]
}

# Measure the stages of a design's runs, and give back the slowest
proc dose::fanout::Read {name design vdd period cycles folder counts} {
    set measured {}
    foreach stage [dict get $design stages] count $counts {
        set path [file join $folder $name-[lindex $stage 0] fanout.dat]
        set columns [samples $path [expr {round([dict get $count points])}]]
        if {[catch {measure [dict get $columns time] [dict get $columns input] [dict get $columns output] \
                [dict get $columns current] [lindex $stage 3] $vdd $period $cycles} result]} {
            error "$result, in $path"
        }
        lappend measured [lindex $stage 0] $result
    }
    return [slowest $measured]
}

# Run some designs at one period, every stage in parallel, and give back
# each design's slowest stage
proc dose::fanout::Round {designs names header vdd period cycles folder} {
    set jobs {}
    foreach name $names {
        lappend jobs {*}[Jobs $name [dict get $designs $name] $header $vdd $period $cycles $folder]
    }
    set counts [dose::spice::run $jobs [expr {min([llength $jobs], [dose::spice::workers])}]]
    set results {}
    foreach name $names {
        set size [llength [dict get $designs $name stages]]
        set mine [lrange $counts 0 $size-1]
        set counts [lrange $counts $size end]
        dict set results $name [Read $name [dict get $designs $name] $vdd $period $cycles $folder $mine]
    }
    return $results
}

# Measure every design of a family at one point. A design is a dict of
# netlist, ports and stages. Each runs on rising probe periods until all
# its stages switch, the family's period is set from the slowest of them,
# and every design then runs at that period. Each result is a dict of
# switching, reason, and for a switching design delay, rise, fall, power
# and stage; the period is given beside them.
proc dose::fanout::family {designs header vdd folder} {
    variable first
    variable rungs
    variable cycles

    # probe with one measured cycle
    set probes {}
    set open [dict keys $designs]
    set period $first
    for {set rung 0} {$rung < $rungs && [llength $open]} {incr rung} {
        puts [format "fan-out of four: probing %s at a period of %g s" [join $open {, }] $period]
        flush stdout
        set results [Round $designs $open $header $vdd $period 1 [file join $folder probe-$rung]]
        set open {}
        dict for {name result} $results {
            dict set probes $name $result
            if {![dict get $result switching]} {
                lappend open $name
            }
        }
        set period [expr {$period * 10.0}]
    }
    set longest [expr {$period / 10.0}]

    # the family's period from the designs that switch
    set delays {}
    set names {}
    set results {}
    dict for {name result} $probes {
        if {[dict get $result switching]} {
            lappend delays [dict get $result delay]
            lappend names $name
        } else {
            dict set results $name [dict create switching 0 reason \
                "[dict get $result reason], at every probe period up to [format %g $longest] s"]
        }
    }
    if {![llength $delays]} {
        return [dict create period {} designs $results]
    }
    set period [period $delays]
    puts [format "fan-out of four: %s at the family's period of %g s, %d cycles" \
        [join $names {, }] $period $cycles]
    flush stdout
    set results [dict merge $results [Round $designs $names $header $vdd $period $cycles [file join $folder period]]]
    return [dict create period $period designs $results]
}

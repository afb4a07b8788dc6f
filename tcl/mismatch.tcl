# Mismatch VTC bench

package require Tcl 8.6
package require dose::spice 0.1
package require dose::bench 0.1
package provide dose::mismatch 0.1

# Guard and held-pin edge as fractions of the ramp. A held pin moves over
# the first fifth of the guard, so the outputs have settled before the
# next ramp starts.
namespace eval dose::mismatch {
    variable guard 0.05
    variable edge 0.01
}

# Shared inputs, in order of first use by the vectors
proc dose::mismatch::pins {vectors} {
    set pins {}
    foreach vector $vectors {
        lassign $vector name switching held
        foreach pin [concat $switching [dict keys $held]] {
            if {$pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    set nodes [lmap pin $pins {string tolower $pin}]
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "mismatch: pins [join $pins { }] differ only in case, and ngspice folds node names to lower case"
    }
    return $pins
}

# Start, end of guard, top and end of vector k's window, k from 0. Times
# go through %.12g, so that the deck's corners and the reader's limits
# are the same numbers.
proc dose::mismatch::window {ramp k} {
    variable guard
    set length [expr {(2.0 + $guard) * $ramp}]
    set start [expr {$k * $length}]
    return [lmap time [list $start [expr {$start + $guard * $ramp}] \
            [expr {$start + ($guard + 1.0) * $ramp}] [expr {$start + $length}]] {
        format %.12g $time
    }]
}

# Corners of one pin's PWL source over every window
proc dose::mismatch::Wave {pin vectors vdd ramp} {
    variable edge
    set corners {}
    set level {}
    set k 0
    foreach vector $vectors {
        lassign $vector name switching held
        lassign [window $ramp $k] start low top end
        incr k

        # set the window's level from its start
        set next 0
        if {[dict exists $held $pin] && [dict get $held $pin]} {
            set next $vdd
        }
        if {$level eq {}} {
            lappend corners $start $next
        } elseif {$next != $level} {
            if {[lindex $corners end-1] != $start} {
                lappend corners $start $level
            }
            lappend corners [format %.12g [expr {$start + $edge * $ramp}]] $next
        }
        set level $next

        # ramp a switching pin up and down after the guard
        if {$pin in $switching} {
            lappend corners $low 0 $top $vdd $end 0
            set level 0
        }
    }
    return $corners
}

# A deck with count instances of the cell on shared input sources, which
# take every vector in turn, each in a window of its own. An empty seed
# writes no seed line, so that a header from signoff sets the draw.
# Points is the count of time steps a ramp pair, by default the bench's.
proc dose::mismatch::deck {cell ports vectors header netlist vdd ramp count seed {points {}}} {
    if {$points eq {}} {
        set points $::dose::bench::points
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "mismatch: supply $vdd must be a number above 0"
    }
    if {![string is double -strict $ramp] || $ramp <= 0} {
        error "mismatch: ramp $ramp must be a number above 0"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "mismatch: sample count $count must be a whole number above 0"
    }
    if {$seed ne {} && ![string is integer -strict $seed]} {
        error "mismatch: seed $seed must be a whole number"
    }
    if {![llength $vectors]} {
        error "mismatch: $cell has no vectors to ramp"
    }
    set pins [pins $vectors]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "mismatch: $cell ports [join $ports { }] lack the input $pin"
        }
    }
    set stop [lindex [window $ramp [expr {[llength $vectors] - 1}]] 3]
    if {![string is integer -strict $points] || $points < 100} {
        error "mismatch: $points time points a ramp pair are too few or not a whole number"
    }
    set step [expr {2.0 * $ramp / $points}]

    set lines [list "* $cell mismatch VTC, $count samples, seed [expr {$seed eq {} ? "from the header" : $seed}],\
        ramp $ramp s up and $ramp s down, VDD $vdd V" {*}$header]
    if {$seed ne {}} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".include $netlist" "Vsupply VPWR 0 DC $vdd"

    # Gear integration, because trapezoidal steps as long as these ring
    # by about 10 mV on each side of a rail
    lappend lines ".options method=gear"

    # drive the inputs from shared sources
    foreach pin $pins {
        set node in_[string tolower $pin]
        lappend lines "V$node $node 0 PWL([join [Wave $pin $vectors $vdd $ramp] { }])"
    }

    # add one instance a sample
    set probes [lmap pin $pins {string cat v(in_[string tolower $pin])}]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set nodes [lmap port $ports {
            if {$port in $pins} {
                string cat in_[string tolower $port]
            } elseif {$port in {VGND VNB}} {
                string cat 0
            } elseif {$port in {VPWR VPB}} {
                string cat VPWR
            } else {
                string cat out$sample
            }
        }]
        if {[llength [lsearch -all $nodes out$sample]] != 1} {
            error "mismatch: $cell ports [join $ports { }] do not leave exactly one output"
        }
        lappend lines "Xsample$sample $nodes $cell"
        lappend probes v(out$sample)
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata vtc.dat [join $probes { }]" \
        "let points = length(time)" "print points" .endc .end
    return [join $lines \n]\n
}

# Read the deck's vtc.dat into one dict of curves a sample, in the form
# of dose::bench::load
proc dose::mismatch::load {path vectors ramp count points} {
    if {![file isfile $path]} {
        error "mismatch: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # check the columns
    set pins [pins $vectors]
    set expected [list time {*}[lmap pin $pins {string cat v(in_[string tolower $pin])}]]
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend expected v(out$sample)
    }
    set lines [split [string trimright $text \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $expected} {
        error "mismatch: $path starts with \"[lindex $lines 0]\", expected the columns [join $expected { }]"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        error "mismatch: $path has [llength $rows] rows, but ngspice reported $points"
    }

    # find each vector's window and input column
    set windows {}
    set k 0
    foreach vector $vectors {
        lassign $vector name switching
        lassign [window $ramp $k] start low top end
        lappend windows [list $name [expr {1 + [lsearch -exact $pins [lindex $switching 0]]}] $low $top $end]
        incr k
    }
    set stop [lindex $windows end end]
    set tolerance [expr {1e-6 * $ramp}]
    set outputs [expr {[llength $pins] + 1}]

    # sort the rows into windows and directions
    set width [llength $expected]
    set samples [dict create]
    set number 1
    set last -Inf
    set k 0
    foreach row $rows {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != $width} {
            error "mismatch: $path line $number: expected $width columns, got [llength $fields]"
        }
        foreach value $fields {
            if {![dose::spice::finite $value]} {
                error "mismatch: $path line $number: \"$value\" is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "mismatch: $path line $number: time $time runs backwards"
        }
        set last $time

        # move on past windows that have ended
        while {$k < [llength $windows] - 1 && $time > [lindex $windows $k 4] + $tolerance} {
            incr k
        }
        lassign [lindex $windows $k] name column low top end
        if {$time < $low - $tolerance || $time > $end + $tolerance} {
            continue
        }
        set input [lindex $fields $column]
        set values [lrange $fields $outputs end]
        if {$time <= $top + $tolerance} {
            dict lappend samples $name.rising [list $input $values]
        }
        if {$time >= $top - $tolerance} {
            dict lappend samples $name.falling [list $input $values]
        }
    }
    if {abs($last - $stop) > 1e-6 * $ramp} {
        error "mismatch: $path ends at $last s, expected $stop s"
    }

    # turn each sample's direction into {inputs outputs}
    set result [lrepeat $count {}]
    foreach vector $vectors {
        set name [lindex $vector 0]
        foreach direction {rising falling} {
            if {![dict exists $samples $name.$direction]
                    || [llength [dict get $samples $name.$direction]] < 2} {
                error "mismatch: $path has fewer than 2 $direction rows for vector $name"
            }
            set pairs [dict get $samples $name.$direction]
            set inputs [lmap pair $pairs {lindex $pair 0}]
            for {set sample 0} {$sample < $count} {incr sample} {
                set curves [lindex $result $sample]
                dict set curves $name $direction [list $inputs [lmap pair $pairs {lindex $pair 1 $sample}]]
                lset result $sample $curves
            }
        }
    }
    return $result
}

# Simulate count samples in one ngspice process and return their curves.
# A run with its draw from the header works in the folder sample.
proc dose::mismatch::simulate {cell netlist vectors header vdd ramp count seed folder {points {}}} {
    set netlist [file normalize $netlist]
    set ports [dose::bench::ports $netlist $cell]
    set deck [deck $cell $ports $vectors $header $netlist $vdd $ramp $count $seed $points]
    set run [file join [file normalize $folder] [expr {$seed eq {} ? "sample" : "seed-$seed"}]]
    set measured [lindex [dose::spice::run [list [list $run $deck points]] 1] 0]
    return [load [file join $run vtc.dat] $vectors $ramp $count \
        [expr {round([dict get $measured points])}]]
}

# Hysteresis and SNM of every sample with mismatch on, and their statistics
proc dose::mismatch::figures {cell netlist vectors corner temp vdd ramp count seed folder} {
    if {![string is integer -strict $count] || $count < 2} {
        error "mismatch: statistics need 2 or more samples, got $count"
    }
    puts "mismatch: $cell at $corner, $temp C, VDD $vdd V, ramp $ramp s,\
        $count samples, seed $seed"
    flush stdout
    set header [dose::spice::header $corner $temp 1]
    set runs [simulate $cell $netlist $vectors $header $vdd $ramp $count $seed $folder]

    # measure each sample as the bench would
    set samples {}
    set hysteresis {}
    set snm {}
    set missing 0
    foreach curves $runs {
        set results {}
        foreach vector $vectors {
            set name [lindex $vector 0]
            dict set results $name [dose::bench::measure [dict get $curves $name] [lindex $vector 3] $vdd]
        }
        set summary [dose::bench::worst $vectors $results]
        lassign [dict get $summary snm] least least_vector
        set value {}
        if {![llength [dict get $summary missing]]} {
            set value [expr {[lindex [dict get $summary rising] 0] - [lindex [dict get $summary falling] 0]}]
        }
        lappend samples [dict create hysteresis $value snm $least snm_vector $least_vector]

        # count a sample that does not switch as no hysteresis
        if {$value eq {}} {
            incr missing
            set value 0.0
        }
        lappend hysteresis $value
        lappend snm $least
    }

    set result [dict create samples $samples missing $missing \
        hysteresis [statistics $hysteresis] snm [statistics $snm]]
    foreach name {hysteresis snm} {
        dict with result $name {
            puts [format "%s: mean %.2f mV, sigma %.2f mV, least %.2f mV" $name \
                [expr {1000 * $mean}] [expr {1000 * $sigma}] [expr {1000 * $least}]]
        }
    }
    puts "samples without hysteresis: $missing of $count"
    flush stdout
    return $result
}

# Mean, sample standard deviation (n - 1) and least of two or more values
proc dose::mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics: need 2 or more values, got $count"
    }
    foreach value $values {
        if {![dose::spice::finite $value]} {
            error "statistics: \"$value\" is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values]]
}

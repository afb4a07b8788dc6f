# Characteriser

package require Tcl 8.6
package require dose::table 0.1
package require dose::spice 0.1
package require dose::cli 0.1
package require dose::bench 0.1
package require dose::liberty 0.1
package require dose::latch 0.1
package provide dose::characterise 0.1

namespace eval dose::characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable summary "Liberty of the gates at the signed-off corners, from ngspice on their extracted netlists"
    variable spec {
        {cells {} word "cells to characterise, quoted (default: every cell whose table gives a load)"}
        {corners {tt ss ff} word "corners, quoted, from tt, ss and ff"}
        {netlists {} word "folder of extracted netlists (default build/extracted)"}
        {out {} word "folder for the Liberty files (default build/lib)"}
        {folder {} word "run folder (default build/characterise)"}
        {step {} double "largest time step in ps (default the measured one)"}
    }
    variable conditions {
        tt {process tt vdd 1.80 temp 25 library dose__tt_025C_1v80}
        ss {process ss vdd 1.60 temp 125 library dose__ss_125C_1v60}
        ff {process ff vdd 1.95 temp -40 library dose__ff_n40C_1v95}
    }

    # input slews in ns, 20 % to 80 %, over the hs tables' 0.01 to 1.5 ns
    variable slews {0.01 0.023 0.053 0.123 0.283 0.652 1.5}

    # loads as shares of the cell's top load
    variable shares {0.015625 0.03125 0.0625 0.125 0.25 0.5 1}

    # Largest time step in ps. On dose_stinv_1 at tt over the whole grid,
    # halving 10 ps moved no delay by more than 0.5 ps; see doc/characterisation.md.
    variable timestep 10

    # Edge timing in ns: the first edge's start, then the wait after each
    # ramp, which grows with the load's share of the top load. The 10 T
    # NOR2 at ss needs about 8 ns at its top load to come within 1 % of VPWR.
    variable start 0.1
    variable settle 2.5
    variable settle_top 9.0

    # a settled output lies within this share of VDD of its rail
    variable settled 0.01
}

proc dose::characterise::main {args} {
    variable root
    variable spec
    variable summary
    variable timestep

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help characterise $summary $spec]
        return 0
    }
    set options [dose::cli::options characterise $spec $args]
    dict with options {}
    foreach corner $corners {
        if {![dict exists $dose::characterise::conditions $corner]} {
            dose::cli::usage characterise "unknown corner $corner, expected one of\
                [join [dict keys $dose::characterise::conditions] {, }]"
        }
    }
    if {![llength $corners]} {
        dose::cli::usage characterise "-corners names no corner"
    }
    if {$cells eq {}} {
        set cells [gates $root]
    }
    foreach cell $cells {
        dose::cli::cell characterise $root $cell
    }
    foreach {name default} [list netlists [file join $root build extracted] \
            out [file join $root build lib] folder [file join $root build characterise]] {
        if {[set $name] eq {}} {
            set $name $default
        }
    }
    if {$step eq {}} {
        set step $timestep
    } elseif {$step <= 0} {
        dose::cli::usage characterise "-step $step must be more than 0"
    }

    set started [clock milliseconds]
    set paths [run $cells $corners $netlists $out [file normalize $folder] $step]
    foreach path $paths {
        puts "wrote $path"
    }
    puts [format "characterise: %d cells at %d corners in %.1f s" [llength $cells] \
        [llength $corners] [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

# Cells whose table gives a top load
proc dose::characterise::gates {root} {
    set cells {}
    foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
        set table [dose::table::load $path]
        if {[dict get $table load] ne {}} {
            lappend cells [dict get $table cell]
        }
    }
    return $cells
}

# Characterise every cell at every corner and write one Liberty file a corner
proc dose::characterise::run {cells corners netlists out folder step} {
    variable root
    variable slews

    # read every table and netlist before simulating
    set plans {}
    foreach cell $cells {
        set table [dose::table::load [file join $root cells $cell.tcl]]
        set netlist [file normalize [file join $netlists $cell.spice]]
        if {![file isfile $netlist]} {
            error "characterise: netlist $netlist does not exist; run signoff extract first"
        }
        set ports [Ports $netlist $cell]
        set latch [expr {[dict size [dict get $table latches]] > 0}]
        dict set plans $cell [dict create table $table netlist $netlist ports $ports latch $latch \
            arcs [expr {$latch ? [dose::latch::arcs $table] : [arcs $table]}] loads [loads $table]]
    }

    # solve every latch open first, for the leakage of its closed states
    set openings {}
    set latches [llength [lmap plan [dict values $plans] {
        if {![dict get $plan latch]} continue
        set plan
    }]]
    if {$latches} {
        set jobs {}
        foreach corner $corners {
            set point [dict get $dose::characterise::conditions $corner]
            set header [dose::spice::header [dict get $point process] [dict get $point temp]]
            lassign [dose::latch::opening_deck $plans $header [dict get $point vdd]] deck names
            lappend jobs [list [file join $folder $corner opening] $deck $names]
        }
        foreach corner $corners result [dose::spice::run $jobs] {
            dict set openings $corner $result
        }
    } else {
        foreach corner $corners {
            dict set openings $corner {}
        }
    }

    # one job an arc and corner, and one leakage job a corner
    set jobs {}
    set keys {}
    foreach corner $corners {
        set point [dict get $dose::characterise::conditions $corner]
        set header [dose::spice::header [dict get $point process] [dict get $point temp]]
        set vdd [dict get $point vdd]
        dict for {cell plan} $plans {
            set loads [dict get $plan loads]
            foreach arc [dict get $plan arcs] {
                set path [file join $folder $corner $cell-[dict get $arc pin]]
                set deck [deck $cell [dict get $plan ports] $arc $header [dict get $plan netlist] \
                    $vdd $slews $loads $step]
                lappend jobs [list $path $deck points]
                lappend keys [list arc $corner $cell [dict get $arc pin] $path]
            }
            if {[dict get $plan latch]} {
                set ports [dict get $plan ports]
                set table [dict get $plan table]
                set netlist [dict get $plan netlist]
                set path [file join $folder $corner $cell-enable]
                lappend jobs [list $path [dose::latch::enable_deck $cell $ports $table $header \
                    $netlist $vdd $slews $loads $step] points]
                lappend keys [list enable $corner $cell $path]

                # Take constraints and the pulse width at the smallest load,
                # where Q moves furthest when the stored node is disturbed
                set load [lindex $loads 0]
                foreach kind {setup hold} {
                    foreach edge {rise fall} {
                        lassign [dose::latch::constraint_deck $cell $ports $table $header $netlist \
                            $vdd $kind $edge $load $step] deck names
                        lappend jobs [list [file join $folder $corner $cell-$kind-$edge] $deck $names]
                        lappend keys [list constraint $corner $cell $kind,$edge]
                    }
                }
                lassign [dose::latch::pulse_deck $cell $ports $table $header $netlist $vdd $load $step] deck names
                lappend jobs [list [file join $folder $corner $cell-pulse] $deck $names]
                lappend keys [list pulse $corner $cell]
            }
        }
        set deck [leakage_deck $plans $header $vdd [dict get $openings $corner]]
        lappend jobs [list [file join $folder $corner leakage] $deck [Leakage_names $plans]]
        lappend keys [list leakage $corner]
    }
    puts "characterise: [llength $jobs] ngspice runs for [join [dict keys $plans] {, }] at [join $corners {, }]"
    flush stdout

    # Start the leakage runs, which every energy needs, and then the long
    # latch runs, so that short ones fill the end
    set order {}
    foreach kinds {leakage {constraint pulse} {arc enable}} {
        for {set k 0} {$k < [llength $keys]} {incr k} {
            if {[lindex $keys $k 0] in $kinds} {
                lappend order $k
            }
        }
    }

    # measure each run as it ends, once its corner's leakage is known
    variable measured {}
    variable extras {}
    variable leaks {}
    variable deferred {}
    set ordered [lmap k $order {lindex $keys $k}]
    dose::spice::run [lmap k $order {lindex $jobs $k}] {} \
        [list [namespace current]::Arrived $plans $ordered]
    if {[llength $deferred]} {
        error "characterise: [llength $deferred] runs were never measured, because their corner has no leakage"
    }

    # write every library only once all have been measured
    set libraries {}
    foreach corner $corners {
        set point [dict get $dose::characterise::conditions $corner]
        set library [dict create name [dict get $point library] \
            generator "tcl/characterise.tcl (tclsh dose.tcl characterise) from the netlists of signoff extract" \
            process [dict get $point process] vdd [dict get $point vdd] temp [dict get $point temp] \
            max_transition [lindex $slews end] cells {}]
        dict for {cell plan} $plans {
            set grids {}
            foreach arc [dict get $plan arcs] {
                dict set grids [dict get $arc pin] [dict get $measured $corner,$cell,[dict get $arc pin]]
            }
            if {[dict get $plan latch]} {
                set latched [dict merge [dict get $extras $corner,$cell] [list data [lindex [dict values $grids] 0]]]
                dict lappend library cells [dose::latch::cell $plan $latched [dict get $leaks $corner] \
                    [dict get $point vdd]]
            } else {
                dict lappend library cells [cell $plan $grids [dict get $leaks $corner] [dict get $point vdd]]
            }
        }
        lappend libraries $library
    }
    set paths {}
    foreach library $libraries {
        set path [file join $out [dict get $library name].lib]
        dose::liberty::write $library $path.new
        lappend paths $path
    }
    foreach path $paths {
        file rename -force $path.new $path
    }
    return $paths
}

# One finished run: leakage is kept, and any run of its corner that waited
# for it is measured; every other run is measured at once
proc dose::characterise::Arrived {plans keys index result} {
    variable leaks
    variable deferred
    set key [lindex $keys $index]
    set corner [lindex $key 1]
    if {[lindex $key 0] eq "leakage"} {
        dict set leaks $corner $result
        set waiting $deferred
        set deferred {}
        foreach {key result} $waiting {
            Arrived $plans [list $key] 0 $result
        }
        return
    }
    if {[lindex $key 0] in {arc enable} && ![dict exists $leaks $corner]} {
        lappend deferred $key $result
        return
    }
    Collect $plans $key $result
}

# Measure one run into the tables of its cell and corner
proc dose::characterise::Collect {plans key result} {
    variable slews
    variable measured
    variable extras
    variable leaks
    set vdd [dict get $dose::characterise::conditions [lindex $key 1] vdd]
    switch -- [lindex $key 0] {
        enable {
            lassign $key kind corner cell path
            set plan [dict get $plans $cell]
            lassign [dose::latch::pins [dict get $plan table]] output enable data
            set leakages {}
            foreach {edge level} {rise 1 fall 0} {
                set state [Ordered [dict get $plan table] [list $data $level $enable 1]]
                dict set leakages $edge [dict get $leaks $corner [Leakage_name $cell $state]]
            }
            dict set extras $corner,$cell enable \
                [dose::latch::enable_grid $path $vdd $slews [dict get $plan loads] $leakages]
        }
        constraint {
            lassign $key kind corner cell which
            set values {}
            foreach row {0 1 2} {
                set line {}
                foreach column {0 1 2} {
                    lappend line [dose::latch::bracketed $result point_${row}_$column above \
                        "$which of $cell at $corner, point $row $column"]
                }
                lappend values $line
            }
            dict set extras $corner,$cell $which $values
        }
        pulse {
            lassign $key kind corner cell
            set widths [lmap written {1 0} {
                dose::latch::bracketed $result pulse_$written above "the GATE pulse of $cell at $corner"
            }]
            dict set extras $corner,$cell pulse [tcl::mathfunc::max {*}$widths]
        }
        arc {
            lassign $key kind corner cell pin path
            set plan [dict get $plans $cell]
            foreach arc [dict get $plan arcs] {
                if {[dict get $arc pin] eq $pin} break
            }
            set grids {}
            set side 0
            foreach held [dict get $arc sides] {
                set leakages {}
                foreach {input level} {rise 1 fall 0} {
                    set state [Ordered [dict get $plan table] [dict merge $held [list $pin $level]]]
                    dict set leakages $input [dict get $leaks $corner [Leakage_name $cell $state]]
                }
                lappend grids [grid $path [dict get $arc sense] $vdd $slews \
                    [dict get $plan loads] $leakages point-$side]
                incr side
            }
            dict set measured $corner,$cell,$pin $grids
        }
        default {
            error "characterise: unknown run [lindex $key 0]"
        }
    }
}

proc dose::characterise::Ports {netlist cell} {
    if {[catch {dose::bench::ports $netlist $cell} ports]} {
        error [string map {"bench: " "characterise: "} $ports]
    }
    return $ports
}

# The table's load grid in pF
proc dose::characterise::loads {table} {
    variable shares
    set top [dict get $table load]
    if {$top eq {}} {
        error "characterise: [dict get $table cell] has no load in its table"
    }
    return [lmap share $shares {expr {$top * $share}}]
}

# Nodes of a cell's ports: those named in a dict of port and node, the
# grounds at 0 and the supplies at a supply node
proc dose::characterise::Nodes {cell ports nodes {supply VPWR}} {
    return [lmap port $ports {
        if {[dict exists $nodes $port]} {
            dict get $nodes $port
        } elseif {$port in {VGND VNB}} {
            string cat 0
        } elseif {$port in {VPWR VPB}} {
            string cat $supply
        } else {
            error "characterise: port $port of $cell is neither a pin of its table nor a supply"
        }
    }]
}

# PWL text from a list of time (ns) and level pairs
proc dose::characterise::Pwl {points} {
    return "\[ [join [lmap {time level} $points {format "%.6fn %s" $time $level}] { }] \]"
}

# Every grid point as its file name suffix, slew, load and window
proc dose::characterise::Points {slews loads} {
    set points {}
    set row 0
    foreach slew $slews {
        set column 0
        foreach load $loads {
            lappend points $row-$column $slew $load [window $slew $load [lindex $loads end]]
            incr column
        }
        incr row
    }
    return $points
}

# Every input's arc to the one output: its sense and the side states that
# let it switch the output
proc dose::characterise::arcs {table} {
    set cell [dict get $table cell]
    lassign [dose::table::gate $table characterise] output expression inputs
    set arcs {}
    foreach pin $inputs {
        set others [lmap other $inputs {
            if {$other eq $pin} continue
            set other
        }]
        set sides {}
        set senses {}
        foreach held [dose::table::levels $others] {
            set low [dose::bench::evaluate $expression [dict merge $held [list $pin 0]]]
            set high [dose::bench::evaluate $expression [dict merge $held [list $pin 1]]]
            if {$low == $high} {
                continue
            }
            lappend sides $held
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
        }
        set senses [lsort -unique $senses]
        if {[llength $senses] != 1} {
            error "characterise: $cell input $pin is not unate"
        }
        lappend arcs [dict create pin $pin output $output sense [lindex $senses 0] sides $sides]
    }
    return $arcs
}

# Ramp, settling window and stop time of one grid point, in ns on a 1 fs grid
proc dose::characterise::window {slew load top} {
    variable start
    variable settle
    variable settle_top
    set ramp [format %.6f [expr {$slew / 0.6}]]
    set wait [format %.6f [expr {$ramp + $settle + $settle_top * $load / $top}]]
    set stop [format %.6f [expr {$start + 2.0 * ($ramp + $wait)}]]
    return [list $ramp $wait $stop]
}

# A transient's stop time in ns, after the time given and half a step past
# a whole number of steps, where every source's PWL also ends. The measured
# windows end before it, so a transient that ngspice gives up 1e-23 s short
# of its stop time (dose::spice::aborted) still covers them.
proc dose::characterise::Stop {time step} {
    set count [expr {floor($time * 1000.0 / $step - 0.5) + 1}]
    return [format %.6f [expr {($count + 0.5) * $step / 1000.0}]]
}

# One deck for one arc: the input rises and falls once at each grid point,
# one transient a point, for each side state in turn. The other inputs sit
# on sources of their own, so that one process serves every side state.
proc dose::characterise::deck {cell ports arc header netlist vdd slews loads step} {
    variable start
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set sides [dict get $arc sides]
    set held [dict keys [lindex $sides 0]]
    set named [list $pin in $output out]
    foreach port $held {
        dict set named $port side_$port
    }
    set nodes [Nodes $cell $ports $named]
    set lines [list "* $cell $pin to $output, VDD $vdd V" {*}$header \
        ".include $netlist" \
        "Vsupply VPWR 0 DC $vdd" \
        "Vinput in 0 PWL(0 0 1n 0)"]
    foreach port $held {
        lappend lines "Vside_$port side_$port 0 DC 0"
    }
    lappend lines "Xcell $nodes $cell" "Cload out 0 1f" \
        .control "set wr_singlescale" "set wr_vecnames"
    set side 0
    foreach state $sides {
        dict for {port level} $state {
            lappend lines "alter vside_$port dc = [expr {$level ? $vdd : 0}]"
        }
        foreach {suffix slew load window} [Points $slews $loads] {
            lassign $window ramp wait stop
            set end [Stop $stop $step]
            set points [list 0 0 $start 0 [expr {$start + $ramp}] $vdd [expr {$start + $ramp + $wait}] $vdd \
                [expr {$start + 2.0 * $ramp + $wait}] 0 $end 0]
            lappend lines \
                "alter cload = [format %.6g $load]p" \
                "alter @vinput\[pwl\] = [Pwl $points]" \
                "tran ${step}p ${end}n 0 ${step}p" \
                "wrdata point-$side-$suffix.dat v(in) v(out) i(vsupply) i(vinput)" \
                "destroy all"
        }
        incr side
    }
    lappend lines "echo points = [expr {[llength $sides] * [llength $slews] * [llength $loads]}]" .endc .end
    return [join $lines \n]\n
}

# Read a point's waveform file into a dict of columns, checking each value
proc dose::characterise::samples {path} {
    if {![file isfile $path]} {
        error "characterise: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    set expected {time v(in) v(out) i(vsupply) i(vinput)}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $expected} {
        error "characterise: $path starts with \"[lindex $lines 0]\", expected the columns [join $expected { }]"
    }
    set names {time input output supply source}
    foreach name $names {
        set $name {}
    }
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[scan $line "%g %g %g %g %g %s" now in out drawn given extra] != 5} {
            error "characterise: $path line $number: expected five numbers, got \"$line\""
        }
        if {$now < $last} {
            error "characterise: $path line $number: time $now runs backwards"
        }
        set last $now
        lappend time $now
        lappend input $in
        lappend output $out
        lappend supply $drawn
        lappend source $given
    }
    if {[llength $time] < 2} {
        error "characterise: $path holds fewer than two samples"
    }
    set columns {}
    foreach name $names {
        dict set columns $name [set $name]
    }
    return $columns
}

# First time after "from" at which a column crosses a level in a direction,
# by linear interpolation, or {} when it never does
proc dose::characterise::crossing {columns name level direction from} {
    set before {}
    set old {}
    foreach time [dict get $columns time] value [dict get $columns $name] {
        if {$time > $from && $before ne {}} {
            if {($direction eq "rise" && $old < $level && $value >= $level) ||
                    ($direction eq "fall" && $old > $level && $value <= $level)} {
                set when [expr {$before + ($level - $old) * ($time - $before) / ($value - $old)}]
                return [expr {max($when, $from)}]
            }
        }
        set before $time
        set old $value
    }
    return {}
}

# Value of a column at a time, by linear interpolation
proc dose::characterise::at {columns name when} {
    set before {}
    set old {}
    foreach time [dict get $columns time] value [dict get $columns $name] {
        if {$time >= $when} {
            if {$before eq {}} {
                return $value
            }
            return [expr {$old + ($value - $old) * ($when - $before) / ($time - $before)}]
        }
        set before $time
        set old $value
    }
    if {$before ne {} && $when - $before < 1e-15} {
        return $old
    }
    error "characterise: time $when s lies past the end of the waveform"
}

# Integral of a column from one time to another, by trapezoids
proc dose::characterise::integral {columns name from to} {
    if {[catch {dose::spice::integral [dict get $columns time] [dict get $columns $name] $from $to} result]} {
        error "characterise: $result"
    }
    return $result
}

# The samples that cover a window, with one more on each side where there is one
proc dose::characterise::Slice {columns from to} {
    set times [dict get $columns time]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [expr {min([llength $times] - 1, [lsearch -sorted -real -bisect $times $to] + 1)}]
    dict for {name values} $columns {
        dict set columns $name [lrange $values $first $last]
    }
    return $columns
}

# Delay, slew, energy and input charge of one input edge. Times in s, the
# window from the edge's start to the next edge's start, and the leakage
# current in A of the state that the edge leaves.
proc dose::characterise::edge {columns input sense vdd load from to {leakage 0.0}} {
    variable settled
    set columns [Slice $columns $from $to]
    set output [expr {($input eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]

    # the output starts at one rail and ends at the other
    set first [expr {$output eq "rise" ? 0.0 : $vdd}]
    set last [expr {$output eq "rise" ? $vdd : 0.0}]
    if {abs([at $columns output $from] - $first) > $settled * $vdd} {
        error "characterise: the output does not start the $input edge at its rail"
    }
    if {abs([at $columns output $to] - $last) > $settled * $vdd} {
        error "characterise: the output has not settled by the end of the $input edge's window"
    }

    set inputs [crossing $columns input $half $input $from]
    set middle [crossing $columns output $half $output $from]
    if {$output eq "rise"} {
        set early [crossing $columns output $low rise $from]
        set late [crossing $columns output $high rise $early]
    } else {
        set early [crossing $columns output $high fall $from]
        set late [crossing $columns output $low fall $early]
    }
    foreach {name value} [list "input 50 %" $inputs "output 50 %" $middle \
            "output 20 % or 80 %" $early "output 80 % or 20 %" $late] {
        if {$value eq {} || $value > $to} {
            error "characterise: no $name crossing in the $input edge's window"
        }
    }

    # Take the supply energy less the state's own leakage and, when the
    # output rises, the load's CV2. The supply current at the window's end
    # is not leakage: a few uA still flow there while internal nodes settle.
    set drawn [expr {-$vdd * [integral $columns supply $from $to]}]
    set energy [expr {$drawn - $vdd * $leakage * ($to - $from)}]
    if {$output eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    set charge [expr {-[integral $columns source $from $to]}]
    return [dict create output $output delay [expr {$middle - $inputs}] \
        transition [expr {$late - $early}] energy $energy charge $charge]
}

# Measure one run folder's grid: per output edge, tables of delay and
# transition in ns and energy in pJ, and the input charges in C. Leakages
# are the currents in A of the states after the input rises and falls.
proc dose::characterise::grid {folder sense vdd slews loads {leakages {rise 0.0 fall 0.0}} {prefix point-0}} {
    variable start
    set tables {}
    foreach {suffix slew load window} [Points $slews $loads] {
        lassign $window ramp wait stop
        set path [file join $folder $prefix-$suffix.dat]
        set columns [samples $path]
        set first [expr {$start * 1e-9}]
        set second [expr {($start + $ramp + $wait) * 1e-9}]
        set stop [expr {$stop * 1e-9}]
        foreach {input from to} [list rise $first $second fall $second $stop] {
            set leakage [dict get $leakages $input]
            if {[catch {edge $columns $input $sense $vdd [expr {$load * 1e-12}] $from $to $leakage} result]} {
                error "$result, in $path"
            }
            set output [dict get $result output]
            dict lappend tables $output,delay [expr {[dict get $result delay] * 1e9}]
            dict lappend tables $output,transition [expr {[dict get $result transition] * 1e9}]
            dict lappend tables $output,energy [expr {[dict get $result energy] * 1e12}]
            dict lappend tables $input,charge [dict get $result charge]
        }
    }

    return [Fold $tables [llength $loads]]
}

# Fold each flat list of a dict into rows of a width
proc dose::characterise::Fold {tables width} {
    dict for {key values} $tables {
        set rows {}
        for {set k 0} {$k < [llength $values]} {incr k $width} {
            lappend rows [lrange $values $k [expr {$k + $width - 1}]]
        }
        dict set tables $key $rows
    }
    return $tables
}

# Per output edge and grid point, the side state with the longest delay,
# with its transition and energy
proc dose::characterise::slowest {grids} {
    if {![llength $grids]} {
        error "characterise: no side state to choose from"
    }
    set result [lindex $grids 0]
    foreach other [lrange $grids 1 end] {
        foreach edge {rise fall} {
            foreach key {delay transition energy} {
                set $key [dict get $result $edge,$key]
                set their($key) [dict get $other $edge,$key]
            }
            for {set row 0} {$row < [llength $delay]} {incr row} {
                for {set column 0} {$column < [llength [lindex $delay $row]]} {incr column} {
                    if {[lindex $their(delay) $row $column] > [lindex $delay $row $column]} {
                        foreach key {delay transition energy} {
                            lset $key $row $column [lindex $their($key) $row $column]
                        }
                    }
                }
            }
            foreach key {delay transition energy} {
                dict set result $edge,$key [set $key]
            }
        }
    }
    return $result
}

# Input capacitance in pF from the charge at the middle of the grid, the
# larger over the side states
proc dose::characterise::capacitance {grids edge vdd} {
    set largest {}
    foreach grid $grids {
        set rows [dict get $grid $edge,charge]
        set middle [expr {[llength $rows] / 2}]
        set charge [lindex $rows $middle [expr {[llength [lindex $rows $middle]] / 2}]]
        set value [expr {($edge eq "rise" ? $charge : -$charge) / $vdd * 1e12}]
        if {$value <= 0} {
            error "characterise: input charge $charge C on the $edge edge is not positive"
        }
        if {$largest eq {} || $value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# One cell's Liberty entry from its measured grids and leakage
proc dose::characterise::cell {plan measured leaks vdd} {
    variable slews
    set table [dict get $plan table]
    set cell [dict get $table cell]
    set loads [dict get $plan loads]
    set pins {}
    set arcs {}
    foreach arc [dict get $plan arcs] {
        set pin [dict get $arc pin]
        set grids [dict get $measured $pin]
        lappend pins [dict create name $pin direction input \
            rise_capacitance [capacitance $grids rise $vdd] \
            fall_capacitance [capacitance $grids fall $vdd] \
            max_transition [lindex $slews end]]
        lappend arcs [Arc $pin [dict get $arc sense] $loads [slowest $grids]]
    }
    lassign [dict get $table functions] output expression
    lappend pins [dict create name $output direction output \
        function ([string trim $expression]) max_capacitance [lindex $loads end] arcs $arcs]
    return [dict create name $cell area [Area $table] leakage [Leakage $table $leaks $vdd] pins $pins]
}

# A Liberty arc from one measured grid
proc dose::characterise::Arc {pin sense loads grid} {
    variable slews
    return [dict create related_pin $pin sense $sense slews $slews loads $loads \
        cell_rise [dict get $grid rise,delay] rise_transition [dict get $grid rise,transition] \
        cell_fall [dict get $grid fall,delay] fall_transition [dict get $grid fall,transition] \
        rise_power [dict get $grid rise,energy] fall_power [dict get $grid fall,energy]]
}

# Area in um2 from the table's site count on the hs unit site
proc dose::characterise::Area {table} {
    return [expr {[dict get $table sites] * 0.48 * 3.33}]
}

# Leakage of every input state as {when nW}, from the currents of one corner
proc dose::characterise::Leakage {table leaks vdd} {
    set leakage {}
    foreach state [States $table] {
        set current [dict get $leaks [Leakage_name [dict get $table cell] $state]]
        lappend leakage [list [When $state] [expr {$current * $vdd * 1e9}]]
    }
    return $leakage
}

# Every input state of a cell as a dict of pin and level
proc dose::characterise::States {table} {
    set outputs [dose::table::outputs $table]
    return [dose::table::levels [lmap pin [lrange [dict get $table pins] 0 end-4] {
        if {$pin in $outputs} continue
        set pin
    }]]
}

# A state's pins in the table's input order
proc dose::characterise::Ordered {table levels} {
    set state {}
    foreach pin [dict keys [lindex [States $table] 0]] {
        dict set state $pin [dict get $levels $pin]
    }
    return $state
}

proc dose::characterise::When {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

proc dose::characterise::Leakage_name {cell state} {
    return leak_${cell}_[join [dict values $state] {}]
}

proc dose::characterise::Leakage_names {plans} {
    set names {}
    dict for {cell plan} $plans {
        foreach state [States [dict get $plan table]] {
            lappend names [Leakage_name $cell $state]
        }
    }
    return $names
}

# One deck a corner: a copy of each cell in each input state, each fed by
# its own supply, read at the end of one short transient
proc dose::characterise::leakage_deck {plans header vdd {opening {}}} {
    set lines [list "* leakage of every input state, VDD $vdd V" {*}$header]
    set prints {}
    set index 0
    dict for {cell plan} $plans {
        lappend lines ".include [dict get $plan netlist]"
        set table [dict get $plan table]
        set output [lindex [dose::table::outputs $table] 0]
        foreach state [States $table] {
            incr index
            set supply s$index
            set named [list $output out$index]
            dict for {port level} $state {
                dict set named $port [expr {$level ? $supply : "0"}]
            }
            set nodes [Nodes $cell [dict get $plan ports] $named $supply]
            set name [Leakage_name $cell $state]
            lappend lines "V$index $supply 0 DC $vdd" "X$index $nodes $cell"

            # Hold a closed latch's storage nodes at its open solution with
            # the same data while the transient's operating point is solved.
            # A DICE latch has an equilibrium with every node at mid-rail,
            # where an op with nodesets landed after gmin stepping.
            dict for {latched latch} [dict get $table latches] {
                if {![dict get $state [dict get $latch enable]]} {
                    if {[dict get $table storage] eq {}} {
                        error "characterise: latch $cell has no storage line, so its closed states have no start"
                    }
                    set copy open_${cell}_[dict get $state [dict get $latch data]]
                    set values {}
                    foreach net [dict get $table storage] {
                        lappend values "v(x$index.$net)=[dict get $opening [string tolower ${copy}_$net]]"
                    }
                    lappend lines ".ic [join $values { }]"
                }
            }
            lappend prints "let $name = -i(V$index)\[length(time) - 1\]" "print $name"
        }
    }
    lappend lines .control "tran 10p 1n" {*}$prints .endc .end
    return [join $lines \n]\n
}

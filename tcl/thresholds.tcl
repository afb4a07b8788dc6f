# DC switching thresholds

package require Tcl 8.6
package require dose::table 0.1
package require dose::cdl 0.1
package require dose::spice 0.1
package require dose::cli 0.1
package require dose::vtc 0.1
package provide dose::thresholds 0.1

namespace eval dose::thresholds {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 0.001
    variable summary "DC switching thresholds, up and down, of a cell's schematic"
    variable spec [list \
        {cell {} word "cell name, read from cells/CELL.tcl"} \
        [list corner tt $dose::spice::corners "process corner"] \
        {temp 27 double "temperature in C"} \
        {vdd 1.8 supply "supply in V, 0.2 to 1.95"} \
        {lengths {} word "L in um by device type, e.g. {nfet_01v8 0.15 pfet_01v8 0.15}"}]
}

proc dose::thresholds::main {args} {
    variable root
    variable step
    variable spec
    variable summary

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help thresholds $summary $spec]
        return 0
    }

    # check the options
    set options [dose::cli::options thresholds $spec $args]
    dict with options {}
    dose::cli::cell thresholds $root $cell

    # load the cell and set its lengths
    set table [dose::table::load [file join $root cells $cell.tcl]]
    set table [relength $table $lengths]
    set output [lindex [ports $table] 1]
    set rules [dose::table::rules [file join $root layout rules.tcl]]
    set header [dose::spice::header $corner $temp]

    # simulate both sweeps in one deck
    set name [join [list $cell $corner ${temp}C ${vdd}V {*}$lengths] -]
    set folder [file join $root build thresholds $name]
    puts "thresholds: $cell at $corner, $temp C, VDD $vdd V"
    if {$lengths ne {}} {
        puts "lengths: $lengths"
    }
    puts "running ngspice in build/thresholds/$name"
    flush stdout
    set deck [deck $table $rules $header $vdd]
    set counts [lindex [dose::spice::run [list [list $folder $deck {up_points down_points}]]] 0]

    # read the sweeps and report
    puts "reading up.dat and down.dat"
    set result [evaluate $folder $vdd $counts]
    puts [join [report $result $output] \n]
    return 0
}

# Set L of every device of each named type
proc dose::thresholds::relength {table lengths} {
    set types [dict keys $dose::table::wmin]
    set minimum $dose::table::lmin
    set grid $dose::table::grid

    if {[catch {llength $lengths} count] || $count % 2} {
        dose::cli::usage thresholds "-lengths needs type and L pairs, got \"$lengths\""
    }
    foreach {type length} $lengths {
        if {$type ni $types} {
            dose::cli::usage thresholds "-lengths: unknown type $type, expected one of [join $types {, }]"
        }
        if {![string is double -strict $length] || $length < $minimum - 1e-9} {
            dose::cli::usage thresholds "-lengths: L $length of $type is not a number of at least $minimum um"
        }
        set steps [expr {$length / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            dose::cli::usage thresholds "-lengths: L $length of $type is off the $grid um grid"
        }
    }

    set devices {}
    foreach device [dict get $table devices] {
        set type [dict get $device type]
        if {[dict exists $lengths $type]} {
            dict set device l [dict get $lengths $type]
        }
        lappend devices $device
    }
    dict set table devices $devices
    return $table
}

# Find the single input and output of a cell
proc dose::thresholds::ports {table} {
    set cell [dict get $table cell]
    set signals [lrange [dict get $table pins] 0 end-4]
    set outputs [dose::table::outputs $table]
    set inputs [lmap pin $signals {
        if {$pin in $outputs} continue
        set pin
    }]
    foreach {kind pins} [list input $inputs output $outputs] {
        if {[llength $pins] != 1} {
            set names [expr {[llength $pins] ? [join $pins {, }] : "none"}]
            error "thresholds: $cell has [llength $pins] ${kind}s ($names),\
                and thresholds needs a cell with exactly one $kind"
        }
    }
    return [list [lindex $inputs 0] [lindex $outputs 0]]
}

# Instance lines: supplies, the input source and the cell
proc dose::thresholds::bench {table vdd source} {
    lassign [ports $table] input
    set nodes [lmap pin [dict get $table pins] {
        switch -- $pin {
            VGND - VNB {string cat 0}
            VPB - VPWR {string cat VPWR}
            default {set pin}
        }
    }]
    return [list \
        "Vsupply VPWR 0 DC $vdd" \
        "Vin $input 0 $source" \
        "Xcell $nodes [dict get $table cell]"]
}

proc dose::thresholds::deck {table rules header vdd} {
    variable step
    set output [lindex [ports $table] 1]

    set lines [list "* [dict get $table cell] DC thresholds, VDD $vdd V" {*}$header]
    lappend lines {*}[split [string trimright [dose::cdl::text $table $rules] \n] \n]
    lappend lines {*}[bench $table $vdd "DC 0"]

    # Keep both sweeps in one run. Each DC point starts from the previous
    # solution, so the down sweep stays on the other branch of the loop.
    lappend lines .control
    foreach {file count start stop increment} [list \
            up.dat up_points 0 $vdd $step \
            down.dat down_points $vdd 0 -$step] {
        lappend lines \
            "dc Vin $start $stop $increment" \
            "wrdata $file v($output)" \
            "let $count = length(v($output))" \
            "print $count"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Check both sweep files and find where the output crosses VDD/2
proc dose::thresholds::evaluate {folder vdd counts} {
    variable step
    set level [expr {$vdd / 2.0}]

    set result {}
    foreach {direction file count start stop} [list \
            rising up.dat up_points 0 $vdd \
            falling down.dat down_points $vdd 0] {
        set path [file join $folder $file]
        lassign [dose::vtc::read $path] xs ys

        # compare with what ngspice reported
        set expected [expr {round([dict get $counts $count])}]
        if {[llength $xs] != $expected} {
            error "$path: [llength $xs] points, but ngspice reported $expected"
        }
        set first [lindex $xs 0]
        set last [lindex $xs end]
        if {abs($first - $start) > $step / 2 || abs($last - $stop) > $step} {
            error "$path: sweep runs from $first to $last V, expected $start to $stop V"
        }

        set crossing [dose::vtc::crossing $xs $ys $level]
        if {$crossing eq {}} {
            dict set result $direction [list stays \
                [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        } else {
            dict set result $direction [list switches $crossing]
        }
    }
    return $result
}

proc dose::thresholds::report {result output} {
    set lines {}
    foreach direction {rising falling} {
        lassign [dict get $result $direction] state low high
        if {$state eq "switches"} {
            lappend lines [format "%s_v = %.4f" $direction $low]
        } else {
            lappend lines [format "%s: does not switch, %s stays between %.3f and %.3f V" \
                $direction $output $low $high]
        }
    }
    if {[lindex [dict get $result rising] 0] eq "switches"
            && [lindex [dict get $result falling] 0] eq "switches"} {
        set hysteresis [expr {1000 * ([lindex [dict get $result rising] 1]
            - [lindex [dict get $result falling] 1])}]
        # print a loop narrower than 0.05 mV as 0.0, not -0.0
        set text [format %.1f $hysteresis]
        if {$text eq "-0.0"} {
            set text 0.0
        }
        lappend lines "hysteresis_mv = $text"
    }
    return $lines
}

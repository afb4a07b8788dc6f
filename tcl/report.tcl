# Family report

package require Tcl 8.6
package require dose::cli 0.1
package require dose::spice 0.1
package require dose::bench 0.1
package require dose::fanout 0.1
package require dose::family 0.1
package require dose::fom 0.1
package require dose::latch 0.1
package require dose::qcrit 0.1
package provide dose::report 0.1

namespace eval dose::report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable summary "SNM, hysteresis, FO4 delay, power, PDP, area and FoM1 to FoM4 of a cell's family, or a latch's delay, power, area and Qcrit"
    variable spec [list \
        {cell {} word "cell name, read from cells/CELL.tcl"} \
        [list corner tt $dose::spice::corners "process corner"] \
        {temp 27 double "temperature in C"} \
        {vdd 1.8 supply "supply in V, 0.2 to 1.95"} \
        {corners {} word "points as CORNER:TEMP, e.g. {tt:27 ss:125}, in place of -corner and -temp"} \
        {netlists build/extracted word "folder of the netlists that signoff extract writes"} \
        {references build/reference word "folder of the hs reference netlists (make references)"} \
        {folder build/report word "run folder"}]
    variable foms {fom1 fom2 fom3 fom4}
}

proc dose::report::main {args} {
    variable root
    variable spec
    variable summary

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help report $summary $spec]
        return 0
    }
    set options [dose::cli::options report $spec $args]
    dict with options {}
    dose::cli::cell report $root $cell
    set points [points $corners $corner $temp $args]

    # the family, its netlists, devices and areas
    set netlists [file normalize [file join $root $netlists]]
    set references [file normalize [file join $root $references]]
    set designs [dose::family::describe report [dose::family::members $cell $netlists $references]]

    # every point, then the worst of them
    set measured {}
    foreach point $points {
        lassign $point corner temp
        set label $corner:$temp
        set run [file normalize [file join $root $folder $cell $corner-${temp}C-${vdd}V]]
        set result [point $designs $corner $temp $vdd $run]
        puts ""
        puts [join [table $result] \n]
        flush stdout
        lappend measured $label $result
    }
    if {[llength $points] > 1 && ![dict get [lindex $measured 1] latch]} {
        puts ""
        puts [join [worst $measured] \n]
    }
    return 0
}

# Operating points from -corners, else the one of -corner and -temp
proc dose::report::points {corners corner temp arguments} {
    if {$corners eq {}} {
        return [list [list $corner $temp]]
    }
    foreach option {-corner -temp} {
        if {$option in $arguments} {
            dose::cli::usage report "$option and -corners exclude each other"
        }
    }
    set points {}
    foreach entry $corners {
        if {![regexp {^([a-z]+):(\S+)$} $entry -> corner temp]} {
            dose::cli::usage report "-corners entry $entry is not CORNER:TEMP"
        }
        if {$corner ni $dose::spice::corners} {
            dose::cli::usage report "unknown corner $corner in -corners, expected one of [join $dose::spice::corners {, }]"
        }
        if {![string is double -strict $temp]} {
            dose::cli::usage report "temperature $temp in -corners is not a number"
        }
        if {[list $corner $temp] in $points} {
            dose::cli::usage report "-corners names $entry twice"
        }
        lappend points [list $corner $temp]
    }
    return $points
}

# Measure every design of a family at one point: the VTC bench of each
# gate, then the fan-out-of-four bench of the family at its period, and
# the Qcrit of each latch
proc dose::report::point {designs corner temp vdd folder} {
    set header [dose::spice::header $corner $temp]
    set first [lindex $designs 0]
    set latch [expr {[lindex [dose::family::function [dict get $first table]] 0] eq "latch"}]
    set latches {}
    if {$latch} {
        set latches [latches $designs]
    }
    puts "report: [join [lmap design $designs {dict get $design name}] {, }] at $corner, $temp C, VDD $vdd V"
    flush stdout

    # static figures and VTC benches
    set records {}
    set fanout {}
    foreach design $designs {
        set name [dict get $design name]
        set table [dict get $design table]
        set record [dict create name $name kind [dict get $design kind] \
            devices [dict get $design devices] area [dict get $design area]]
        if {!$latch} {
            set vectors [dose::bench::vectors $table]
            puts "VTC bench of $name"
            flush stdout
            set vtc [dose::bench::figures $name [dict get $design netlist] $vectors $header $vdd \
                [file join $folder vtc-$name]]
            dict set record vtc $vtc
        }
        dict set records $name $record
        dict set fanout $name [dict create netlist [dict get $design netlist] \
            ports [dose::bench::ports [dict get $design netlist] $name] \
            stages [dose::fanout::stages $table]]
    }

    # fan-out of four at the family's period
    set measured [dose::fanout::family $fanout $header $vdd [file join $folder fanout]]
    dict for {name result} [dict get $measured designs] {
        dict set records $name fanout $result
        dict set records $name design [design [dict get $records $name] $latch]
    }

    # bisect Qcrit of each latch
    if {$latch} {
        puts "Qcrit of [join [lmap entry $latches {dict get $entry name}] {, }]"
        flush stdout
        dict for {name entries} [dose::qcrit::measure $latches $header $vdd [file join $folder qcrit]] {
            dict set records $name qcrit $entries
        }
    }
    set result [dict create corner $corner temp $temp vdd $vdd latch $latch \
        period [dict get $measured period] designs $records]
    if {!$latch} {
        set inputs [dict map {name record} $records {dict get $record design}]
        dict set result figures [dose::fom::figures $inputs]
    }
    return $result
}

# The latches of a family as the Qcrit bench takes them, those of the hs
# reference on the reference_storage nodes of the cell's table
proc dose::report::latches {designs} {
    set latches {}
    foreach design $designs {
        set table [dict get $design table]
        set line [expr {[dict get $design kind] eq "reference" ? "reference_storage" : "storage"}]
        set name [dict get $design name]
        if {![llength [dict get $table $line]]} {
            error "report: [dose::table::origin $table] has no $line line, so $name has no storage nodes to pulse"
        }
        set latch [dict create name $name netlist [dict get $design netlist] \
            pins [dose::latch::pins $table] storage [dict get $table $line]]
        dose::qcrit::Check $latch
        lappend latches $latch
    }
    return $latches
}

# One design as the figure-of-merit procedure takes it. A gate switches
# when its fan-out stages swing fully within the period, its VTC crosses
# VDD/2 both ways on every vector, and a loop of two copies is bistable.
proc dose::report::design {record latch} {
    set fanout [dict get $record fanout]
    set reasons {}
    if {![dict get $fanout switching]} {
        lappend reasons "fan-out of four: [dict get $fanout reason]"
    }
    if {!$latch} {
        set vtc [dict get $record vtc]
        if {![dict get $vtc switching]} {
            lappend reasons "VTC: never crosses VDD/2 on [join [dict get $vtc missing] {, }]"
        } elseif {!([dict get $vtc snm] > 0)} {
            lappend reasons "VTC: SNM 0 on vector [dict get $vtc snm_vector], [dict get $vtc reason]"
        }
    }
    if {[llength $reasons]} {
        return [dict create switching 0 reason [join $reasons {; }]]
    }
    set result [dict create switching 1 reason {} power [dict get $fanout power] delay [dict get $fanout delay]]
    if {!$latch} {
        dict set result snm [dict get $record vtc snm]
    }
    return $result
}

# A value with an SI prefix and its unit
proc dose::report::si {value unit} {
    if {$value eq {}} {
        return -
    }
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {scale prefix} {1e-18 a 1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 {}} {
        if {abs($value) < 1000 * $scale} {
            return [format "%.4g %s%s" [expr {$value / $scale}] $prefix $unit]
        }
    }
    return [format "%.4g %s" $value $unit]
}

# Designs in order of one figure of merit, best first, leaving out those
# without figures
proc dose::report::ranking {figures fom} {
    set pairs {}
    dict for {name values} [dict get $figures designs] {
        if {[dict size $values]} {
            lappend pairs [list $name [dict get $values $fom]]
        }
    }
    return [lmap pair [lsort -real -index 1 [lsort -index 0 $pairs]] {lindex $pair 0}]
}

# The tables of one point
proc dose::report::table {result} {
    variable foms
    dict with result {}
    set lines [list "## $corner, $temp C, VDD $vdd V"]
    if {$period eq {}} {
        lappend lines "period: none, because no design switches"
    } else {
        lappend lines "period: [si $period s], 20 times the slowest FO4 delay of the switching designs, rounded up to a 1-2-5 step"
    }
    lappend lines ""

    if {$latch} {
        lappend lines "| design | devices | area | D to Q delay | rise | fall | power | PDP |" "|---|---|---|---|---|---|---|---|"
    } else {
        lappend lines "| design | devices | area | SNM | SNM (% of VDD) | hysteresis | slowest input | delay | power | PDP | nSNM | nPWR | nDLY | nPDP | FoM1 | FoM2 | FoM3 | FoM4 |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    }
    set notes {}
    dict for {name record} $designs {
        set devices [join [dict get $record devices] {, }]
        set area [format "%.2f um2" [dict get $record area]]
        set design [dict get $record design]
        set fanout [dict get $record fanout]
        set delay -
        set rise -
        set fall -
        set power -
        set pdp -
        set input -
        if {[dict get $fanout switching]} {
            set input [dict get $fanout stage]
            set delay [si [dict get $fanout delay] s]
            set rise [si [dict get $fanout rise] s]
            set fall [si [dict get $fanout fall] s]
            set power [si [dict get $fanout power] W]
            set pdp [si [expr {[dict get $fanout power] * [dict get $fanout delay]}] J]
        }
        if {!$latch} {
            set vtc [dict get $record vtc]
            set snm [format "%.1f mV" [expr {1000 * [dict get $vtc snm]}]]
            set share [format "%.2f" [expr {100 * [dict get $vtc snm] / $vdd}]]
            set hysteresis -
            if {[dict get $vtc hysteresis] ne {}} {
                set hysteresis [format "%.1f mV" [expr {1000 * [dict get $vtc hysteresis]}]]
            }
            set values [dict get $figures designs $name]
            set normalised [lmap key {nsnm npwr ndly npdp fom1 fom2 fom3 fom4} {
                if {![dict size $values]} {
                    string cat -
                } else {
                    format %.3f [dict get $values $key]
                }
            }]
            lappend lines "| $name | $devices | $area | $snm | $share | $hysteresis | $input | $delay | $power | $pdp | [join $normalised { | }] |"
        } else {
            lappend lines "| $name | $devices | $area | $delay | $rise | $fall | $power | $pdp |"
        }
        if {![dict get $design switching]} {
            lappend notes "$name does not switch: [dict get $design reason]"
        }
        if {[dict get $record kind] eq "reference"} {
            lappend notes "$name is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt)."
        }
    }
    lappend lines "" {*}$notes
    if {$latch} {
        lappend lines "" {*}[qcrit_table $designs]
        return $lines
    }
    if {![dict size [dict get $figures base]]} {
        lappend lines "No design switches at this point, so it has no figures of merit."
        return $lines
    }
    foreach fom $foms {
        lappend lines "ranking by [string map {fom FoM} $fom]: [join [ranking $figures $fom] {, }]"
    }
    return $lines
}

# The least Qcrit of each latch and the node and stored value that set it
proc dose::report::qcrit_table {designs} {
    set lines [list "| design | Qcrit | node | stored |" "|---|---|---|---|"]
    dict for {name record} $designs {
        set entry [dose::qcrit::least [dict get $record qcrit]]
        set node [dict get $entry node]
        set value [dict get $entry value]
        if {[dict get $entry qcrit] eq "above"} {
            set node -
            set value -
        }
        lappend lines "| $name | [dose::qcrit::Text [dict get $entry qcrit]] | $node | $value |"
    }
    lappend lines "" "Qcrit is the least charge of a double-exponential pulse (tr 10 ps, tf 100 ps) at one storage node\
        that leaves Q on the other side of VDD/2 2 ns later, over every storage node and both stored values."
    return $lines
}

# The worst point of each figure of merit of each design
proc dose::report::worst {measured} {
    variable foms
    set points {}
    set labels {}
    foreach {label result} $measured {
        lappend points $label [dict get $result figures]
        lappend labels $label
    }
    set worst [dose::fom::worst $points]
    set lines [list "## worst over [join $labels {, }]" "" \
        "| design | FoM1 | at | FoM2 | at | FoM3 | at | FoM4 | at |" "|---|---|---|---|---|---|---|---|---|"]
    dict for {name values} $worst {
        set cells [list $name]
        foreach fom $foms {
            lassign [dict get $values $fom] value label
            if {$value eq {}} {
                lappend cells "not switching" $label
            } else {
                lappend cells [format %.3f $value] $label
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

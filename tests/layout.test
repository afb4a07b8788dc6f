# Drawing helper tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The placement helpers need no Magic, only the rule table
source [file join $root layout common.tcl]
dose::load_rules [file join $root layout rules.tcl]

proc on_grid {value} {
    set steps [expr {$value / 0.005}]
    expr {abs($steps - round($steps)) < 1e-6}
}

# Check one island: every contact and gate edge on the grid, and every
# contact at least licon.11 from the gate edges beside it
proc island {length {narrow {}}} {
    set columns [list contact [list gate $length] contact [list gate $length] contact]
    set xs [dose::island_x 0.26 $columns]
    set problems {}
    set reach [expr {[dose::r licon_size] / 2.0 + [dose::r licon_gate_space]}]
    foreach index {1 3} {
        set gate [lindex $xs $index]
        foreach drawn [list $length {*}$narrow] {
            lassign [dose::gate_edges $gate $drawn] left right
            if {![on_grid $left] || ![on_grid $right]} {
                lappend problems "gate $index of $drawn off the grid at $left $right"
            }
            if {abs($right - $left - $drawn) > 1e-9} {
                lappend problems "gate $index drawn [expr {$right - $left}] for $drawn"
            }
            if {$left - [lindex $xs $index-1] < $reach - 1e-9
                    || [lindex $xs $index+1] - $right < $reach - 1e-9} {
                lappend problems "gate $index of $drawn too close to a contact"
            }
        }
    }
    foreach index {0 2 4} {
        if {![on_grid [lindex $xs $index]]} {
            lappend problems "contact $index off the grid at [lindex $xs $index]"
        }
    }
    return $problems
}

test layout-even-length {a 0.15 um gate keeps the old placement} -body {
    lmap x [dose::island_x 0.26 {contact {gate 0.15} contact}] {format %.4f $x}
} -result {0.2600 0.4750 0.6900}

test layout-odd-length {a 0.545 um gate lands both edges on the grid} -body {
    island 0.545
} -result {}

test layout-odd-length-edges {the 0.545 um gate sits between grid points} -body {
    set xs [dose::island_x 0.26 {contact {gate 0.545} contact}]
    list [format %.4f [lindex $xs 1]] [lmap edge [dose::gate_edges [lindex $xs 1] 0.545] {format %.3f $edge}] \
        [format %.3f [lindex $xs 2]]
} -result {0.6725 {0.400 0.945} 1.085}

test layout-narrow-in-odd {a 0.15 um gate in a 0.545 um column stays clear} -body {
    island 0.545 {0.15 0.5}
} -result {}

test layout-odd-other {0.155 and 1.005 um gates also land on the grid} -body {
    concat [island 0.155] [island 1.005 0.15]
} -result {}

cleanupTests

# Rule table generator tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout make_rules.py]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# The generator lands separately, so these tests run once it exists. The
# technology LEF and GDS are empty files, so only the cell LEF is missing.
testConstraint makeRules [file exists $script]

test rules-missing-lef {a missing LEF fails, names the path and writes nothing} -constraints {
    makeRules
} -setup {
    set folder [file join [temporaryDirectory] make_rules]
    file delete -force $folder
    file mkdir $folder
    set gds [file join $folder cells.gds]
    set tlef [file join $folder tech.tlef]
    close [open $gds w]
    close [open $tlef w]
    set lef [file join $folder missing.lef]
    set out [file join $folder rules.tcl]
} -body {
    set code [catch {exec $python $script --lef $lef --tlef $tlef --gds $gds --out $out 2>@1} output options]
    set errorcode [dict get $options -errorcode]
    list $code [lindex $errorcode 0] [expr {[lindex $errorcode 2] != 0}] \
        [string match *$lef* $output] [file exists $out]
} -cleanup {
    file delete -force $folder
} -result {1 CHILDSTATUS 1 1 0}

cleanupTests

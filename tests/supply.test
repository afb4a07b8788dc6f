# Supply bounds of every command that takes -vdd

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require dose::cli

proc dose {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::root dose.tcl] {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Each command with arguments that fail after the supply is accepted, so
# that a supply inside the bounds shows the later message and runs nothing
set commands [dict create \
    bench      {-cell dose_stinv_1 -netlist /nonexistent/dose_stinv_1.spice} \
    lsweep     {-vnoise 1} \
    report     {-cell dose_stinv_1 -netlists /nonexistent} \
    thresholds {-cell dose_stinv_1 -lengths {nfet_01v8 0.15 nokit_fet 0.5}} \
]
set later [dict create \
    bench      {netlist /nonexistent/dose_stinv_1.spice does not exist} \
    lsweep     {-vnoise 1 must lie} \
    report     {netlist /nonexistent/dose_stinv_1.spice of dose_stinv_1 does not exist} \
    thresholds {unknown type nokit_fet} \
]

# check the bounds and just past them
dict for {command arguments} $commands {
    foreach vdd {0.195 1.955 0 9} {
        test supply-$command-outside-$vdd "$command refuses -vdd $vdd with exit 2" -body {
            dose $command {*}$arguments -vdd $vdd
        } -result [list 2 "$command: -vdd $vdd V lies outside 0.2 to 1.95 V"]
    }
    foreach vdd {0.2 1.95} {
        test supply-$command-bound-$vdd "$command takes -vdd $vdd and fails later" -body {
            lassign [dose $command {*}$arguments -vdd $vdd] status output
            list $status [expr {[string first [dict get $later $command] $output] >= 0}] \
                [expr {[string first "lies outside" $output] >= 0}]
        } -result {2 1 0}
    }
    test supply-$command-text "$command refuses a supply that is not a number" -body {
        dose $command {*}$arguments -vdd high
    } -result [list 2 "$command: -vdd high is not a number"]
}

# bench takes its supply from signoff too
test supply-bench-signoff {bench refuses SIGNOFF_VDD past the top bound} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_HEADER /nonexistent/header.spice SIGNOFF_CORNER tt SIGNOFF_TEMP 27
        SIGNOFF_VDD 1.955 SIGNOFF_NETLIST /nonexistent/cells.spice SIGNOFF_DIR /nonexistent/run}
    try {
        dose bench -cell dose_stinv_1
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
} -result {2 {bench: supply 1.955 V lies outside 0.2 to 1.95 V}}

test supply-procedure {the check returns the supply inside the bounds} -body {
    list [dose::cli::supply nokit 0.2] [dose::cli::supply nokit 1.95] [dose::cli::supply nokit 0.4]
} -result {0.2 1.95 0.4}

cleanupTests

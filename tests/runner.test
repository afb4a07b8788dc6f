# Test runner tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set samples [file join $here cases runner]

# Run all.tcl on a folder holding the given samples and misses file
proc run {misses tests {options {}}} {
    set folder [file join [temporaryDirectory] runner]
    file delete -force $folder
    file mkdir $folder
    foreach name $tests {
        file copy [file join $::samples $name] $folder
    }
    if {$misses ne {}} {
        file copy [file join $::samples $misses] [file join $folder misses]
    }
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::here all.tcl] {*}$options $folder 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } finally {
        file delete -force $folder
    }
    set lines [split $output \n]
    return [list $status [lindex $lines end] $lines]
}

proc has {lines pattern} {
    expr {[lsearch -glob $lines $pattern] >= 0}
}

test runner-times {-times writes each file's wall time, slowest first, and the output gives it too} -body {
    set path [file join [temporaryDirectory] runner-times.txt]
    file delete $path
    set channel {}
    lassign [run misses_listed {sample.test slow.test} [list -times $path]] status last lines
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set entries [lmap line [split [string trimright $text \n] \n] {lindex $line 2}]
    file delete $path
    list $status $entries [has $lines "  slow.test took * s"] [has $lines "  sample.test took * s"]
} -result {0 {slow.test sample.test} 1 1}

test runner-times-missing {-times without a file fails} -body {
    set status 0
    try {
        exec [info nameofexecutable] [file join $::here all.tcl] -times
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string map {"\nchild process exited abnormally" ""} $output]
} -result {1 {all.tcl: -times needs a value
0 passed, 1 failed}}

test runner-only {-only runs one file, and a listed miss of another file is not asked for} -body {
    lassign [run misses_listed {sample.test slow.test} {-only slow.test}] status last lines
    list $status [has $lines slow.test] [has $lines sample.test] [has $lines "listed miss * did not run"]
} -result {0 1 0 0}

test runner-only-unknown {-only with a file that is not there fails} -body {
    lassign [run misses_listed {sample.test} {-only nokit.test}] status last lines
    list $status [has $lines "all.tcl: no test file nokit.test in *runner"] $last
} -result {1 1 {0 passed, 1 failed}}

test runner-listed {a listed miss fails but not the run} -body {
    lassign [run misses_listed sample.test] status last lines
    list $status $last [has $lines "  listed miss sample-fail: fails on purpose"]
} -result {0 {1 passed, 1 failed} 1}

test runner-unlisted {an unlisted failure fails the run} -body {
    lassign [run misses_empty sample.test] status last lines
    list $status $last [has $lines "  FAILED sample-fail"]
} -result {1 {1 passed, 1 failed} 1}

test runner-fixed {a listed miss that passes fails the run} -body {
    lassign [run misses_fixed sample.test] status last lines
    list $status $last [has $lines "  LISTED MISS NOW PASSES sample-pass"]
} -result {1 {1 passed, 1 failed} 1}

test runner-ghost {a listed miss that never ran fails the run} -body {
    lassign [run misses_ghost sample.test] status last lines
    list $status $last [has $lines "listed miss sample-gone did not run"]
} -result {1 {1 passed, 2 failed} 1}

test runner-skipped {an unlisted skipped test fails the run} -body {
    lassign [run misses_empty skip.test] status last lines
    list $status $last [has $lines "  SKIPPED skip-unset (constraint someUnsetConstraint)"]
} -result {1 {1 passed, 1 failed} 1}

test runner-listed-skipped {a listed miss that is skipped fails but not the run} -body {
    lassign [run misses_skipped skip.test] status last lines
    list $status $last \
        [has $lines "  listed miss skip-unset: skips on purpose (skipped, constraint someUnsetConstraint)"] \
        [has $lines "*did not run*"]
} -result {0 {1 passed, 1 failed} 1 0}

test runner-crash {a file that stops early is a failure} -body {
    lassign [run misses_empty crash.test] status last lines
    list $status $last [has $lines "  FAILED crash.test"]
} -result {1 {1 passed, 1 failed} 1}

test runner-garbled-misses {a misses line without a reason fails the run} -body {
    lassign [run misses_garbled sample.test] status last lines
    list $status $last [has $lines "*misses line 2: expected TESTNAME and a reason*"]
} -result {1 {0 passed, 1 failed} 1}

test runner-no-misses {a missing misses file fails the run} -body {
    lassign [run {} sample.test] status last lines
    list $status $last [has $lines "*misses does not exist"]
} -result {1 {0 passed, 1 failed} 1}

cleanupTests

# ngspice runner tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require dose::spice

set folder [file join [temporaryDirectory] spice]

# read printed figures
test spice-parse {meas and print lines are read by name} -body {
    dose::spice::parse "Circuit: * x\nvth_0               =  5.979369e-01\nbsim_0 = 7.69e-01\nother = 1\n" \
        {vth_0 bsim_0}
} -result {vth_0 5.979369e-01 bsim_0 7.69e-01}

foreach {name text pattern} {
    missing   "vth_0 = 0.5\n"                 {missing vth_1}
    nan       "vth_0 = nan\nvth_1 = 0.5\n"    {vth_0 = nan is not a number}
    garbled   "vth_0 = 0.5x\nvth_1 = 0.5\n"   {vth_0 = 0.5x is not a number}
    twice     "vth_0 = 0.5\nvth_0 = 0.6\nvth_1 = 0.5\n" {vth_0 is printed twice}
    empty     ""                              {missing vth_0, vth_1}
} {
    test spice-parse-$name "$name output is refused" -body {
        dose::spice::parse $text {vth_0 vth_1}
    } -returnCodes error -result $pattern
}

# run small decks without models
set good "* runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
set broken "* runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint nothing\n.endc\n.end\n"

test spice-run {two decks run in their own folders} -body {
    set results [dose::spice::run [list \
        [list $folder/one $good current] [list $folder/two $good current]] 2]
    list [llength $results] [expr {abs([dict get [lindex $results 0] current] - 0.001) < 1e-9}] \
        [file isfile $folder/one/run.log] [file isfile $folder/two/.spiceinit]
} -result {2 1 1 1}

test spice-run-missing {a deck that does not print the figure fails with its folder} -body {
    dose::spice::run [list [list $folder/one $good current] [list $folder/bad $broken current]] 2
} -returnCodes error -match glob -result "*/spice/bad: missing current*"

test spice-run-error {a deck that ngspice cannot read fails} -body {
    dose::spice::run [list [list $folder/bad "* runner check\nq1 a b\n.end\n" current]] 1
} -returnCodes error -match glob -result "*/spice/bad: *"

test spice-workers {a bad worker count is refused} -setup {
    set env(DOSE_WORKERS) 0
} -body {
    dose::spice::workers
} -cleanup {
    unset env(DOSE_WORKERS)
} -returnCodes error -result {DOSE_WORKERS = 0 is not a positive integer}

test spice-header-corner {an unknown corner is refused} -body {
    dose::spice::header nokit 27
} -returnCodes error -result {unknown corner nokit, expected one of tt, ss, ff, sf, fs}

test spice-header-mismatch {the mismatch section is taken by name, its lines inline} -body {
    set lines [dose::spice::header ss -40 1]
    list [string match {\* section ss_mm of */sky130A/libs.tech/combined/sky130.lib.spice} [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines end] \
        [llength [lsearch -all -glob $lines {.include /*/continuous/parameters_fet_ss.spice}]] \
        [llength [lsearch -all -glob $lines {.lib *}]]
} -result {1 {.param MC_MM_SWITCH=1} {.temp -40} 1 0}

test spice-header-nominal {the nominal section switches mismatch off} -body {
    lrange [dose::spice::header tt 27] 1 2
} -result {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0}}

# sections of a case library
set cases [file join $here cases spice]

test spice-section {a section's lines without comments or blank lines, each include absolute} -body {
    dose::spice::section [file join $cases library.spice] good
} -result [list {.param first=1} ".include [file join $cases part.spice]" ".include [file join $cases part.spice]"]

foreach {name library section pattern} {
    missing-section library.spice nokit   {model library */library.spice has no section nokit}
    unclosed        unclosed.spice tt     {section tt of */unclosed.spice has no .endl}
    wrong-end       library.spice  wrong  {section wrong of */library.spice ends with ".endl good"}
    nested          library.spice  nested {section nested of */library.spice holds ".lib other.spice tt", which a deck cannot take inline}
    missing-include library.spice  absent {section absent of */library.spice includes */none.spice, which does not exist}
    missing-library none.spice     tt     {model library not found: */none.spice}
} {
    test spice-section-$name "a $name is refused" -body {
        dose::spice::section [file join $cases $library] $section
    } -returnCodes error -match glob -result $pattern
}

# The section inline against ngspice's own .lib: the same drain currents of
# a nominal nfet and pfet at tt, and of three mismatch samples at tt_mm
# with one seed, in four ngspice runs.
proc devices {seed} {
    set lines [list ".option seed=$seed" "vdd d 0 1.8" "vg g 0 0.9"]
    foreach index {0 1 2} {
        lappend lines "vn$index d n$index 0" "xn$index n$index g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        lappend lines "vp$index p$index 0 0" "xp$index p$index 0 d d sky130_fd_pr__pfet_01v8 w=1 l=0.15"
    }
    lappend lines .control op
    set names {}
    foreach index {0 1 2} {
        lappend lines "let in$index = i(vn$index)" "print in$index" "let ip$index = i(vp$index)" "print ip$index"
        lappend names in$index ip$index
    }
    lappend lines .endc .end
    return [list [join $lines \n]\n $names]
}

test spice-header-same-as-lib {the inline section gives ngspice's .lib currents, nominal and with mismatch} -body {
    set jobs {}
    foreach mismatch {0 1} {
        set section [expr {$mismatch ? "tt_mm" : "tt"}]
        lassign [devices 7] body names
        set header [dose::spice::header tt 27 $mismatch]
        lappend jobs [list $folder/inline-$section "* inline\n[join $header \n]\n$body" $names]
        lappend jobs [list $folder/lib-$section \
            "* lib\n.lib [dose::spice::library] $section\n.temp 27\n$body" $names]
    }
    lassign [dose::spice::run $jobs 2] inline_tt lib_tt inline_mm lib_mm
    list [expr {$inline_tt eq $lib_tt}] [expr {$inline_mm eq $lib_mm}] \
        [expr {[dict get $lib_mm in0] != [dict get $lib_mm in1]}] \
        [expr {[dict get $lib_tt in0] == [dict get $lib_tt in1]}]
} -result {1 1 1 1}


set abort "doAnalyses: TRAN:  Timestep too small; time = 7.42e-09, timestep = 1.1e-23: trouble\ntran simulation(s) aborted\nError: incomplete or empty netlist\n"

test spice-aborted-early {an abort before the stop time is found} -body {
    dose::spice::aborted $abort "tran 10p 7.425n 0 10p\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 7.42e-09, timestep = 1.1e-23: trouble}

test spice-aborted-at-stop {an abort at a stop time, and the two lines after it, are let through} -body {
    list [dose::spice::aborted $abort "tran 10p 5n 0 10p\ntran 10p 7.420000n 0 10p\n"] \
        [dose::spice::aborted "No. of Data Rows : 1278\n" "tran 10p 7.42n\n"]
} -result {{} {}}

test spice-aborted-other {an abort line alone, and an abort at the first time point, are found} -body {
    list [dose::spice::aborted "tran simulation(s) aborted\n" "tran 10p 7.42n\n"] \
        [dose::spice::aborted "doAnalyses: TRAN:  Timestep too small: initial timepoint: trouble\n" "tran 10p 7.42n\n"]
} -result {{tran simulation(s) aborted} {doAnalyses: TRAN:  Timestep too small: initial timepoint: trouble}}

test spice-errors-except {an abort's companion line is left out, and any other error line stays} -body {
    list [dose::spice::Errors "Error: incomplete or empty netlist\n" {incomplete or empty netlist}] \
        [dose::spice::Errors "Error: incomplete or empty netlist\nError: no such vector q\n" {incomplete or empty netlist}]
} -result [list {} "\n  Error: no such vector q"]

file delete -force $folder
cleanupTests

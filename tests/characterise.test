# Characteriser tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases characterise]
lappend auto_path [file join $root tcl]
package require dose::characterise

# Run dose.tcl and return {status output}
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    return [file join $::cases $name.tcl]
}

# Write a waveform file in the wrdata layout, one row of five numbers a line
proc waveform {name rows {header { time v(in) v(out) i(vsupply) i(vinput)}}} {
    return [makeFile [join [list $header {*}[lmap row $rows {join $row { }}]] \n] $name]
}

# Liberty files left in a folder, finished or not
proc libraries {folder} {
    lmap path [glob -nocomplain -directory $folder *.lib*] {file tail $path}
}

# An input ramp from 1 to 2 ns (50 % at 1.5 ns) and an output fall from 2 to
# 4 ns: 80 % at 2.4 ns, 50 % at 3 ns, 20 % at 3.6 ns. The supply current is
# piecewise linear, with an integral of -7e-12 A s over the 10 ns.
set falling [dose::characterise::samples [waveform characterise_falling.dat {
    {0     0   1.8 0     0}
    {1e-9  0   1.8 0     0}
    {2e-9  1.8 1.8 -2e-3 0}
    {4e-9  1.8 0   -1e-3 0}
    {10e-9 1.8 0   0     0}
}]]

# The same input and an output rise from 3 to 4 ns: 20 % at 3.2 ns, 50 % at
# 3.5 ns, 80 % at 3.8 ns
set rising [dose::characterise::samples [waveform characterise_rising.dat {
    {0     0   0   0 0}
    {1e-9  0   0   0 0}
    {2e-9  1.8 0   0 0}
    {3e-9  1.8 0   0 0}
    {4e-9  1.8 1.8 0 0}
    {10e-9 1.8 1.8 0 0}
}]]

# read waveform files
test characterise-samples {a waveform file reads into its five columns} -body {
    list [dict keys $falling] [dict get $falling time] [dict get $falling output]
} -result {{time input output supply source} {0.0 1e-9 2e-9 4e-9 1e-8} {1.8 1.8 1.8 0.0 0.0}}

test characterise-samples-missing {a missing waveform file is refused} -body {
    dose::characterise::samples [file join [temporaryDirectory] characterise_none.dat]
} -returnCodes error -match glob -result {characterise: */characterise_none.dat does not exist}

test characterise-samples-header {a file with other columns is refused} -setup {
    set path [waveform characterise_header.dat {{0 0 1.8 0 0} {1e-9 0 1.8 0 0}} \
        { time v(in) v(y) i(vsupply) i(vinput)}]
} -body {
    dose::characterise::samples $path
} -cleanup {
    removeFile characterise_header.dat
} -returnCodes error -match glob -result {characterise: *characterise_header.dat starts with " time v(in) v(y) i(vsupply) i(vinput)", expected the columns time v(in) v(out) i(vsupply) i(vinput)}

test characterise-samples-word {a word in a row is refused} -setup {
    set path [waveform characterise_word.dat {{0 0 1.8 0 0} {1e-9 0.9 high 0 0}}]
} -body {
    dose::characterise::samples $path
} -cleanup {
    removeFile characterise_word.dat
} -returnCodes error -match glob -result {characterise: *characterise_word.dat line 3: expected five numbers, got "1e-9 0.9 high 0 0"}

# interpolate along a column
test characterise-crossing {the output falls through 50 % at 3 ns and never rises} -body {
    list [near [dose::characterise::crossing $falling output 0.9 fall 0] 3e-9 1e-15] \
        [dose::characterise::crossing $falling output 0.9 rise 0] \
        [near [dose::characterise::at $falling output 2.4e-9] 1.44 1e-12]
} -result {1 {} 1}

test characterise-integral {the supply current over the whole file is -7e-12 A s} -body {
    near [dose::characterise::integral $falling supply 0 10e-9] -7e-12 1e-24
} -result 1

test characterise-integral-cut {from 1.5 to 3 ns, cutting two segments, it is -0.75e-12 - 1.75e-12 A s} -body {
    near [dose::characterise::integral $falling supply 1.5e-9 3e-9] -2.5e-12 1e-24
} -result 1

test characterise-integral-past {a window past the end of the file is refused} -body {
    dose::characterise::integral $falling supply 0 11e-9
} -returnCodes error -result {characterise: the waveform does not cover 0 s to 11e-9 s}

# measure one edge
test characterise-edge-inverting {a falling output gives 1.5 ns of delay, 1.2 ns of transition and 1.8 V times 7e-12 A s} -body {
    set result [dose::characterise::edge $falling rise negative_unate 1.8 0.0 0 10e-9]
    list [dict get $result output] [near [dict get $result delay] 1.5e-9 1e-15] \
        [near [dict get $result transition] 1.2e-9 1e-15] [near [dict get $result energy] 1.26e-11 1e-24]
} -result {fall 1 1 1}

test characterise-edge-noninverting {a rising output gives 2 ns of delay and 0.6 ns of transition} -body {
    set result [dose::characterise::edge $rising rise positive_unate 1.8 0.0 0 10e-9]
    list [dict get $result output] [near [dict get $result delay] 2e-9 1e-15] \
        [near [dict get $result transition] 0.6e-9 1e-15]
} -result {rise 1 1}

test characterise-edge-late {an output whose 20 % crossing comes just after the window is refused} -body {
    dose::characterise::edge $falling rise negative_unate 1.8 0.0 0 3.599e-9
} -returnCodes error -match glob -result {characterise: *the rise edge's window}

test characterise-edge-wrong-rail {a falling output read as a rising one is refused} -body {
    dose::characterise::edge $falling rise positive_unate 1.8 0.0 0 10e-9
} -returnCodes error -result {characterise: the output does not start the rise edge at its rail}

removeFile characterise_falling.dat
removeFile characterise_rising.dat

# choose the slowest side state
set first {
    rise,delay {{1 5} {3 2}} rise,transition {{11 15} {13 12}} rise,energy {{21 25} {23 22}}
    fall,delay {{4 1} {2 6}} fall,transition {{14 11} {12 16}} fall,energy {{24 21} {22 26}}
}
set second {
    rise,delay {{2 4} {1 6}} rise,transition {{32 34} {31 36}} rise,energy {{42 44} {41 46}}
    fall,delay {{3 7} {5 1}} fall,transition {{33 37} {35 31}} fall,energy {{43 47} {45 41}}
}
set slowest {
    rise,delay {{2 5} {3 6}} rise,transition {{32 15} {13 36}} rise,energy {{42 25} {23 46}}
    fall,delay {{4 7} {5 6}} fall,transition {{14 37} {35 16}} fall,energy {{24 47} {45 26}}
}

proc tables {grid} {
    lmap key [dict keys $::slowest] {dict get $grid $key}
}

test characterise-slowest {each point takes delay, transition and energy from the slower state} -body {
    expr {[tables [dose::characterise::slowest [list $first $second]]] eq [tables $slowest]}
} -result 1

test characterise-slowest-order {the other order gives the same tables} -body {
    expr {[tables [dose::characterise::slowest [list $second $first]]] eq [tables $slowest]}
} -result 1

test characterise-slowest-none {no side state is refused} -body {
    dose::characterise::slowest {}
} -returnCodes error -result {characterise: no side state to choose from}

# input capacitance from charge
test characterise-capacitance {the larger middle charge over the states, over VDD, in pF} -body {
    set low {rise,charge {{0 0 0} {0 3.6e-15 0} {0 0 0}} fall,charge {{0 0 0} {0 -5.4e-15 0} {0 0 0}}}
    set high {rise,charge {{9 9 9} {9 5.4e-15 9} {9 9 9}} fall,charge {{9 9 9} {9 -3.6e-15 9} {9 9 9}}}
    list [near [dose::characterise::capacitance [list $low $high] rise 1.8] 0.003 1e-12] \
        [near [dose::characterise::capacitance [list $low $high] fall 1.8] 0.003 1e-12]
} -result {1 1}

test characterise-capacitance-sign {a charge of the wrong sign is refused} -body {
    dose::characterise::capacitance [list {rise,charge {{0 0} {0 -1e-15}}}] rise 1.8
} -returnCodes error -result {characterise: input charge -1e-15 C on the rise edge is not positive}

# arcs and side states
test characterise-arcs-nand2 {NAND2 input A inverts with B held at 1} -body {
    set arc [lindex [dose::characterise::arcs [dose::table::load [file join $root cells dose_stnand2_1.tcl]]] 0]
    list [dict get $arc pin] [dict get $arc output] [dict get $arc sense] [dict get $arc sides]
} -result {A Y negative_unate {{B 1}}}

test characterise-arcs-maj3 {maj3 input A follows with B and C held apart, B0C1 and B1C0} -body {
    set arcs [dose::characterise::arcs [dose::table::load [file join $root cells dose_maj3_1.tcl]]]
    set arc [lindex $arcs 0]
    list [lmap each $arcs {dict get $each pin}] [dict get $arc sense] \
        [dict get $arc sides]
} -result {{A B C} positive_unate {{B 0 C 1} {B 1 C 0}}}

test characterise-arcs-xor {an XOR input is not unate and is refused} -body {
    dose::characterise::arcs [dict create cell dose_case_2 file /nowhere/case.tcl \
        pins {A B Y VGND VNB VPB VPWR} functions {Y {A ^ B}} latches {}]
} -returnCodes error -result {characterise: dose_case_2 input A is not unate}

# load keyword of the device table
foreach {name pattern} {
    load_zero {*load_zero.tcl line 5: load: 0 is not a load in pF above 0 and up to 10}
    load_over {*load_over.tcl line 5: load: 10.001 is not a load in pF above 0 and up to 10}
    load_word {*load_word.tcl line 5: load: heavy is not a load in pF above 0 and up to 10}
} {
    test characterise-table-$name "[string map {_ { }} $name] is refused" -body {
        dose::table::load [case $name]
    } -returnCodes error -match glob -result $pattern
}

test characterise-table-load-top {a load of 10 pF is accepted} -body {
    dict get [dose::table::load [case load_top]] load
} -result 10

test characterise-loads {the load grid runs from 1/64 of the top load to the top} -body {
    dose::characterise::loads [dose::table::load [case load_top]]
} -result {0.15625 0.3125 0.625 1.25 2.5 5.0 10}

# failures of the command
test characterise-command-no-netlist {a netlists folder without the cell fails and writes no Liberty} -setup {
    set folder [file join [temporaryDirectory] characterise_command]
    file delete -force $folder
    file mkdir [file join $folder netlists]
} -body {
    lassign [dose characterise -corners tt -cells dose_stinv_1 \
        -netlists [file join $folder netlists] -out [file join $folder lib] \
        -folder [file join $folder run]] status output
    list $status [string match "characterise: netlist */netlists/dose_stinv_1.spice does not exist*" $output] \
        [libraries [file join $folder lib]]
} -cleanup {
    file delete -force $folder
} -result {2 1 {}}

test characterise-command-no-subcircuit {a netlist without the cell's subcircuit fails and writes no Liberty} -setup {
    set folder [file join [temporaryDirectory] characterise_command]
    file delete -force $folder
} -body {
    lassign [dose characterise -corners tt -cells dose_stinv_1 \
        -netlists [file join $cases nocell] -out [file join $folder lib] \
        -folder [file join $folder run]] status output
    list $status [string match "characterise: netlist */nocell/dose_stinv_1.spice has no subcircuit dose_stinv_1" $output] \
        [libraries [file join $folder lib]]
} -cleanup {
    file delete -force $folder
} -result {2 1 {}}

test characterise-command-failed-run {a netlist on the model nokit_fet fails in ngspice, names the run folder and writes no Liberty} -setup {
    set folder [file normalize [file join [temporaryDirectory] characterise_command]]
    file delete -force $folder
} -body {
    lassign [dose characterise -corners tt -cells dose_stinv_1 \
        -netlists [file join $cases nokit] -out [file join $folder lib] \
        -folder [file join $folder run]] status output
    list $status [expr {[string first "[file join $folder run tt dose_stinv_1-A]: ngspice exited" $output] >= 0}] \
        [libraries [file join $folder lib]]
} -cleanup {
    file delete -force $folder
} -result {2 1 {}}

# Leakage of the closed DICE latch in the deck of every library cell. An op
# with nodesets once landed it there on its mid-rail point, 36.8 uA at tt,
# where a held state draws about 100 pA.
proc library_plans {} {
    package require dose::table
    set plans {}
    foreach cell {dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_stbuf_2 dose_dlxtp_st_1 dose_dlxtp_dice_1} {
        set table [dose::table::load [file join $::root cells $cell.tcl]]
        set netlist [file join $::root build extracted $cell.spice]
        if {![file isfile $netlist]} {
            error "characterise test: $netlist does not exist; run signoff extract signoff/dose.toml $cell"
        }
        dict set plans $cell [dict create table $table netlist $netlist \
            ports [dose::characterise::Ports $netlist $cell] latch [expr {[dict size [dict get $table latches]] > 0}]]
    }
    return $plans
}

test characterise-leakage-dice {every state of every library cell leaks under 1 nA at tt, the closed DICE latch included} -body {
    set plans [library_plans]
    set header [dose::spice::header tt 25]
    set folder [file join [temporaryDirectory] characterise_leakage]
    file delete -force $folder
    puts "running ngspice: the open latches, then the leakage of every cell"
    lassign [dose::latch::opening_deck $plans $header 1.8] deck names
    set opening [lindex [dose::spice::run [list [list [file join $folder opening] $deck $names]]] 0]
    set deck [dose::characterise::leakage_deck $plans $header 1.8 $opening]
    set leaks [lindex [dose::spice::run [list [list [file join $folder leakage] $deck \
        [dose::characterise::Leakage_names $plans]]]] 0]
    dict for {name value} $leaks {
        puts [format "  %s %.4g A" $name $value]
    }
    lsort -unique [dict values [dict map {name value} $leaks {expr {$value > 0 && $value < 1e-9}}]]
} -result 1

test characterise-leakage-no-storage {a latch without a storage line is refused for its closed states} -body {
    set plans [dict filter [library_plans] key dose_dlxtp_dice_1]
    dict set plans dose_dlxtp_dice_1 table storage {}
    set opening {}
    foreach level {0 1} {
        foreach net [concat out [dose::latch::nets [dict get $plans dose_dlxtp_dice_1 table]]] {
            dict set opening [string tolower open_dose_dlxtp_dice_1_${level}_$net] 0
        }
    }
    dose::characterise::leakage_deck $plans {} 1.8 $opening
} -returnCodes error -result {characterise: latch dose_dlxtp_dice_1 has no storage line, so its closed states have no start}

test characterise-stop {a stop time lands after the time, half a step past a whole number of steps} -body {
    list [dose::characterise::Stop 7.42 10] [dose::characterise::Stop 7.4249 10] \
        [dose::characterise::Stop 7.425 10] [dose::characterise::Stop 7.4251 10]
} -result {7.425000 7.425000 7.435000 7.435000}

cleanupTests

# VTC bench tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bench]
lappend auto_path [file join $root tcl]
package require dose::bench

# Run dose.tcl bench and return its exit status and output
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

# Pick "name = number" lines out of the output
proc values {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Read the two curves of a case folder's vector A
proc curves {name} {
    set folder [file join $::cases $name]
    return [dict create \
        rising [dose::vtc::read [file join $folder A.rising.dat]] \
        falling [dose::vtc::read [file join $folder A.falling.dat]]]
}

# A step VTC on a 10 mV grid, from one level to another at a threshold
proc step {vdd threshold before after} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 180} {incr k} {
        set x [expr {$vdd * $k / 180.0}]
        if {$x >= $threshold && ![llength [lsearch -all -real $xs $threshold]]} {
            lappend xs $threshold $threshold
            lappend ys $before $after
        }
        lappend xs $x
        lappend ys [expr {$x < $threshold ? $before : $after}]
    }
    return [list $xs $ys]
}

proc reversed {curve} {
    lassign $curve xs ys
    return [list [lreverse $xs] [lreverse $ys]]
}

# vectors of each gate
test bench-vectors-stinv {the inverter has one vector} -body {
    lmap vector [dose::bench::vectors [dose::table::load [file join $root cells dose_stinv_1.tcl]]] {
        lrange $vector 0 end
    }
} -result {{A A {} inverting}}

test bench-vectors-nand2 {NAND2 holds the other input at 1} -body {
    lmap vector [dose::bench::vectors [dose::table::load [file join $root cells dose_stnand2_1.tcl]]] {
        lrange $vector 0 2
    }
} -result {{A_B1 A {B 1}} {B_A1 B {A 1}} {AB {A B} {}}}

test bench-vectors-nor2 {NOR2 holds the other input at 0} -body {
    lmap vector [dose::bench::vectors [dose::table::load [file join $root cells dose_stnor2_1.tcl]]] {
        lindex $vector 0
    }
} -result {A_B0 B_A0 AB}

test bench-vectors-maj3 {maj3 has the 13 vectors, every one non-inverting} -body {
    set vectors [dose::bench::vectors [dose::table::load [file join $root cells dose_maj3_1.tcl]]]
    list [llength $vectors] [lmap vector $vectors {lindex $vector 0}] \
        [lsort -unique [lmap vector $vectors {lindex $vector 3}]]
} -result {13 {A_B0C1 A_B1C0 B_A0C1 B_A1C0 C_A0B1 C_A1B0 AB_C0 AB_C1 AC_B0 AC_B1 BC_A0 BC_A1 ABC} noninverting}

test bench-vectors-latch {a latch is refused} -body {
    dose::bench::vectors [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
} -returnCodes error -result {bench: dose_dlxtp_st_1 is not a gate with one output}

# one circuit a vector in the deck
test bench-deck {each vector has its own source, and held inputs sit on a rail} -body {
    set table [dose::table::load [file join $root cells dose_stnand2_1.tcl]]
    set deck [dose::bench::deck dose_stnand2_1 {A B Y VGND VNB VPB VPWR} \
        [dose::bench::vectors $table] {{* header}} /x/cells.spice 1.8 0.001]
    lsearch -all -inline -regexp [split $deck \n] {^(X|Vin|tran|wrdata)}
} -result {{Vin1 in1 0 PWL(0 0 0.001 1.8 0.002 0)} {Xvector1 in1 VPWR out1 0 0 VPWR VPWR dose_stnand2_1} {Vin2 in2 0 PWL(0 0 0.001 1.8 0.002 0)} {Xvector2 VPWR in2 out2 0 0 VPWR VPWR dose_stnand2_1} {Vin3 in3 0 PWL(0 0 0.001 1.8 0.002 0)} {Xvector3 in3 in3 out3 0 0 VPWR VPWR dose_stnand2_1} {tran 5e-7 0.002 0 5e-7} {wrdata vtc.dat v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)}}

# maximum square on ideal curves, against min(VH, VDD - VL)
test bench-snm-inverter {an ideal Schmitt inverter, 1.0 V up and 0.6 V down at 1.8 V, has min(1.0, 1.8 - 0.6) = 1.0 V} -body {
    set result [dose::bench::measure [curves inverter] inverting 1.8]
    list [near [dict get $result snm] 1.0 1e-9] [dict get $result rising] [dict get $result falling] \
        [dict get $result reason]
} -result {1 1.0 0.6 {}}

test bench-snm-buffer {an ideal Schmitt buffer, 1.1 V up and 0.7 V down at 1.8 V, has min(1.1, 1.8 - 0.7) = 1.1 V, not the 0.7 V of crossed branches} -body {
    set result [dose::bench::measure [curves buffer] noninverting 1.8]
    near [dict get $result snm] 1.1 1e-9
} -result 1

test bench-snm-asymmetric {a buffer at 1.3 V up and 0.2 V down is bounded by its low lobe, 1.3 V against 1.6 V} -body {
    set rising [step 1.8 1.3 0.0 1.8]
    set falling [reversed [step 1.8 0.2 0.0 1.8]]
    lassign [dose::bench::snm $rising $falling noninverting] value reason
    list [near $value 1.3 1e-9] $reason
} -result {1 {}}

test bench-snm-flat {a flat VTC does not switch and has an SNM of 0} -body {
    set flat [list {0.0 0.9 1.8} {0.7 0.7 0.7}]
    set result [dose::bench::measure [dict create rising $flat falling [reversed $flat]] inverting 1.8]
    list [dict get $result snm] [dict get $result rising] [dict get $result reason]
} -result {0.0 {} {not switching, the output stays between 0.700 and 0.700 V on the rising ramp}}

test bench-snm-flat-square {the square search alone finds no lobe between flat curves} -body {
    set flat [list {0.0 0.9 1.8} {0.7 0.7 0.7}]
    dose::bench::snm $flat [reversed $flat] inverting
} -result {0.0 {low lobe: the curves cross fewer than three times, so the pair is not bistable}}

test bench-snm-lobe-missing {a buffer whose output low of 0.5 V lies above its 0.3 V falling threshold has no high lobe} -body {
    set rising [step 1.8 1.1 0.5 1.8]
    set falling [reversed [step 1.8 0.3 0.5 1.8]]
    set result [dose::bench::measure [dict create rising $rising falling $falling] noninverting 1.8]
    list [dict get $result snm] [dict get $result reason] \
        [near [lindex [dose::bench::Lobe {*}$rising {*}[lreverse $rising] -1 min 1] 0] 0.6 1e-9]
} -result {0.0 {high lobe: the curves cross fewer than three times, so the pair is not bistable} 1}

# unequal diagonal ranges, both orders
set narrow {{1.0 1.125 1.0} {0.75 1.125 1.25}}
set wide {{0.5 1.0 1.0 1.0 0.5} {0.0 0.75 1.0 1.25 1.0}}

test bench-lobe-wide-b {curve A on the diagonals c = y - x from -0.25 to 0.25 V and curve B on -0.5 to 0.5 V have a lobe of 0.125 V at c = 0 from either end, not the 0.375 V of A carried straight on to B's ends} -body {
    lmap outer {min max} {
        lassign [dose::bench::Lobe {*}$narrow {*}$wide 1 $outer 1] side reason
        list [near $side 0.125 1e-12] $reason
    }
} -result {{1 {}} {1 {}}}

test bench-lobe-wide-a {curve A on the diagonals c = y - x from -0.5 to 0.5 V and curve B on -0.25 to 0.25 V have a lobe of 0.125 V at c = 0 from either end, not the 0.375 V of B carried straight on to A's ends} -body {
    lmap outer {min max} {
        lassign [dose::bench::Lobe {*}$wide {*}$narrow 1 $outer -1] side reason
        list [near $side 0.125 1e-12] $reason
    }
} -result {{1 {}} {1 {}}}

test bench-snm-sense {an unknown sense is refused} -body {
    dose::bench::snm [step 1.8 1.1 0 1.8] [step 1.8 0.7 0 1.8] sideways
} -returnCodes error -result {snm: unknown sense sideways}

# worst pair over vectors, with the extreme first and then last
proc result {rising falling snm} {
    dict create rising $rising falling $falling snm $snm reason {}
}
set three {{one} {two} {three}}

test bench-worst-first {the lowest rising and highest falling thresholds in the first vector} -body {
    set summary [dose::bench::worst $three [dict create \
        one [result 0.95 0.80 0.9] two [result 1.00 0.70 1.0] three [result 1.05 0.75 1.1]]]
    list [dict get $summary rising] [dict get $summary falling] [lrange [dict get $summary snm] 0 1]
} -result {{0.95 one} {0.80 one} {0.9 one}}

test bench-worst-last {the lowest rising and highest falling thresholds in the last vector} -body {
    set summary [dose::bench::worst $three [dict create \
        one [result 1.05 0.75 1.1] two [result 1.00 0.70 1.0] three [result 0.95 0.80 0.9]]]
    list [dict get $summary rising] [dict get $summary falling] [lrange [dict get $summary snm] 0 1]
} -result {{0.95 three} {0.80 three} {0.9 three}}

test bench-worst-split {the worst pair may come from two vectors, and hysteresis can be negative} -body {
    set vectors {{one {} {} inverting} {two {} {} inverting}}
    set results [dict create one [result 0.80 0.70 0.5] two [result 0.95 0.85 0.6]]
    values [join [dose::bench::report $vectors $results 1.8 0.001] \n]
} -result {rising_v 0.8000 falling_v 0.8500 hysteresis_mv -50.0 hysteresis_pct -2.78 snm_mv 500.0 snm_pct 27.78 ramp_s 0.001}

test bench-worst-missing {a vector that does not switch leaves no hysteresis and says why} -body {
    set vectors {{one {} {} inverting} {two {} {} inverting}}
    set results [dict create one [result 0.80 0.70 0.5] \
        two [dict create rising {} falling 0.6 snm 0.0 reason {not switching}]]
    set lines [dose::bench::report $vectors $results 1.8 0.001]
    list [values [join $lines \n]] [lsearch -inline -glob $lines hysteresis:*]
} -result {{snm_mv 0.0 snm_pct 0.00 ramp_s 0.001} {hysteresis: none, because not every vector switches (two rising)}}

# quasi-static rule
test bench-settled-inside {a move of 0.999 mV is settled} -body {
    dose::bench::settled 0.000999
} -result 1

test bench-settled-past {a move of 1 mV is not} -body {
    dose::bench::settled 0.001
} -result 0

test bench-moved {moves of 0.9 and 1.1 mV, and a threshold found at one ramp only} -body {
    set first [dict create \
        one [dict create rising [step 1.8 1.0 1.8 0] falling [reversed [step 1.8 0.6 1.8 0]]] \
        two [dict create rising [step 1.8 1.0 1.8 0] falling [reversed [step 1.8 0.6 1.8 0]]] \
        three [dict create rising [step 1.8 1.0 1.8 0] falling [reversed [step 1.8 0.6 1.8 0]]]]
    set second [dict create \
        one [dict create rising [step 1.8 1.0009 1.8 0] falling [reversed [step 1.8 0.6 1.8 0]]] \
        two [dict create rising [step 1.8 1.0 1.8 0] falling [reversed [step 1.8 0.5989 1.8 0]]] \
        three [dict create rising [list {0 1.8} {1.8 1.8}] falling [reversed [step 1.8 0.6 1.8 0]]]]
    dict map {name move} [dose::bench::moved $first $second 1.8] {
        list [format %.4f $move] [dose::bench::settled $move]
    }
} -result {one {0.0009 1} two {0.0011 0} three {inf 0}}

# the ladder on simulations replaced by made-up thresholds
proc fake {shift} {
    global calls
    set calls {}
    rename dose::bench::simulate dose::bench::saved
    proc dose::bench::simulate {cell ports vectors header netlist vdd ramps folder} [format {
        global calls
        set runs {}
        foreach ramp $ramps {
            lappend calls [list $ramp [lmap vector $vectors {lindex $vector 0}]]
            set run {}
            foreach vector $vectors {
                set name [lindex $vector 0]
                set rising [expr {1.0 + [apply {{name ramp} {%s}} $name $ramp]}]
                dict set run $name [dict create rising [step 1.8 $rising 1.8 0] \
                    falling [reversed [step 1.8 0.6 1.8 0]]]
            }
            lappend runs $run
        }
        return $runs
    } $shift]
}

proc restore {} {
    rename dose::bench::simulate {}
    rename dose::bench::saved dose::bench::simulate
}
set two {{one {} {} inverting} {two {} {} inverting}}

test bench-ladder-follows {the ladder follows the vector that moved most and measures every vector at the settled ramp} -setup {
    fake {expr {($name eq "two" ? 4e-6 : 1e-7) / $ramp}}
} -body {
    lassign [dose::bench::ladder cell {} $two {} {} 1.8 0.001 /x] ramp runs
    list $ramp $calls [dict keys $runs]
} -cleanup {
    restore
} -result {0.01 {{0.001 {one two}} {0.01 {one two}} {0.1 two}} {one two}}

test bench-ladder-rerun {a ramp settled past the second rung is run again for every vector} -setup {
    fake {expr {$name eq "one" ? 4e-5 / $ramp : 0.0}}
} -body {
    lassign [dose::bench::ladder cell {} $two {} {} 1.8 0.001 /x] ramp runs
    list $ramp $calls
} -cleanup {
    restore
} -result {0.1 {{0.001 {one two}} {0.01 {one two}} {0.1 one} {1 one} {0.1 {one two}}}}

test bench-ladder-never {thresholds that still move at 1000 s fail as not quasi-static} -setup {
    fake {expr {0.002 * log10($ramp)}}
} -body {
    dose::bench::ladder cell {} $two {} {} 0.4 1 /x
} -cleanup {
    restore
} -returnCodes error -result {bench: not quasi-static, vector one still moves 2.00 mV from 100 to 1000 s}

test bench-ladder-first {a first ramp with no longer one within 1000 s is refused} -body {
    dose::bench::ladder cell {} $two {} {} 0.4 200 /x
} -returnCodes error -result {bench: the first ramp 200 s leaves no longer one within 1000 s}

# raw data from ngspice
set one {{A A {} inverting}}

test bench-load {a wrdata file splits at the top of the ramp} -body {
    dose::bench::load [file join $cases raw good.dat] $one 1.0 5
} -result {A {rising {{0.0 0.9 1.8} {1.8 1.8 0.0}} falling {{1.8 0.9 0.0} {0.0 0.0 1.8}}}}

test bench-load-missing {a missing file is named} -body {
    dose::bench::load [file join $cases raw absent.dat] $one 1.0 5
} -returnCodes error -match glob -result {bench: */cases/bench/raw/absent.dat does not exist}

test bench-load-truncated {a file shorter than ngspice reported is refused} -body {
    dose::bench::load [file join $cases raw truncated.dat] $one 1.0 5
} -returnCodes error -match glob -result {bench: */truncated.dat has 3 rows, but ngspice reported 5}

test bench-load-garbled {a nan is refused with its line} -body {
    dose::bench::load [file join $cases raw garbled.dat] $one 1.0 5
} -returnCodes error -match glob -result {bench: */garbled.dat line 3: "nan" is not a number}

test bench-load-header {a file with other columns is refused} -body {
    dose::bench::load [file join $cases raw header.dat] $one 1.0 5
} -returnCodes error -match glob -result {bench: */header.dat starts with "*", expected the columns time v(in1) v(out1)}

test bench-load-columns {a short row is refused with its line} -body {
    dose::bench::load [file join $cases raw columns.dat] $one 1.0 5
} -returnCodes error -match glob -result {bench: */columns.dat line 5: expected 3 columns, got 2}

test bench-load-short-run {a run that stops before the end of the ramp is refused} -body {
    dose::bench::load [file join $cases raw truncated.dat] $one 1.0 3
} -returnCodes error -match glob -result {bench: */truncated.dat ends at 1.0 s, expected 2.0 s}

# the command line
test bench-no-cell {a netlist without the cell is refused} -body {
    dose bench -cell dose_stinv_1 -netlist [file join $cases raw nocell.spice]
} -match glob -result {2 {bench: netlist */nocell.spice has no subcircuit dose_stinv_1}}

test bench-no-netlist {a missing netlist is refused} -body {
    dose bench -cell dose_stinv_1 -netlist [file join $cases raw absent.spice]
} -match glob -result {2 {bench: netlist */absent.spice does not exist}}

test bench-unknown-cell {a made-up cell is refused} -body {
    lindex [dose bench -cell dose_nocell_1] 0
} -result 2

test bench-bad-ramp {a ramp of 0 is refused} -body {
    dose bench -cell dose_stinv_1 -ramp 0
} -result {2 {bench: -ramp 0 must be more than 0}}

test bench-no-reference {a missing reference netlist is refused and the command to extract it named} -body {
    dose bench -cell dose_stinv_1 -netlist [file join $root cdl dose_stinv_1.cdl] \
        -reference /nonexistent/sky130_fd_sc_hs__inv_1.spice
} -result {2 {bench: reference netlist /nonexistent/sky130_fd_sc_hs__inv_1.spice does not exist; run make references to extract it}}

test bench-reference-ports {a reference whose ports differ from the cell's is refused} -body {
    dose bench -cell dose_stnand2_1 -netlist [file join $root cdl dose_stnand2_1.cdl] \
        -reference [file join $cases raw reference.spice]
} -result {2 {bench: sky130_fd_sc_hs__nand2_1 has the ports A C Y VGND VNB VPB VPWR, but dose_stnand2_1 has A B Y VGND VNB VPB VPWR}}

# Run dose.tcl bench as signoff would, with its variables set
proc signoff {variables args} {
    set status 0
    try {
        set output [exec env {*}$variables [info nameofexecutable] [file join $::root dose.tcl] \
            bench {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test bench-signoff-corner {under signoff a corner of your own is refused} -body {
    signoff {SIGNOFF_HEADER=/x/header.spice} -cell dose_stinv_1 -corner ss
} -result {2 {bench: under signoff the corner and temperature come from SIGNOFF_HEADER}}

test bench-signoff-missing {a missing signoff variable is named} -body {
    signoff {SIGNOFF_HEADER=/x/header.spice SIGNOFF_CORNER=tt} -cell dose_stinv_1
} -result {2 {bench: SIGNOFF_TEMP is not set, though SIGNOFF_HEADER is}}

# simulations on the committed schematic
set schematic [file join $root cdl dose_stinv_1.cdl]

test bench-ladder-ff-0v4 {dose_stinv_1 at ff, -40 C, 0.4 V settles by the quasi-static rule} -body {
    set folder [file join [temporaryDirectory] bench-ladder]
    lassign [dose bench -cell dose_stinv_1 -netlist $schematic -corner ff -temp -40 -vdd 0.4 \
        -folder $folder] status output
    set figures [values $output]
    list $status [expr {[dict get $figures ramp_s] <= 100}] \
        [regexp {largest move from 1 to 10 s} $output] \
        [file isfile [file join $folder vtc A.rising.dat]]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1}

test bench-dc-tt {hysteresis and both thresholds of dose_stinv_1 at tt, 25 C, 1.8 V lie within 5 mV of a DC sweep up and down} -body {
    set folder [file join [temporaryDirectory] bench-dc]
    lassign [dose bench -cell dose_stinv_1 -netlist $schematic -corner tt -temp 25 -vdd 1.8 \
        -folder $folder] status output
    lassign [dose thresholds -cell dose_stinv_1 -corner tt -temp 25 -vdd 1.8] dc_status dc_output
    set ramp [values $output]
    set dc [values $dc_output]
    foreach name {rising_v falling_v hysteresis_mv} {
        puts "  $name: ramp [dict get $ramp $name], DC [dict get $dc $name]"
    }
    list $status $dc_status \
        [near [dict get $ramp hysteresis_mv] [dict get $dc hysteresis_mv] 5.0] \
        [near [dict get $ramp rising_v] [dict get $dc rising_v] 0.005] \
        [near [dict get $ramp falling_v] [dict get $dc falling_v] 0.005]
} -cleanup {
    file delete -force $folder
} -result {0 0 1 1 1}

test bench-reference-gain {dose_stinv_1 at tt, 25 C, 1.8 V prints its reference's figures, and snm_gain_pct is the difference of the two SNM figures} -body {
    set folder [file join [temporaryDirectory] bench-reference]
    lassign [dose bench -cell dose_stinv_1 -netlist $schematic -corner tt -temp 25 -vdd 1.8 \
        -folder $folder] status output
    set figures [values $output]
    foreach name {snm_pct reference_snm_pct snm_gain_pct} {
        puts "  $name: [dict get $figures $name]"
    }
    list $status \
        [near [dict get $figures snm_gain_pct] \
            [expr {[dict get $figures snm_pct] - [dict get $figures reference_snm_pct]}] 1e-6] \
        [dict exists $figures reference_hysteresis_mv] [dict exists $figures reference_snm_mv] \
        [file isfile [file join $folder vtc A.rising.dat]] \
        [file isfile [file join $folder reference vtc A.rising.dat]]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1 1 1}

test bench-figures {figures returns the cell's figures in volts, with every key} -body {
    set folder [file join [temporaryDirectory] bench-figures]
    set vectors [dose::bench::vectors [dose::table::load [file join $root cells dose_stinv_1.tcl]]]
    set figures [dose::bench::figures dose_stinv_1 $schematic $vectors \
        [dose::spice::header tt 25] 1.8 $folder]
    list [lsort [dict keys $figures]] [dict get $figures snm_vector] [dict get $figures switching] \
        [dict get $figures missing] [dict get $figures ramp] \
        [near [dict get $figures hysteresis] \
            [expr {[dict get $figures rising] - [dict get $figures falling]}] 1e-12] \
        [expr {[dict get $figures snm] > 0.5 && [dict get $figures snm] < 1.8}]
} -cleanup {
    file delete -force $folder
} -result {{falling hysteresis missing ramp reason results rising runs snm snm_vector switching} A 1 {} 0.001 1 1}

# ramp table
set ramps [file join $cases ramps]

test bench-ramps-read {the committed table gives each cell's ramp at each point, matched by value} -body {
    set entries [dose::bench::read_ramps [file join $root bench ramps.txt]]
    list [dose::bench::fixed $entries dose_maj3_1 ff -40 0.4] [dose::bench::fixed $entries dose_maj3_1 ss 125.0 1.60] \
        [dose::bench::fixed $entries dose_maj3_1 ss 125 1.7] [dose::bench::fixed $entries dose_unknown_1 tt 25 1.8]
} -result {100 0.001 {} {}}

foreach {name message} {
    fields {line 2: expected cell, corner, temperature, VDD and ramp, got "dose_stinv_1 ss 125 1.6"}
    number {line 1: ramp "1ms" is not a number}
    zero {line 1: ramp 0 must be above 0}
    twice {line 2: dose_stinv_1 at tt, 25.0 C, VDD 1.80 V is listed twice}
} {
    test bench-ramps-$name "a garbled ramp table ($name) fails with its line" -body {
        set path [file join $ramps $name.txt]
        string map [list $path TABLE] [catch {dose::bench::read_ramps $path} message][list $message]
    } -result "1{bench: TABLE $message}"
}

test bench-ramps-empty {a table without a ramp fails} -body {
    set path [file join $ramps empty.txt]
    string map [list $path TABLE] [list [catch {dose::bench::read_ramps $path} message] $message]
} -result {1 {bench: ramp table TABLE holds no ramp}}

test bench-ramps-missing {a missing table fails} -body {
    list [catch {dose::bench::read_ramps /nonexistent/ramps.txt} message] $message
} -result {1 {bench: ramp table /nonexistent/ramps.txt does not exist}}

test bench-stale-equal {a settled ramp equal to the fixed one passes} -body {
    dose::bench::stale /x/ramps.txt 0.001 0.001
} -output "fixed ramp: 0.001 s, not shorter than the settled ramp\n"

test bench-stale-past {a settled ramp ten times the fixed one fails} -body {
    dose::bench::stale /x/ramps.txt 0.001 0.01
} -returnCodes error -result {bench: the ladder settled on a ramp of 0.01 s, longer than the fixed ramp of 0.001 s in /x/ramps.txt, which the mismatch samples of this point take; raise it there}

test bench-stale-none {a point without a fixed ramp is named and passes} -body {
    dose::bench::stale /x/ramps.txt {} 0.01
} -output "fixed ramp: none in ramps.txt for this point\n"

test bench-ramps-short {a nominal run whose ladder settles on a longer ramp than the table's fails} -body {
    set folder [file join [temporaryDirectory] bench-short]
    lassign [dose bench -cell dose_stinv_1 -netlist $schematic -corner tt -temp 25 -vdd 1.8 \
        -folder $folder -ramps [file join $ramps short.txt]] status output
    list $status [lindex [split $output \n] end] [dict exists [values $output] hysteresis_pct]
} -cleanup {
    file delete -force $folder
} -match glob -result {2 {bench: the ladder settled on a ramp of 0.001 s, longer than the fixed ramp of 0.0005 s in */short.txt, which the mismatch samples of this point take; raise it there} 1}

test bench-ramps-equal {a nominal run whose ladder settles on the table's ramp passes} -body {
    set folder [file join [temporaryDirectory] bench-equal]
    lassign [dose bench -cell dose_stinv_1 -netlist $schematic -corner tt -temp 25 -vdd 1.8 \
        -folder $folder -ramps [file join $ramps equal.txt]] status output
    list $status [regexp {fixed ramp: 0.001 s, not shorter than the settled ramp} $output] \
        [dict exists [values $output] snm_gain_pct]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

test bench-ramps-garbled-run {a garbled table fails a nominal run before any simulation} -body {
    set folder [file join [temporaryDirectory] bench-garbled]
    lassign [dose bench -cell dose_stinv_1 -netlist $schematic -corner tt -temp 25 -vdd 1.8 \
        -folder $folder -ramps [file join $ramps number.txt]] status output
    list $status [file exists $folder] [string match {bench: * line 1: ramp "1ms" is not a number} $output]
} -result {2 0 1}

# mismatch samples
proc header_file {path corner temp {mismatch 0}} {
    set channel [open $path w]
    puts $channel [join [dose::spice::header $corner $temp $mismatch] \n]
    close $channel
    return $path
}

proc sample_variables {header corner temp vdd netlist folder {seed 1}} {
    return [list SIGNOFF_HEADER=$header SIGNOFF_SEED=$seed SIGNOFF_CORNER=$corner SIGNOFF_TEMP=$temp \
        SIGNOFF_VDD=$vdd SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder]
}

test bench-sample-no-header {a sample run without a header fails} -body {
    signoff {SIGNOFF_SEED=3 SIGNOFF_CORNER=ss SIGNOFF_TEMP=125 SIGNOFF_VDD=1.6} -cell dose_stinv_1
} -result {2 {bench: SIGNOFF_SEED is 3 but SIGNOFF_HEADER is not set, so the sample would run without its draw of mismatch}}

test bench-sample-no-ramp {a sample at a point that the table lacks fails} -body {
    signoff [sample_variables /x/header.spice ss 125 1.7 $schematic /x/folder] -cell dose_stinv_1
} -match glob -result {2 {bench: */bench/ramps.txt has no fixed ramp for dose_stinv_1 at ss, 125 C, VDD 1.7 V, so the sample cannot run}}

test bench-sample-own-ramp {a sample refuses a ramp of its own} -body {
    signoff [sample_variables /x/header.spice ss 125 1.6 $schematic /x/folder] -cell dose_stinv_1 -ramp 0.01
} -result {2 {bench: a mismatch sample runs at the fixed ramp of ramps.txt, not at -ramp 0.01}}

# Thresholds of every vector from a run folder's vtc/vectors.txt
proc thresholds_of {folder} {
    set result {}
    set channel [open [file join $folder vtc vectors.txt] r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 5} {
            lassign $line name sense rising falling
            dict set result $name [list $rising $falling]
        }
    }
    close $channel
    return $result
}

# The one-instance form with mismatch off against the nominal bench
foreach {cell corner temp vdd} {
    dose_stinv_1 ss 125 1.6
    dose_maj3_1 ss 125 1.6
    dose_stinv_1 ss 125 0.4
} {
    test bench-sample-nominal-$cell-$vdd "one instance of $cell through every vector with mismatch off gives the nominal bench's thresholds within 1 mV at $corner, $temp C, $vdd V" -body {
        set netlist [file join $root cdl $cell.cdl]
        set folder [file join [temporaryDirectory] bench-sample-$cell-$vdd]
        file mkdir $folder
        set header [header_file [file join $folder header.spice] $corner $temp]
        lassign [signoff [sample_variables $header $corner $temp $vdd $netlist [file join $folder sample]] \
            -cell $cell] status output
        lassign [dose bench -cell $cell -netlist $netlist -corner $corner -temp $temp -vdd $vdd \
            -folder [file join $folder nominal]] nominal_status nominal_output
        set one [thresholds_of [file join $folder sample]]
        set nominal [thresholds_of [file join $folder nominal]]
        set worst 0.0
        dict for {name pair} $nominal {
            foreach a $pair b [dict get $one $name] {
                set worst [expr {max($worst, abs($a - $b))}]
            }
        }
        puts [format "  %s: %d vectors, largest threshold difference %.3f mV" $cell [dict size $nominal] [expr {1000 * $worst}]]
        list $status $nominal_status [expr {[dict size $one] == [dict size $nominal]}] [expr {$worst < 0.001}]
    } -cleanup {
        file delete -force $folder
    } -result {0 0 1 1}
}

test bench-sample-deck {a sample deck takes the header, sets no seed, drives one instance and runs no reference} -body {
    set folder [file join [temporaryDirectory] bench-sample-deck]
    file mkdir $folder
    set header [header_file [file join $folder header.spice] ss 125 1]
    lassign [signoff [sample_variables $header ss 125 1.6 $schematic [file join $folder run] 7] \
        -cell dose_stinv_1] status output
    set deck [split [dose::spice::Slurp [file join $folder run sample deck.sp]] \n]
    list $status [lsearch -all -inline -glob $deck .include*header.spice] \
        [llength [lsearch -all -inline -regexp $deck {(?i)^\.option.*seed}]] \
        [llength [lsearch -all -inline -glob $deck X*]] \
        [file exists [file join $folder run reference]] [dict exists [values $output] reference_snm_pct] \
        [dict exists [values $output] hysteresis_pct] [dict exists [values $output] snm_pct] \
        [regexp {fixed ramp: 0.001 s} $output]
} -cleanup {
    file delete -force $folder
} -match glob -result {0 {{.include */bench-sample-deck/header.spice}} 0 1 0 0 1 1 1}

test bench-sample-draws {two samples with mismatch on and other seeds in the header differ} -body {
    set folder [file join [temporaryDirectory] bench-sample-draws]
    file mkdir $folder
    set values {}
    foreach seed {1 2} {
        set header [file join $folder header-$seed.spice]
        header_file $header ss 125 1
        set channel [open $header a]
        puts $channel ".option seed=$seed"
        close $channel
        lassign [signoff [sample_variables $header ss 125 1.6 $schematic [file join $folder run-$seed] $seed] \
            -cell dose_stinv_1] status output
        lappend values $status [dict get [values $output] rising_v]
    }
    puts "  rising_v: [lindex $values 1] and [lindex $values 3]"
    list [lindex $values 0] [lindex $values 2] [expr {[lindex $values 1] != [lindex $values 3]}]
} -cleanup {
    file delete -force $folder
} -result {0 0 1}

cleanupTests

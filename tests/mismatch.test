# Mismatch VTC bench tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases mismatch]
lappend auto_path [file join $root tcl]
package require dose::table
package require dose::mismatch

# The netlist that signoff extract wrote, or an error
proc extracted {cell} {
    set netlist [file join $::root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist does not exist; run signoff extract signoff/dose.toml $cell first"
    }
    return $netlist
}

proc vectors {cell} {
    dose::bench::vectors [dose::table::load [file join $::root cells $cell.tcl]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Corners of each PWL source in a deck, by node
proc sources {deck} {
    set result {}
    foreach line [split $deck \n] {
        if {[regexp {^V\S+ (\S+) 0 PWL\((.*)\)$} $line -> node corners]} {
            dict set result $node $corners
        }
    }
    return $result
}

# Value of a PWL source at a time, held after its last corner
proc level {corners time} {
    set before {}
    foreach {t v} $corners {
        if {$time <= $t} {
            if {$before eq {}} {
                return $v
            }
            lassign $before t0 v0
            if {$t == $t0} {
                return $v
            }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set before [list $t $v]
    }
    return [lindex $before 1]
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

set nand2_ports {A B Y VGND VNB VPB VPWR}

# one instance a sample in the deck
test mismatch-deck-instances {a deck of dose_stnand2_1 with 3 samples has 3 instances, and every switching pin reaches each} -body {
    set vectors [vectors dose_stnand2_1]
    set deck [dose::mismatch::deck dose_stnand2_1 $nand2_ports $vectors {{* header}} /x/cells.spice 1.8 0.001 3 7]
    set instances [lsearch -all -inline -regexp [split $deck \n] {^X.* dose_stnand2_1$}]
    set sources [sources $deck]
    set reached {}
    foreach vector $vectors {
        lassign $vector name switching
        set k [lsearch -exact -index 0 $vectors $name]
        lassign [dose::mismatch::window 0.001 $k] start low top end
        set names {}
        foreach line $instances {
            set nodes [lrange $line 1 end-1]
            set every 1
            foreach pin $switching {
                set node [lindex $nodes [lsearch -exact $nand2_ports $pin]]
                if {![dict exists $sources $node] || [level [dict get $sources $node] $top] != 1.8} {
                    set every 0
                }
            }
            if {$every} {
                lappend names [lindex $line 0]
            }
        }
        dict set reached $name $names
    }
    list $instances $reached [lsearch -all -inline -regexp [split $deck \n] {^(\.option |tran |wrdata )}]
} -result {{{Xsample1 in_a in_b out1 0 0 VPWR VPWR dose_stnand2_1} {Xsample2 in_a in_b out2 0 0 VPWR VPWR dose_stnand2_1} {Xsample3 in_a in_b out3 0 0 VPWR VPWR dose_stnand2_1}} {A_B1 {Xsample1 Xsample2 Xsample3} B_A1 {Xsample1 Xsample2 Xsample3} AB {Xsample1 Xsample2 Xsample3}} {{.option seed=7} {tran 5e-7 0.00615 0 5e-7} {wrdata vtc.dat v(in_a) v(in_b) v(out1) v(out2) v(out3)}}}

test mismatch-deck-windows {each vector ramps its own pins in its own window, with the others held} -body {
    set vectors [vectors dose_stnand2_1]
    set sources [sources [dose::mismatch::deck dose_stnand2_1 $nand2_ports $vectors {} /x/cells.spice 1.8 0.001 3 7]]
    set result {}
    set k 0
    foreach vector $vectors {
        lassign [dose::mismatch::window 0.001 $k] start low top end
        incr k
        set times [list $low [expr {$low + 0.0005}] $top [expr {$top + 0.0005}] $end]
        dict for {node corners} $sources {
            dict set result [lindex $vector 0] $node [lmap time $times {
                format %.2f [level $corners $time]
            }]
        }
    }
    set result
} -result {A_B1 {in_a {0.00 0.90 1.80 0.90 0.00} in_b {1.80 1.80 1.80 1.80 1.80}} B_A1 {in_a {1.80 1.80 1.80 1.80 1.80} in_b {0.00 0.90 1.80 0.90 0.00}} AB {in_a {0.00 0.90 1.80 0.90 0.00} in_b {0.00 0.90 1.80 0.90 0.00}}}

test mismatch-deck-guard {a pin that changes level between windows does so after the window's start and before its guard ends} -body {
    set vectors [vectors dose_stnand2_1]
    set sources [sources [dose::mismatch::deck dose_stnand2_1 $nand2_ports $vectors {} /x/cells.spice 1.8 0.001 3 7]]
    set result {}
    foreach k {0 1 2} {
        lassign [dose::mismatch::window 0.001 $k] start low
        lappend result [list $start $low]
        dict for {node corners} $sources {
            lappend result [list $node [format %.2f [level $corners $start]] [format %.2f [level $corners $low]]]
        }
    }
    set result
} -result {{0 5e-05} {in_a 0.00 0.00} {in_b 1.80 1.80} {0.00205 0.0021} {in_a 0.00 1.80} {in_b 1.80 0.00} {0.0041 0.00415} {in_a 1.80 0.00} {in_b 0.00 0.00}}

test mismatch-deck-count {a sample count of 0 is refused} -body {
    dose::mismatch::deck dose_stnand2_1 $nand2_ports [vectors dose_stnand2_1] {} /x/cells.spice 1.8 0.001 0 7
} -returnCodes error -result {mismatch: sample count 0 must be a whole number above 0}

test mismatch-deck-seed {a garbled seed is refused} -body {
    dose::mismatch::deck dose_stnand2_1 $nand2_ports [vectors dose_stnand2_1] {} /x/cells.spice 1.8 0.001 3 1.5
} -returnCodes error -result {mismatch: seed 1.5 must be a whole number}

test mismatch-deck-no-seed {an empty seed leaves the draw to the header, and 2000 points a ramp pair double the step} -body {
    set deck [dose::mismatch::deck dose_stnand2_1 $nand2_ports [vectors dose_stnand2_1] {{.include /x/header.spice}} \
        /x/cells.spice 0.4 1 1 {} 2000]
    lsearch -all -inline -regexp [split $deck \n] {^(\.option |\.include |tran |X)}
} -result {{.include /x/header.spice} {.include /x/cells.spice} {Xsample1 in_a in_b out1 0 0 VPWR VPWR dose_stnand2_1} {tran 0.001 6.15 0 0.001}}

test mismatch-deck-points {a garbled count of time points is refused} -body {
    list [catch {dose::mismatch::deck dose_stnand2_1 $nand2_ports [vectors dose_stnand2_1] {} /x/cells.spice 1.8 0.001 1 {} 99} message] $message \
        [catch {dose::mismatch::deck dose_stnand2_1 $nand2_ports [vectors dose_stnand2_1] {} /x/cells.spice 1.8 0.001 1 {} 2e3} message] $message
} -result {1 {mismatch: 99 time points a ramp pair are too few or not a whole number} 1 {mismatch: 2e3 time points a ramp pair are too few or not a whole number}}

test mismatch-deck-pin {a vector pin that is not a port is refused} -body {
    dose::mismatch::deck dose_stnand2_1 {A Y VGND VNB VPB VPWR} [vectors dose_stnand2_1] {} /x/cells.spice 1.8 0.001 3 7
} -returnCodes error -result {mismatch: dose_stnand2_1 ports A Y VGND VNB VPB VPWR lack the input B}

test mismatch-deck-output {ports that leave no output are refused} -body {
    dose::mismatch::deck dose_stnand2_1 {A B VGND VNB VPB VPWR} [vectors dose_stnand2_1] {} /x/cells.spice 1.8 0.001 3 7
} -returnCodes error -result {mismatch: dose_stnand2_1 ports A B VGND VNB VPB VPWR do not leave exactly one output}

# raw data from ngspice
set two {{A_B1 A {B 1} inverting} {B_A1 B {A 1} inverting}}
set good {{A_B1 {rising {{0.0 0.9 1.8} {1.8 1.7 0.0}} falling {{1.8 0.9 0.0} {0.0 0.1 1.8}}} B_A1 {rising {{0.0 0.9 1.8} {1.8 1.5 0.0}} falling {{1.8 0.9 0.0} {0.0 0.3 1.8}}}} {A_B1 {rising {{0.0 0.9 1.8} {1.8 1.6 0.0}} falling {{1.8 0.9 0.0} {0.0 0.2 1.8}}} B_A1 {rising {{0.0 0.9 1.8} {1.8 1.4 0.0}} falling {{1.8 0.9 0.0} {0.0 0.4 1.8}}}}}

test mismatch-load {each sample's curves leave out the guard and take each vector's own switching pin} -body {
    dose::mismatch::load [file join $cases good.dat] $two 1.0 2 12
} -result $good

test mismatch-load-end-inside {a file that ends 0.8 us short of a 4.1 s stop, inside 1e-6 of the 1 s ramp, is read} -body {
    expr {[dose::mismatch::load [file join $cases end_inside.dat] $two 1.0 2 12] eq $good}
} -result 1

test mismatch-load-end-past {a file that ends 2 us short of a 4.1 s stop, past 1e-6 of the 1 s ramp, is refused} -body {
    dose::mismatch::load [file join $cases end.dat] $two 1.0 2 12
} -returnCodes error -match glob -result {mismatch: */end.dat ends at 4.099998 s, expected 4.1 s}

test mismatch-load-missing {a missing file is named} -body {
    dose::mismatch::load [file join $cases absent.dat] $two 1.0 2 12
} -returnCodes error -match glob -result {mismatch: */cases/mismatch/absent.dat does not exist}

test mismatch-load-garbled {a nan is refused with its line} -body {
    dose::mismatch::load [file join $cases garbled.dat] $two 1.0 2 12
} -returnCodes error -match glob -result {mismatch: */garbled.dat line 10: "nan" is not a number}

test mismatch-load-columns {a file with one output column too few is refused} -body {
    dose::mismatch::load [file join $cases columns.dat] $two 1.0 2 12
} -returnCodes error -match glob -result {mismatch: */columns.dat starts with "*", expected the columns time v(in_a) v(in_b) v(out1) v(out2)}

test mismatch-load-count {a file with fewer samples than asked for is refused} -body {
    dose::mismatch::load [file join $cases good.dat] $two 1.0 3 12
} -returnCodes error -match glob -result {mismatch: */good.dat starts with "*", expected the columns time v(in_a) v(in_b) v(out1) v(out2) v(out3)}

test mismatch-load-row {a short row is refused with its line} -body {
    dose::mismatch::load [file join $cases row.dat] $two 1.0 2 12
} -returnCodes error -match glob -result {mismatch: */row.dat line 6: expected 5 columns, got 4}

test mismatch-load-rows {a row count unlike the one ngspice printed is refused} -body {
    dose::mismatch::load [file join $cases good.dat] $two 1.0 2 11
} -returnCodes error -match glob -result {mismatch: */good.dat has 12 rows, but ngspice reported 11}

test mismatch-load-backwards {time that runs backwards is refused} -body {
    dose::mismatch::load [file join $cases backwards.dat] $two 1.0 2 12
} -returnCodes error -match glob -result {mismatch: */backwards.dat line 9: time 2.04 runs backwards}

test mismatch-load-short {a file that stops in the last window is refused} -body {
    dose::mismatch::load [file join $cases short.dat] $two 1.0 2 10
} -returnCodes error -match glob -result {mismatch: */short.dat ends at 3.1 s, expected 4.1 s}

# statistics
test mismatch-statistics-least-last {the least of 0.3, 0.2 and 0.1 is the last} -body {
    dict get [dose::mismatch::statistics {0.3 0.2 0.1}] least
} -result 0.1

test mismatch-statistics-least-first {the least of 0.1, 0.2 and 0.3 is the first} -body {
    dict get [dose::mismatch::statistics {0.1 0.2 0.3}] least
} -result 0.1

test mismatch-statistics-sigma {2, 4 and 6 have mean 4 and sigma sqrt(8 / 2) = 2} -body {
    set result [dose::mismatch::statistics {2 4 6}]
    list [dict keys $result] [near [dict get $result mean] 4.0 1e-12] [near [dict get $result sigma] 2.0 1e-12]
} -result {{mean sigma least} 1 1}

test mismatch-statistics-two {two values are enough: 1 and 2 have sigma sqrt(0.5)} -body {
    near [dict get [dose::mismatch::statistics {1 2}] sigma] [expr {sqrt(0.5)}] 1e-12
} -result 1

test mismatch-statistics-one {one value is refused} -body {
    dose::mismatch::statistics {0.4}
} -returnCodes error -result {statistics: need 2 or more values, got 1}

test mismatch-statistics-garbled {a value that is not a number is refused} -body {
    dose::mismatch::statistics {0.4 nan 0.3}
} -returnCodes error -result {statistics: "nan" is not a number}

# figures on simulations replaced by made-up curves
proc fake {runs} {
    rename dose::mismatch::simulate dose::mismatch::saved
    proc dose::mismatch::simulate {cell netlist vectors header vdd ramp count seed folder} [list return $runs]
}

proc restore {} {
    rename dose::mismatch::simulate {}
    rename dose::mismatch::saved dose::mismatch::simulate
}

test mismatch-figures-missing {a sample that does not switch has no hysteresis and counts 0 in the statistics} -setup {
    set flat [list {0.0 0.9 1.8} {0.7 0.7 0.7}]
    fake [list \
        [dict create A [dict create rising [step 1.8 1.0 1.8 0] falling [reversed [step 1.8 0.6 1.8 0]]]] \
        [dict create A [dict create rising $flat falling [reversed $flat]]]]
} -body {
    set figures [dose::mismatch::figures dose_stinv_1 /x/cells.spice {{A A {} inverting}} tt 25 1.8 0.001 2 1 /x]
    set hysteresis [dict get $figures hysteresis]
    list [lsort [dict keys $figures]] [dict get $figures missing] \
        [lmap sample [dict get $figures samples] {lsort [dict keys $sample]}] \
        [lmap sample [dict get $figures samples] {
            set value [dict get $sample hysteresis]
            if {$value eq {}} {
                string cat none
            } else {
                format %.3f $value
            }
        }] \
        [format %.3f [dict get $hysteresis mean]] [format %.4f [dict get $hysteresis sigma]] \
        [dict get $hysteresis least] [dict get $figures snm least]
} -cleanup {
    restore
} -result {{hysteresis missing samples snm} 1 {{hysteresis snm snm_vector} {hysteresis snm snm_vector}} {0.400 none} 0.200 0.2828 0.0 0.0}

test mismatch-figures-one {one sample is refused} -body {
    dose::mismatch::figures dose_stinv_1 /x/cells.spice {{A A {} inverting}} tt 25 1.8 0.001 1 1 /x
} -returnCodes error -result {mismatch: statistics need 2 or more samples, got 1}

# simulations on the extracted netlists
test mismatch-bench-agree {with mismatch off, the one instance of dose_stnand2_1 at tt, 25 C, 1.8 V and a 1 ms ramp matches the bench within 2 mV} -body {
    set netlist [extracted dose_stnand2_1]
    set vectors [vectors dose_stnand2_1]
    set header [dose::spice::header tt 25 0]
    set folder [file join [temporaryDirectory] mismatch-agree]
    set bench [dose::bench::figures dose_stnand2_1 $netlist $vectors $header 1.8 [file join $folder bench] 0.001]
    set curves [lindex [dose::mismatch::simulate dose_stnand2_1 $netlist $vectors $header 1.8 0.001 1 1 \
        [file join $folder mismatch]] 0]
    set result [list [dict get $bench ramp]]
    foreach vector $vectors {
        set name [lindex $vector 0]
        set ours [dose::bench::measure [dict get $curves $name] [lindex $vector 3] 1.8]
        set theirs [dict get $bench results $name]
        foreach key {rising falling snm} {
            puts [format "  %s %s: one instance %.4f V, bench %.4f V" $name $key \
                [dict get $ours $key] [dict get $theirs $key]]
            lappend result [near [dict get $ours $key] [dict get $theirs $key] 0.002]
        }
    }
    set result
} -cleanup {
    file delete -force $folder
} -result {0.001 1 1 1 1 1 1 1 1 1}

test mismatch-spread {4 samples of dose_stinv_1 at tt differ, the same seed repeats them and another seed changes them} -body {
    set netlist [extracted dose_stinv_1]
    set vectors [vectors dose_stinv_1]
    set folder [file join [temporaryDirectory] mismatch-spread]
    set values {}
    foreach seed {1 1 2} {
        set figures [dose::mismatch::figures dose_stinv_1 $netlist $vectors tt 25 1.8 0.001 4 $seed $folder]
        set hysteresis [lmap sample [dict get $figures samples] {dict get $sample hysteresis}]
        puts "  seed $seed: hysteresis [join [lmap value $hysteresis {format %.2f [expr {1000 * $value}]}] { }] mV"
        lappend values $hysteresis
    }
    lassign $values first again other
    list [llength [lsort -unique -real $first]] [expr {$first eq $again}] \
        [llength [lsort -unique -real [concat $first $other]]] [dict get $figures missing]
} -cleanup {
    file delete -force $folder
} -result {4 1 8 0}

cleanupTests

# Fan-out-of-four bench tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases fanout]
lappend auto_path [file join $root tcl]
package require dose::fanout
package require dose::liberty
package require dose::fo4

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Value of a piecewise-linear waveform, given as time and value pairs, at a time
proc pwl {points time} {
    lassign [lrange $points 0 1] t0 v0
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            if {$time <= $t0} {
                return $v0
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# A waveform with 20 ps edges whose middles are at the given times,
# starting low, as a list of time and value pairs
proc edges {middles vdd stop {low 0.0} {high {}}} {
    if {$high eq {}} {
        set high $vdd
    }
    set points [list 0.0 $low]
    set level $low
    foreach middle $middles {
        set next [expr {$level == $low ? $high : $low}]
        lappend points [expr {$middle - 10e-12}] $level [expr {$middle + 10e-12}] $next
        set level $next
    }
    lappend points $stop $level
    return $points
}

# Synthetic run of one stage on the bench's own timing: the input's 50 %
# crossings, and the output's after the given delays, named by output edge
set period 1e-9
set vdd 1.8
lassign [dose::fanout::Timing $period 10] start ramp stop
proc synthetic {sense rise fall {outputs {}}} {
    global period vdd start stop
    set inputs {}
    for {set cycle 0} {$cycle <= 10} {incr cycle} {
        set edge [expr {$start + $cycle * $period + 50e-12}]
        lappend inputs $edge [expr {$edge + $period / 2.0}]
    }
    set output_edges [lmap {up down} $inputs {
        if {$sense eq "inverting"} {
            list [expr {$up + $fall}] [expr {$down + $rise}]
        } else {
            list [expr {$up + $rise}] [expr {$down + $fall}]
        }
    }]
    set input [edges $inputs $vdd $stop]
    if {$outputs eq {}} {
        if {$sense eq "inverting"} {
            set output [edges [concat {*}$output_edges] $vdd $stop $vdd 0.0]
        } else {
            set output [edges [concat {*}$output_edges] $vdd $stop]
        }
    } else {
        set output $outputs
    }

    # 1 uA of leakage and 10 fC a cycle, drawn as a 20 ps triangle after each input rise
    set supply [list 0.0 -1e-6]
    foreach {up down} $inputs {
        lappend supply $up -1e-6 [expr {$up + 10e-12}] [expr {-1e-6 - 1e-3}] [expr {$up + 20e-12}] -1e-6
    }
    lappend supply $stop -1e-6

    set times {}
    foreach wave [list $input $output $supply] {
        foreach {time value} $wave {
            lappend times $time
        }
    }
    for {set k 0} {$k <= 2000} {incr k} {
        lappend times [expr {$stop * $k / 2000.0}]
    }
    set times [lsort -real -unique $times]
    return [list $times [lmap t $times {pwl $input $t}] [lmap t $times {pwl $output $t}] \
        [lmap t $times {pwl $supply $t}]]
}

test fanout-inverting {delays of an inverting stage are named by the output edge} -body {
    lassign [synthetic inverting 70e-12 40e-12] times input output supply
    set result [dose::fanout::measure $times $input $output $supply inverting $vdd $period 10]
    list [dict get $result switching] [near [dict get $result rise] 70e-12 1e-15] \
        [near [dict get $result fall] 40e-12 1e-15] [near [dict get $result delay] 55e-12 1e-15]
} -result {1 1 1 1}

test fanout-noninverting {delays of a non-inverting stage are named by the output edge} -body {
    lassign [synthetic noninverting 30e-12 90e-12] times input output supply
    set result [dose::fanout::measure $times $input $output $supply noninverting $vdd $period 10]
    list [dict get $result switching] [near [dict get $result rise] 30e-12 1e-15] \
        [near [dict get $result fall] 90e-12 1e-15]
} -result {1 1 1}

test fanout-power {power is the supply's mean over ten cycles: 1.8 V x (1 uA + 10 fC / 1 ns) = 19.8 uW} -body {
    lassign [synthetic inverting 70e-12 40e-12] times input output supply
    set result [dose::fanout::measure $times $input $output $supply inverting $vdd $period 10]
    near [dict get $result power] 19.8e-6 1e-9
} -result 1

test fanout-wrong-sense {an inverting stage measured as non-inverting does not give its delays} -body {
    lassign [synthetic inverting 70e-12 40e-12] times input output supply
    set result [dose::fanout::measure $times $input $output $supply noninverting $vdd $period 10]
    dict get $result switching
} -result 0

# full swing: the output must reach 10 % and 90 % of VDD before the next input edge
foreach {name high expected} {past 1.619 0 at 1.621 1} {
    test fanout-swing-$name "an output that rises to $high V switches: $expected" -body {
        lassign [synthetic noninverting 30e-12 90e-12] times
        set inputs {}
        for {set cycle 0} {$cycle <= 10} {incr cycle} {
            set edge [expr {$start + $cycle * $period + 50e-12}]
            lappend inputs [expr {$edge + 30e-12}] [expr {$edge + $period / 2.0 + 90e-12}]
        }
        set wave [edges $inputs $vdd $stop 0.0 $high]
        lassign [synthetic noninverting 30e-12 90e-12 $wave] times input output supply
        set result [dose::fanout::measure $times $input $output $supply noninverting $vdd $period 10]
        list [dict get $result switching] [string match "the output reaches*" [dict get $result reason]]
    } -result [list $expected [expr {!$expected}]]
}

foreach {name low expected} {low-past 0.181 0 low-at 0.179 1} {
    test fanout-swing-$name "an output that falls to $low V switches: $expected" -body {
        set inputs {}
        for {set cycle 0} {$cycle <= 10} {incr cycle} {
            set edge [expr {$start + $cycle * $period + 50e-12}]
            lappend inputs [expr {$edge + 30e-12}] [expr {$edge + $period / 2.0 + 90e-12}]
        }
        set wave [edges $inputs $vdd $stop $low $vdd]
        lassign [synthetic noninverting 30e-12 90e-12 $wave] times input output supply
        set result [dose::fanout::measure $times $input $output $supply noninverting $vdd $period 10]
        list [dict get $result switching] \
            [string match "the output reaches * not 10 % of VDD*" [dict get $result reason]]
    } -result [list $expected [expr {!$expected}]]
}

# window edges of the extremes
set pulse {{0.0 1e-10 2e-10 3e-10 4e-10 5e-10 6e-10} {0.0 0.4 1.2 1.8 1.4 0.6 0.0}}

test fanout-extreme-rising {on a pulse's rising side, from 50 to 250 ps, the least value is 0.2 V at the start and the greatest 1.5 V at the end} -body {
    list [near [dose::fanout::Extreme {*}$pulse 0.5e-10 2.5e-10 min] 0.2 1e-12] \
        [near [dose::fanout::Extreme {*}$pulse 0.5e-10 2.5e-10 max] 1.5 1e-12]
} -result {1 1}

test fanout-extreme-falling {on a pulse's falling side, from 350 to 550 ps, the greatest value is 1.6 V at the start and the least 0.3 V at the end} -body {
    list [near [dose::fanout::Extreme {*}$pulse 3.5e-10 5.5e-10 max] 1.6 1e-12] \
        [near [dose::fanout::Extreme {*}$pulse 3.5e-10 5.5e-10 min] 0.3 1e-12]
} -result {1 1}

test fanout-extreme-step {a step at the window's start gives both its levels, and its zero width is not divided by} -body {
    set step {{0.0 1e-10 1e-10 2e-10} {0.0 0.0 1.8 1.8}}
    list [dose::fanout::Extreme {*}$step 1e-10 2e-10 min] [dose::fanout::Extreme {*}$step 1e-10 2e-10 max]
} -result {0.0 1.8}

test fanout-few-edges {an input that stops switching leaves the stage not switching} -body {
    lassign [synthetic inverting 70e-12 40e-12] times input output supply
    set flat [lmap t $times v $input {expr {$t > $start + 5 * $period ? 0.0 : $v}}]
    set result [dose::fanout::measure $times $flat $output $supply inverting $vdd $period 10]
    list [dict get $result switching] [dict get $result reason]
} -result {0 {the input of the cell under test crosses VDD/2 8 times in 10 cycles, expected 20}}

test fanout-garbled {a short column, an unknown sense and a supply that delivers power fail} -body {
    lassign [synthetic inverting 70e-12 40e-12] times input output supply
    set positive [lmap value $supply {expr {-$value}}]
    list [catch {dose::fanout::measure $times [lrange $input 1 end] $output $supply inverting $vdd $period 10}] \
        [catch {dose::fanout::measure $times $input $output $supply sideways $vdd $period 10}] \
        [catch {dose::fanout::measure $times $input $output $positive inverting $vdd $period 10} message] \
        [string match "fanout: the cell under test draws -*" $message]
} -result {1 1 1 1}

# slowest stage, in both orders
test fanout-slowest {the slowest stage is found in both orders, and a stage that does not switch wins} -body {
    set quick {switching 1 reason {} delay 1e-10 rise 1e-10 fall 1e-10 power 1e-6}
    set slow {switching 1 reason {} delay 3e-10 rise 2e-10 fall 4e-10 power 2e-6}
    set stuck {switching 0 reason {the output reaches 1.2 V}}
    list [dict get [dose::fanout::slowest [list A $quick B $slow]] stage] \
        [dict get [dose::fanout::slowest [list B $slow A $quick]] stage] \
        [dict get [dose::fanout::slowest [list A $quick C $stuck B $slow]] reason]
} -result {B B {stage C: the output reaches 1.2 V}}

# waveform files
proc write {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test fanout-samples {a file of two rows reads into columns} -body {
    set path [write good.dat "time v(a) v(y) i(vcut)\n0 0 1.8 -1e-6\n1e-9 1.8 0 -2e-6\n"]
    set columns [dose::fanout::samples $path 2]
    list [dict get $columns time] [dict get $columns output] [dict get $columns current]
} -result {{0 1e-9} {1.8 0} {-1e-6 -2e-6}}

foreach {name text} {
    header    "time v(a) v(z) i(vcut)\n0 0 1.8 -1e-6\n1e-9 1.8 0 -2e-6\n"
    nan       "time v(a) v(y) i(vcut)\n0 0 nan -1e-6\n1e-9 1.8 0 -2e-6\n"
    short     "time v(a) v(y) i(vcut)\n0 0 1.8\n1e-9 1.8 0 -2e-6\n"
    backwards "time v(a) v(y) i(vcut)\n1e-9 0 1.8 -1e-6\n0 1.8 0 -2e-6\n"
    count     "time v(a) v(y) i(vcut)\n0 0 1.8 -1e-6\n"
} {
    test fanout-samples-$name "a garbled waveform file ($name) fails with a message" -body {
        set path [write $name.dat $text]
        list [catch {dose::fanout::samples $path 2} message] [string match "fanout: *" $message]
    } -result {1 1}
}

test fanout-samples-missing {a missing waveform file fails} -body {
    list [catch {dose::fanout::samples /nonexistent/fanout.dat 2} message] $message
} -result {1 {fanout: /nonexistent/fanout.dat does not exist}}

# stages of the device tables
test fanout-stages {every input with every side state that lets it decide} -body {
    lmap cell {dose_stinv_1 dose_stnand2_1 dose_maj3_1 dose_dlxtp_st_1} {
        set table [dose::table::load [file join $root cells $cell.tcl]]
        lmap stage [dose::fanout::stages $table] {
            list [lindex $stage 0] [lindex $stage 3]
        }
    }
} -result {{{A inverting}} {{A_B1 inverting} {B_A1 inverting}} {{A_B0C1 noninverting} {A_B1C0 noninverting} {B_A0C1 noninverting} {B_A1C0 noninverting} {C_A0B1 noninverting} {C_A1B0 noninverting}} {{D noninverting}}}

test fanout-deck {a deck holds the driver, the cell under test on its own supply, four loads and a copy on each} -body {
    set table [dose::table::load [file join $root cells dose_stnand2_1.tcl]]
    set stage [lindex [dose::fanout::stages $table] 0]
    set deck [dose::fanout::deck dose_stnand2_1 {A B Y VGND VNB VPB VPWR} $stage {} /x.spice 1.8 1e-9 10]
    set lines [split $deck \n]
    list [lsearch -inline -glob $lines Xdriver*] [lsearch -inline -glob $lines Xcut*] \
        [llength [lsearch -all $lines Xload*]] [llength [lsearch -all $lines Xfar*]] \
        [lsearch -inline -glob $lines Xload1*]
} -result {{Xdriver in VPWR a 0 0 VPWR VPWR dose_stnand2_1} {Xcut a VPWR y 0 0 cut cut dose_stnand2_1} 4 4 {Xload1 y VPWR z1 0 0 VPWR VPWR dose_stnand2_1}}

test fanout-deck-step {the deck steps a two-hundredth of the period and stops eleven periods after the first rise at a quarter period} -body {
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set stage [lindex [dose::fanout::stages $table] 0]
    set deck [dose::fanout::deck dose_stinv_1 {A Y VGND VNB VPB VPWR} $stage {} /x.spice 1.8 1e-9 10]
    lassign [lsearch -inline -glob [split $deck \n] {tran *}] - step stop start limit
    list [near $step 5e-12 1e-18] [near $stop 1.125e-8 1e-15] $start [near $limit 5e-12 1e-18]
} -result {1 1 0 1}

# simulations
proc design {name netlist ports stages} {
    dict create netlist $netlist ports $ports stages $stages
}

test fanout-capacitor {the power of a switch inverter on 100 fF is C V^2 f within 5 %} -body {
    set designs [dict create nokit_switch [design nokit_switch [file join $cases switch.spice] \
        {A Y VGND VNB VPB VPWR} {{A A {} inverting Y}}]]
    set result [dose::fanout::family $designs [dose::spice::header tt 27] 1.8 \
        [file join [temporaryDirectory] capacitor]]
    set period [dict get $result period]
    set power [dict get $result designs nokit_switch power]
    set expected [expr {100e-15 * 1.8 * 1.8 / $period}]
    puts "switch inverter: period $period s, power $power W, C V^2 f $expected W"
    list [expr {abs($power / $expected - 1.0) <= 0.05}] [dict get $result designs nokit_switch switching]
} -result {1 1}

test fanout-failed-simulation {a cell that ngspice cannot simulate fails with the run folder named} -body {
    set designs [dict create nokit_broken [design nokit_broken [file join $cases broken.spice] \
        {A Y VGND VNB VPB VPWR} {{A A {} inverting Y}}]]
    list [catch {dose::fanout::family $designs [dose::spice::header tt 27] 1.8 \
        [file join [temporaryDirectory] broken]} message] [string match "*probe-0/nokit_broken-A: *" $message]
} -result {1 1}

# The bench's FO4 delays of dose_stinv_1 at tt, 25 C, 1.8 V against its tt
# Liberty at four of its own input capacitances, as tclsh dose.tcl fo4
# reads it, each edge within 25 %. The second simulation differs in the
# input slew (the driving copy's against the hs inverter's FO4 slew) and
# in the load (four copies with their wiring and loads against 4 Cin).
test fanout-liberty {the FO4 delays of dose_stinv_1 match its tt Liberty within 25 % on each edge} -body {
    set netlist [file join $root build extracted dose_stinv_1.spice]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set designs [dict create dose_stinv_1 [design dose_stinv_1 $netlist \
        [dose::bench::ports $netlist dose_stinv_1] [dose::fanout::stages $table]]]
    set result [dose::fanout::family $designs [dose::spice::header tt 25] 1.8 \
        [file join [temporaryDirectory] liberty]]
    set measured [dict get $result designs dose_stinv_1]

    set hs [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
    set slew [dose::fo4::slew [lindex [dose::liberty::children \
        [dose::fo4::extract $hs sky130_fd_sc_hs__inv_1] cell sky130_fd_sc_hs__inv_1] 0]]
    set library [dose::liberty::read [file join $root lib dose__tt_025C_1v80.lib]]
    lassign [dose::fo4::figures [lindex [dose::liberty::children $library cell dose_stinv_1] 0] $slew] \
        load rise fall
    set ratios [list [expr {[dict get $measured rise] * 1e9 / $rise}] [expr {[dict get $measured fall] * 1e9 / $fall}]]
    puts [format "dose_stinv_1 FO4: bench rise %.1f ps, fall %.1f ps; Liberty at %.2f fF rise %.1f ps, fall %.1f ps" \
        [expr {[dict get $measured rise] * 1e12}] [expr {[dict get $measured fall] * 1e12}] \
        [expr {$load * 1e3}] [expr {$rise * 1e3}] [expr {$fall * 1e3}]]
    lmap ratio $ratios {expr {abs($ratio - 1.0) <= 0.25}}
} -result {1 1}

# remove the run folders and waveform files
foreach name {liberty capacitor broken good.dat header.dat nan.dat short.dat backwards.dat count.dat} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests

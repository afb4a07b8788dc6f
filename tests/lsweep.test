# lsweep tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require dose::lsweep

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

# Table rows of an lsweep output as lists of cells
proc rows {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\| [0-9.]+ \|} $line]} {
            lappend result [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $result
}

# crossing of VDD/2, both slopes
test lsweep-cross-rising {Vth rising with L crosses between its neighbours} -body {
    dose::lsweep::balance {{0.15 0.5} {0.5 0.88} {0.75 0.93} {1.0 0.95}} 0.9
} -result {balanced 1 l 0.6 vth 0.9}

test lsweep-cross-falling {Vth falling with L crosses between its neighbours} -body {
    dose::lsweep::balance {{0.15 1.2} {0.5 0.93} {0.75 0.88} {1.0 0.8}} 0.9
} -result {balanced 1 l 0.65 vth 0.9}

test lsweep-cross-round-down {a crossing at 0.566 um rounds to 0.565} -body {
    dict get [dose::lsweep::balance {{0.5 0.8868} {0.75 0.9368}} 0.9] l
} -result 0.565

test lsweep-cross-round-up {a crossing at 0.569 um rounds to 0.57} -body {
    dict get [dose::lsweep::balance {{0.5 0.8862} {0.75 0.9362}} 0.9] l
} -result 0.57

test lsweep-cross-exact {a sweep point on VDD/2 is the balanced L} -body {
    dose::lsweep::balance {{0.15 0.7} {0.35 0.9} {0.5 0.95}} 0.9
} -result {balanced 1 l 0.35 vth 0.9}

test lsweep-cross-first {of two crossings the shorter L wins} -body {
    dict get [dose::lsweep::balance {{0.15 0.85} {0.25 0.95} {0.5 0.85}} 0.9] l
} -result 0.2

test lsweep-cross-unsorted {points are sorted by L first} -body {
    dict get [dose::lsweep::balance {{0.75 0.93} {0.15 0.5} {0.5 0.88}} 0.9] l
} -result 0.6

# no crossing and the 5 mV tie band
set nfet {{0.15 0.5979} {0.18 0.5962} {0.25 0.6024} {0.35 0.5769} {0.5 0.5745}
          {0.75 0.5472} {1.0 0.5334} {1.5 0.5240} {2.0 0.5197}}

test lsweep-tie-inside {a shorter L 4.5 mV short of the closest wins} -body {
    dose::lsweep::balance $nfet 0.9
} -result {balanced 0 l 0.15 vth 0.5979}

test lsweep-tie-inside-edge {4.9 mV short still ties} -body {
    set points [lreplace $nfet 0 0 {0.15 0.5975}]
    dict get [dose::lsweep::balance $points 0.9] l
} -result 0.15

test lsweep-tie-outside {5.1 mV short no longer ties} -body {
    set points [lreplace $nfet 0 0 {0.15 0.5973}]
    dict get [dose::lsweep::balance $points 0.9] l
} -result 0.25

test lsweep-tie-above {closest from above, the shortest in the band wins} -body {
    dose::lsweep::balance {{0.15 0.52} {0.5 0.4651} {1.0 0.464} {2.0 0.46}} 0.4
} -result {balanced 0 l 1.0 vth 0.464}

test lsweep-tie-longer-closest {closest at the shorter L with a longer L in the band} -body {
    dose::lsweep::balance {{0.15 0.46} {0.5 0.463} {1.0 0.47}} 0.4
} -result {balanced 0 l 0.15 vth 0.46}

test lsweep-balance-garbled {a point that is not a number is refused} -body {
    dose::lsweep::balance {{0.15 0.5} {0.5 0.x}} 0.9
} -returnCodes error -result {point "0.5 0.x" is not a pair of numbers}

test lsweep-balance-one {one length gives no balance} -body {
    dose::lsweep::balance {{0.15 0.5}} 0.9
} -returnCodes error -result {balance needs two or more lengths, got 1}

# normal tail against values from erfc
foreach {x logq} {
    0 -0.69314718056  1 -1.84102164501  -1 -0.172753779023
    1.999 -3.780811561  2.001 -3.78555799209  4.5 -12.5924197357
    10 -53.2312851505  40 -804.608442014
} {
    test lsweep-tail-$x "log Q($x) matches erfc" -body {
        near [dose::lsweep::tail $x] $logq [expr {1e-7 * abs($logq)}]
    } -result 1
}

test lsweep-tail-garbled {a margin that is not a number is refused} -body {
    dose::lsweep::tail nan
} -returnCodes error -result {margin nan is not a number}

test lsweep-probability {probabilities print below the double range} -body {
    lmap logq [list [expr {log(0.5)}] [expr {log(3.3976731e-6)}] -804.608442014 \
            [expr {log(9.9999e-5)}]] {
        dose::lsweep::probability $logq
    }
} -result {0.5 3.40e-6 3.66e-350 1.00e-4}

# failure probabilities by hand: Vth 0.5 V, sigma 0.1 V, Vnoise 0.05 V and
# VDD 1.8 V give margins of 4.5 and 12.5 sigma, so Q = 3.3977e-6 and 3.7326e-36
test lsweep-hand-nfet {nfet margins and probabilities} -body {
    set row [lindex [dose::lsweep::margins nfet_01v8 {{l 1 vth 0.5 sigma 0.1}} 1.8 0.05] 0]
    list [near [dict get $row low] 4.5 1e-9] [near [dict get $row high] 12.5 1e-9] \
        [near [expr {exp([dict get $row p_low])}] 3.3976731e-6 1e-12] \
        [near [expr {exp([dict get $row p_high]) / 3.732564299e-36}] 1 1e-6]
} -result {1 1 1 1}

test lsweep-hand-pfet {a low input turns the pfet on, so its margins swap} -body {
    set row [lindex [dose::lsweep::margins pfet_01v8 {{l 1 vth 0.5 sigma 0.1}} 1.8 0.05] 0]
    list [near [dict get $row low] 12.5 1e-9] [near [dict get $row high] 4.5 1e-9]
} -result {1 1}

test lsweep-margins-sigma {a sigma of zero is refused} -body {
    dose::lsweep::margins nfet_01v8 {{l 1 vth 0.5 sigma 0}} 1.8 0.05
} -returnCodes error -result {sigma of Vth at L = 1 um is 0, not positive}

test lsweep-sigma {sample sigma divides by n - 1} -body {
    near [dose::lsweep::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3.0)}] 1e-12
} -result 1

test lsweep-sigma-one {one sample gives no sigma} -body {
    dose::lsweep::sigma {0.5}
} -returnCodes error -result {sigma needs two or more samples, got 1}

# bad arguments exit 2
foreach {name arguments pattern} {
    device      {-dev nokit}            {lsweep: unknown -dev nokit, expected one of nfet_01v8, pfet_01v8}
    corner      {-corner nokit}         {lsweep: unknown -corner nokit, expected one of tt, ss, ff, sf, fs}
    temperature {-temp warm}            {lsweep: -temp warm is not a number}
    samples     {-samples 1}            {lsweep: -samples 1 gives no sigma, use 2 or more}
    vnoise      {-vnoise 0.9}           {lsweep: -vnoise 0.9 must lie from 0 to under VDD/2}
    width       {-w 0.415}              {lsweep: -w 0.415 is under the nfet_01v8 model minimum of 0.42 um}
    option      {-length 0.5}           {lsweep: unknown option -length, *}
    value       {-dev}                  {lsweep: option -dev has no value}
} {
    test lsweep-refuse-$name "lsweep refuses a bad $name with exit 2" -body {
        lassign [dose lsweep {*}$arguments] status output
        list $status [string match $pattern $output]
    } -result {2 1}
}

test lsweep-unknown-command {an unknown command exits 2} -body {
    dose nokit
} -result {2 {dose: unknown command nokit, expected one of lsweep, thresholds}}

test lsweep-help {-help lists the options and exits 0} -body {
    lassign [dose lsweep -help] status output
    list $status [regexp -- {-samples\s+integer} $output]
} -result {0 1}

# the commands of the requirements, at tt and 27 C
puts "running lsweep on nfet_01v8, about ten ngspice processes"
set nfet_run [dose lsweep -dev nfet_01v8 -corner tt -temp 27]
puts "running lsweep on pfet_01v8"
set pfet_run [dose lsweep -dev pfet_01v8 -corner tt -temp 27]

test lsweep-nfet-command {the nfet run prints nine lengths and stays unbalanced} -body {
    lassign $nfet_run status output
    list $status [lmap row [rows $output] {lindex $row 0}] [lindex [split $output \n] end]
} -result {0 {0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0} {result: nfet_01v8 unbalanced, closest L = 0.15 um (Vth 0.598 V)}}

test lsweep-pfet-command {the pfet run balances between 0.5 and 0.75 um} -body {
    lassign $pfet_run status output
    list $status [llength [rows $output]] [lindex [split $output \n] end]
} -result {0 9 {result: pfet_01v8 balanced at L = 0.545 um}}

# BSIM's own vth at 2 um, where the current criterion and the model agree
# best, as the second estimate
foreach {device run} [list nfet_01v8 $nfet_run pfet_01v8 $pfet_run] {
    test lsweep-bsim-$device "$device Vth at 2 um is within 15 % of BSIM's vth" -body {
        set row [lindex [rows [lindex $run 1]] end]
        lassign $row l vth
        set bsim [lindex $row end]
        list $l [expr {$bsim > 0 && abs($vth - $bsim) <= 0.15 * $bsim}]
    } -result {2.0 1}
}

# sigma by hand from the kit's mismatch terms at L = 2 um and W = 1 um:
# nfet 3.356 mV / sqrt(WL) x (0.992 + 0.064 / L) x (0.965 + 0.245 / W)
# x (0.999 + 0.056 / WL) = 3.02 mV, pfet 5.856 mV / sqrt(WL) = 4.14 mV.
# 100 samples leave about 7 % of scatter.
foreach {device run expected} [list nfet_01v8 $nfet_run 3.02 pfet_01v8 $pfet_run 4.14] {
    test lsweep-sigma-hand-$device "$device sigma at 2 um is within 15 % of the hand value" -body {
        set sigma [lindex [rows [lindex $run 1]] end 2]
        expr {abs($sigma - $expected) <= 0.15 * $expected}
    } -result 1
}

test lsweep-sigma-falls {sigma falls from 0.15 to 2 um, as 1/sqrt(L) would} -body {
    set rows [rows [lindex $nfet_run 1]]
    set first [lindex $rows 0 2]
    set last [lindex $rows end 2]
    expr {$first > 2.5 * $last && $first < 6 * $last}
} -result 1

cleanupTests

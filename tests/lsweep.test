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

# Table rows of one device's sweep in an lsweep output, as lists of cells
proc rows {output dev} {
    set result {}
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^(nfet_01v8|pfet_01v8)$} $line -> heading]} {
            set inside [expr {$heading eq $dev}]
        } elseif {$inside && [regexp {^\| [0-9.]+ \|} $line]} {
            lappend result [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $result
}

# Lines of an output that start with a label
proc lines {output label} {
    lsearch -all -inline [split $output \n] "$label*"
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

# no crossing and the 10 mV tie band
set nfet {{0.15 0.5979} {0.18 0.5962} {0.25 0.6024} {0.35 0.5769} {0.5 0.5745}
          {0.75 0.5472} {1.0 0.5334} {1.5 0.5240} {2.0 0.5197}}

test lsweep-tie-inside {a shorter L 4.5 mV short of the closest wins} -body {
    dose::lsweep::balance $nfet 0.9
} -result {balanced 0 l 0.15 vth 0.5979}

test lsweep-tie-inside-edge {9.9 mV short still ties} -body {
    set points [lreplace $nfet 0 0 {0.15 0.5925}]
    dict get [dose::lsweep::balance $points 0.9] l
} -result 0.15

test lsweep-tie-outside {10.1 mV short no longer ties, so 0.18 um, 6.2 mV short, wins} -body {
    set points [lreplace $nfet 0 0 {0.15 0.5923}]
    dict get [dose::lsweep::balance $points 0.9] l
} -result 0.18

test lsweep-tie-above {closest from above, the shortest in the band wins} -body {
    dose::lsweep::balance {{0.15 0.52} {0.5 0.4751} {1.0 0.469} {2.0 0.46}} 0.4
} -result {balanced 0 l 1.0 vth 0.469}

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

# the gate's pair on synthetic sweeps, with a straight-line probe that logs
# every length it is asked for
proc line {tables dev l} {
    lappend ::asked $l
    set points [lsort -real -index 0 [dict get $tables $dev]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a l0 v0
        lassign $b l1 v1
        if {$l >= $l0 && $l <= $l1} {
            return [expr {$v0 + ($v1 - $v0) * ($l - $l0) / ($l1 - $l0)}]
        }
    }
    error "L = $l lies outside the table"
}

# limiting device, both lengths and the lengths measured, with the sweeps
# given in one order and then in the other
proc pair {nfet pfet target} {
    set result {}
    foreach tables [list [list nfet_01v8 $nfet pfet_01v8 $pfet] [list pfet_01v8 $pfet nfet_01v8 $nfet]] {
        set ::asked {}
        set outcome [dose::lsweep::pair $tables $target [list line $tables]]
        lappend result [list [dict get $outcome limiting] \
            [dict get $outcome devices nfet_01v8 l] [dict get $outcome devices pfet_01v8 l] $::asked]
    }
    return $result
}

set tt_nfet $nfet
set tt_pfet {{0.15 0.5151} {0.18 0.6736} {0.25 0.7812} {0.35 0.8611} {0.5 0.8951}
             {0.75 0.9219} {1.0 0.9313} {1.5 0.9428} {2.0 0.9487}}

# The straight line from 0.15 um (0.5151 V) to 0.18 um (0.6736 V) reaches
# 0.5979 V at 0.1657 um, so 0.165 falls short and 0.17 is the pair.
test lsweep-pair-nfet-limits {only the nfet is unbalanced: it keeps 0.15 um, the pfet bisects to 0.17 um} -body {
    pair $tt_nfet $tt_pfet 0.9
} -result {{nfet_01v8 0.15 0.17 {0.165 0.17}} {nfet_01v8 0.15 0.17 {0.165 0.17}}}

# The pfet's closest |Vth| is 0.605 V, which the nfet's line from 0.15 um
# (0.5 V) to 0.25 um (0.7 V) reaches at 0.2025 um.
test lsweep-pair-pfet-limits {only the pfet is unbalanced: the nfet bisects to 0.205 um} -body {
    pair {{0.15 0.5} {0.25 0.7} {0.5 0.95} {1.0 1.0}} \
        {{0.15 0.55} {0.18 0.605} {0.25 0.58} {0.5 0.57} {1.0 0.56}} 0.9
} -result {{pfet_01v8 0.205 0.18 {0.2 0.225 0.21 0.205}} {pfet_01v8 0.205 0.18 {0.2 0.225 0.21 0.205}}}

test lsweep-pair-both-balanced {both devices cross VDD/2 and keep their own balance} -body {
    pair {{0.15 0.8} {0.5 1.0}} {{0.15 0.6} {0.35 1.0}} 0.9
} -result {{{} 0.325 0.3 {}} {{} 0.325 0.3 {}}}

# nfet 0.561 V is 339 mV from VDD/2, the pfet's closest 0.75 V only 150 mV,
# and the pfet's line reaches 0.561 V at 0.2568 um.
test lsweep-pair-both-nfet-farther {both unbalanced, the nfet farther} -body {
    pair {{0.15 0.561} {0.25 0.555} {1.0 0.52}} {{0.15 0.5} {0.5 0.7} {1.0 0.75}} 0.9
} -result {{nfet_01v8 0.15 0.26 {0.325 0.235 0.28 0.255 0.265 0.26}} {nfet_01v8 0.15 0.26 {0.325 0.235 0.28 0.255 0.265 0.26}}}

# pfet 0.521 V is 379 mV from VDD/2, the nfet's closest 0.65 V only 250 mV,
# and the nfet's line reaches 0.521 V at 0.2235 um.
test lsweep-pair-both-pfet-farther {both unbalanced, the pfet farther} -body {
    pair {{0.15 0.5} {0.5 0.6} {1.0 0.65}} {{0.15 0.45} {0.5 0.5} {1.0 0.521}} 0.9
} -result {{pfet_01v8 0.225 1.0 {0.325 0.235 0.19 0.21 0.22 0.225}} {pfet_01v8 0.225 1.0 {0.325 0.235 0.19 0.21 0.22 0.225}}}

test lsweep-pair-first-point {a partner whose shortest sweep point already reaches takes it unmeasured} -body {
    pair {{0.15 0.56} {1.0 0.52}} {{0.15 0.62} {1.0 0.7}} 0.9
} -result {{nfet_01v8 0.15 0.15 {}} {nfet_01v8 0.15 0.15 {}}}

test lsweep-pair-equal {equally far devices both keep their own closest L} -body {
    pair {{0.15 0.6} {1.0 0.55}} {{0.15 1.2} {1.0 1.3}} 0.9
} -result {{{} 0.15 0.15 {}} {{} 0.15 0.15 {}}}

test lsweep-reach-never {a partner that never comes within the distance keeps its closest L} -body {
    set ::asked {}
    set tables {pfet_01v8 {{0.15 0.5} {0.5 0.7} {1.0 0.75}}}
    list [dose::lsweep::reach pfet_01v8 [dict get $tables pfet_01v8] 0.9 0.1 [list line $tables]] $::asked
} -result {{l 1.0 vth 0.75 reached 0 tries {}} {}}

test lsweep-reach-garbled {a measurement that is not a number is refused} -body {
    dose::lsweep::reach pfet_01v8 {{0.15 0.5} {0.18 0.7}} 0.9 0.3 {apply {{dev l} {return 0.6x}}}
} -returnCodes error -result {pfet_01v8 at L = 0.165 um: Vth "0.6x" is not a number}

test lsweep-reach-empty {a measurement that returns nothing is refused} -body {
    dose::lsweep::reach pfet_01v8 {{0.15 0.5} {0.18 0.7}} 0.9 0.3 {apply {{dev l} {return {}}}}
} -returnCodes error -result {pfet_01v8 at L = 0.165 um: Vth "" is not a number}

test lsweep-pair-missing {a pair without the pfet sweep is refused} -body {
    dose::lsweep::pair [list nfet_01v8 $tt_nfet] 0.9 {apply {{dev l} {return 0.6}}}
} -returnCodes error -result {no sweep of pfet_01v8}

test lsweep-pair-garbled {a pair with a garbled sweep point is refused} -body {
    dose::lsweep::pair [list nfet_01v8 $tt_nfet pfet_01v8 {{0.15 0.5} {0.18 x}}] 0.9 {apply {{dev l} {return 0.6}}}
} -returnCodes error -result {point "0.18 x" is not a pair of numbers}

# gate margins by hand: nfet 0.598 V and pfet 0.609 V at 1.8 V and 50 mV give
# a low input min(0.548, 1.141) and a high input min(1.152, 0.559)
test lsweep-gate-margins {the gate's margins in V} -body {
    lmap value [dict values [dose::lsweep::gate_margins 0.598 0.609 1.8 0.05]] {format %.3f $value}
} -result {0.548 0.559 0.548}

test lsweep-gate-margins-swapped {swapping the two Vths swaps the low and high margins} -body {
    lmap value [dict values [dose::lsweep::gate_margins 0.609 0.598 1.8 0.05]] {format %.3f $value}
} -result {0.559 0.548 0.548}

# bad arguments exit 2
foreach {name arguments pattern} {
    device      {-dev nokit}            {lsweep: unknown -dev nokit, expected one of nfet_01v8, pfet_01v8}
    corner      {-corner nokit}         {lsweep: unknown -corner nokit, expected one of tt, ss, ff, sf, fs}
    temperature {-temp warm}            {lsweep: -temp warm is not a number}
    samples     {-samples 1}            {lsweep: -samples 1 gives no sigma, use 2 or more}
    vnoise      {-vnoise 0.9}           {lsweep: -vnoise 0.9 must lie from 0 to under VDD/2}
    width       {-w 0.415}              {lsweep: -w 0.415 is under the model minimum of 0.42 um}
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
} -result {2 {dose: unknown command nokit, expected one of bench, characterise, fo4, lsweep, qcrit, report, size, thresholds}}

test lsweep-help {-help lists the options and exits 0} -body {
    lassign [dose lsweep -help] status output
    list $status [regexp -- {-samples\s+integer} $output]
} -result {0 1}

# stored sweeps: a key, two rows, and a copy of the store in a test folder
set store_folder [file join [temporaryDirectory] lsweep-store-cases]
file delete -force $store_folder
set stored_key [dose::lsweep::key nfet_01v8 tt 27 1.8 1.0 100 1]
set stored_rows [list {l 0.15 vth 0.5979 bsim 0.7 sigma 0.0201} {l 2.0 vth 0.5197 bsim 0.5 sigma 0.003}]
dict set stored_key lengths {0.15 2.0}

test lsweep-store-reuse {a store read with its own key gives its rows back} -body {
    set path [file join $store_folder reuse nfet_01v8.sweep]
    dose::lsweep::store $path $stored_key $stored_rows
    lassign [dose::lsweep::stored $path $stored_key] status rows
    list $status [expr {$rows eq $stored_rows}] [glob -nocomplain -tails -directory [file dirname $path] *]
} -result {reused 1 nfet_01v8.sweep}

test lsweep-store-none {no file is no store} -body {
    dose::lsweep::stored [file join $store_folder none nfet_01v8.sweep] $stored_key
} -result {none {}}

test lsweep-store-numbers {the key holds its numbers in one form, so 27 and 27.0 are one key} -body {
    expr {[dose::lsweep::key nfet_01v8 tt 27 1.8 1 100 1] eq [dose::lsweep::key nfet_01v8 tt 27.0 1.80 1.0 100 1]}
} -result 1

# each part of the key that changes means a fresh sweep
foreach {part value} {
    device pfet_01v8  corner ss  temp 125.0  vdd 1.6  w 2.0  lengths {0.15 1.0}
    samples 99  seed 2  models {/nokit/sky130.lib.spice 17098 0}
} {
    test lsweep-store-differs-$part "a store whose $part differs is not reused" -body {
        set path [file join $store_folder differs nfet_01v8.sweep]
        dose::lsweep::store $path $stored_key $stored_rows
        dose::lsweep::stored $path [dict replace $stored_key $part $value]
    } -result [list differs $part]
}

# a garbled or incomplete store is reported, never reused: each case is an
# expression, its replacement and the reason
foreach {name expression replacement pattern} [list \
    incomplete {^end.*$}      {}                         {no end line, so the store is incomplete} \
    number     {0\.5979}      0.59x                      {line * 0.59x is not a number} \
    count      {end 2 rows}   {end 3 rows}               {the end line counts 3 rows, the file holds 2} \
    line       {^row 2\.0}    {rowz 2.0}                 {line *: "rowz 2.0 *"} \
    key        {^key seed 1$} {}                         {line *: ""} \
    missing    {^key seed 1\n} {}                        {no key seed} \
    twice      {^key seed 1$} "key seed 1\nkey seed 1"    {line *: key seed given twice} \
    after      {end 2 rows$}  "end 2 rows\nrow 3.0 1 1 1" {line * follows the end line} \
    lengths    {^row 2\.0}    {row 1.0}                  {its rows are not at the lengths of its key} \
] {
    test lsweep-store-garbled-$name "a store with $name damage is garbled" -body {
        set path [file join $store_folder garbled nfet_01v8.sweep]
        dose::lsweep::store $path $stored_key $stored_rows
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regsub -line $expression $text $replacement text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lassign [dose::lsweep::stored $path $stored_key] status reason
        list $status [string match $pattern $reason] $reason
    } -match glob -result {garbled 1 *}
}

# The length of each device in a "gate pair:" line
proc gate_lengths {output} {
    set line [lindex [lines $output "gate pair: "] 0]
    regexp {nfet_01v8 (\S+) um .*pfet_01v8 (\S+) um} $line -> nfet pfet
    return [dict create nfet_01v8 $nfet pfet_01v8 $pfet]
}

# Both commands at one corner: the exit status, the limiting, pair and margin
# lines, and whether each run ends with its own device's length in that pair
proc both {arguments} {
    set result {}
    foreach dev {nfet_01v8 pfet_01v8} {
        lassign [dose lsweep -dev $dev {*}$arguments -folder $::store] status output
        set pair [gate_lengths $output]
        set last [lindex [split $output \n] end]
        lappend result [list $status \
            [concat [lines $output "limiting: "] [lines $output "gate "]] \
            [expr {$last eq "result: $dev L = [dict get $pair $dev] um in the gate's pair"}]]
    }
    return $result
}

# The commands of the requirements, at tt and 27 C, on an empty store: the
# first sweeps both devices, the second reuses both sweeps and bisects.
set store [file join [temporaryDirectory] lsweep-store]
file delete -force $store
puts "running lsweep -dev nfet_01v8 at tt, 27 C: 20 sweep processes and the bisection"
set nfet_run [dose lsweep -dev nfet_01v8 -corner tt -temp 27 -folder $store]
puts "running lsweep -dev pfet_01v8 at tt, 27 C on the stored sweeps"
set pfet_run [dose lsweep -dev pfet_01v8 -corner tt -temp 27 -folder $store]

test lsweep-store-commands {the first command sweeps, the second reuses both sweeps and prints the same tables} -body {
    set nfet_output [lindex $nfet_run 1]
    set pfet_output [lindex $pfet_run 1]
    list [llength [lines $nfet_output "running 20 ngspice processes"]] \
        [llength [lines $nfet_output "sweep of "]] \
        [llength [lines $pfet_output "running "]] \
        [lmap line [lines $pfet_output "sweep of "] {lrange $line 0 3}] \
        [expr {[rows $nfet_output nfet_01v8] eq [rows $pfet_output nfet_01v8]}] \
        [expr {[rows $nfet_output pfet_01v8] eq [rows $pfet_output pfet_01v8]}]
} -result {1 0 0 {{sweep of nfet_01v8 reused} {sweep of pfet_01v8 reused}} 1 1}

test lsweep-nfet-command {the nfet run sweeps nine lengths of each device and ends with the nfet's L in the pair} -body {
    lassign $nfet_run status output
    list $status [lmap row [rows $output nfet_01v8] {lindex $row 0}] \
        [llength [rows $output pfet_01v8]] [lindex [split $output \n] end]
} -result {0 {0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0} 9 {result: nfet_01v8 L = 0.15 um in the gate's pair}}

test lsweep-pfet-command {the pfet run prints each own balance and ends with the pfet's L in the pair} -body {
    lassign $pfet_run status output
    list $status [lines $output "own "] [lindex [split $output \n] end]
} -result {0 {{own balance: nfet_01v8 unbalanced, closest L = 0.15 um (Vth 0.598 V)} {own balance: pfet_01v8 balanced at L = 0.545 um} {own pair: nfet_01v8 0.15 um, pfet_01v8 0.545 um}} {result: pfet_01v8 L = 0.165 um in the gate's pair}}

test lsweep-tt-pair {both runs at tt, 27 C print the same pair, the nfet limiting} -body {
    set pairs [lmap run [list $nfet_run $pfet_run] {
        concat [lines [lindex $run 1] "limiting: "] [lines [lindex $run 1] "gate "]
    }]
    list [llength [lsort -unique $pairs]] [lindex $pairs 0]
} -result {1 {{limiting: nfet_01v8 at 0.15 um, |Vth| 0.598 V, 302.1 mV from VDD/2} {gate pair: nfet_01v8 0.15 um (|Vth| 0.598 V), pfet_01v8 0.165 um (|Vth| 0.609 V)} {gate margins: low input 0.548 V, high input 0.559 V, worst 0.548 V}}}

test lsweep-tt-bisection {the pfet's pair length is measured, and the grid length below it falls short} -body {
    lines [lindex $pfet_run 1] "measured "
} -result {{measured pfet_01v8 at L = 0.165 um: |Vth| 0.6089 V} {measured pfet_01v8 at L = 0.155 um: |Vth| 0.5504 V} {measured pfet_01v8 at L = 0.16 um: |Vth| 0.5815 V}}

# Both devices are unbalanced at ss, 125 C, 1.6 V, and both lie far from
# VDD/2 at 0.4 V, where the named device once decided the pair.
foreach {label arguments} {
    ss-125C-1.6V {-corner ss -temp 125 -vdd 1.6}
    tt-27C-0.4V  {-corner tt -temp 27 -vdd 0.4}
} {
    puts "running lsweep -dev nfet_01v8 and -dev pfet_01v8 at $label"
    set runs($label) [both $arguments]
    test lsweep-same-pair-$label "-dev nfet_01v8 and -dev pfet_01v8 print the same pair at $label" -body {
        lassign $runs($label) nfet pfet
        list [lindex $nfet 0] [lindex $pfet 0] [expr {[lindex $nfet 1] eq [lindex $pfet 1]}] \
            [llength [lindex $nfet 1]] [lindex $nfet 2] [lindex $pfet 2]
    } -result {0 0 1 3 1 1}
}

# At tt, 125 C the nfet's 0.25 um point lies 5.1 mV above its 0.15 um point,
# inside the tie band, so the nfet keeps the special nfet's L range.
puts "running lsweep -dev nfet_01v8 at tt, 125 C"
set hot_run [dose lsweep -dev nfet_01v8 -corner tt -temp 125 -folder $store]
test lsweep-tt-125C {the nfet's closest L at tt, 125 C is 0.15 um} -body {
    lassign $hot_run status output
    list $status [lindex [lines $output "own balance: nfet_01v8"] 0]
} -result {0 {own balance: nfet_01v8 unbalanced, closest L = 0.15 um (Vth 0.523 V)}}

# a stand-in ngspice on the PATH gives a missing or garbled sweep result
foreach {name pattern} {
    missing {*nominal: missing vth_0, bsim_0, vth_1, bsim_1, vth_2, and 13 more*}
    garbled {*vth_0 = 0.6x is not a number*}
} {
    test lsweep-sweep-$name "a $name sweep result exits 2 with the reason" -setup {
        set saved $env(PATH)
        set env(PATH) [file join $here cases lsweep $name]:$env(PATH)
        set folder [file join [temporaryDirectory] lsweep-$name]
        file delete -force $folder
    } -body {
        lassign [dose lsweep -dev pfet_01v8 -folder $folder] status output
        list $status [string match $pattern $output]
    } -cleanup {
        set env(PATH) $saved
        file delete -force $folder
    } -result {2 1}
}

# A garbled store of the pfet beside a good store of the nfet: the nfet's is
# reused, the pfet's is reported and swept again, here by the stand-in.
test lsweep-store-garbled-command {a garbled store is reported and swept again} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $here cases lsweep missing]:$env(PATH)
    set folder [file join [temporaryDirectory] lsweep-garbled-store]
    file delete -force $folder
    file mkdir $folder
    set label [file join $folder tt-27C-1.8V-w1.0-n100-s1]
    file copy [file join $store tt-27C-1.8V-w1.0-n100-s1] $label
    foreach run [glob -nocomplain -directory $label run-*] {
        file delete -force $run
    }
    set channel [open [file join $label pfet_01v8.sweep] w]
    puts $channel "row 0.15 0.5"
    close $channel
} -body {
    lassign [dose lsweep -dev pfet_01v8 -folder $folder] status output
    list $status [lmap line [concat [lines $output "sweep of "] [lines $output "stored sweep"]] {
        join [lrange [split $line] 0 3]
    }] \
        [string match "*stored sweep of pfet_01v8 in * is garbled (line 1: \"row 0.15 0.5\"), so it is swept again*" $output] \
        [string match "*running 10 ngspice processes*pfet_01v8/nominal: missing vth_0*" $output]
} -cleanup {
    set env(PATH) $saved
    file delete -force $folder
} -result {2 {{sweep of nfet_01v8 reused} {stored sweep of pfet_01v8}} 1 1}

# BSIM's own vth at 2 um, where the current criterion and the model agree
# best, as the second estimate
foreach {device run} [list nfet_01v8 $nfet_run pfet_01v8 $pfet_run] {
    test lsweep-bsim-$device "$device Vth at 2 um is within 15 % of BSIM's vth" -body {
        set row [lindex [rows [lindex $run 1] $device] end]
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
        set sigma [lindex [rows [lindex $run 1] $device] end 2]
        expr {abs($sigma - $expected) <= 0.15 * $expected}
    } -result 1
}

test lsweep-sigma-falls {sigma falls from 0.15 to 2 um, as 1/sqrt(L) would} -body {
    set rows [rows [lindex $nfet_run 1] nfet_01v8]
    set first [lindex $rows 0 2]
    set last [lindex $rows end 2]
    expr {$first > 2.5 * $last && $first < 6 * $last}
} -result 1

file delete -force $store $store_folder
cleanupTests

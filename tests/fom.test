# Figure-of-merit tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require dose::fom
package require dose::fanout

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

# Two designs with unequal nPWR and nDLY, so that exchanged weights give
# other numbers. By hand, on the base SNM 0.5 V, power 1 uW, delay 100 ps
# and PDP 2e-16 J:
#   first   nSNM 1.0   nPWR 2  nDLY 1  nPDP 1.0   FoM1 1.3  FoM2 1.5  FoM3 1.1  FoM4 1.0
#   second  nSNM 1.25  nPWR 1  nDLY 3  nPDP 1.5   FoM1 1.7  FoM2 1.3  FoM3 2.1  FoM4 1.4
set first {switching 1 reason {} snm 0.5 power 2e-6 delay 1e-10}
set second {switching 1 reason {} snm 0.4 power 1e-6 delay 3e-10}
set hand {
    first  {nsnm 1.0 npwr 2.0 ndly 1.0 npdp 1.0 fom1 1.3 fom2 1.5 fom3 1.1 fom4 1.0}
    second {nsnm 1.25 npwr 1.0 ndly 3.0 npdp 1.5 fom1 1.7 fom2 1.3 fom3 2.1 fom4 1.4}
}

proc matches {figures expected} {
    set wrong {}
    dict for {name values} $expected {
        dict for {key value} $values {
            set got [dict get $figures designs $name $key]
            if {![near $got $value]} {
                lappend wrong "$name $key $got, expected $value"
            }
        }
    }
    return $wrong
}

test fom-hand {FoM1 to FoM4 of two designs equal the hand calculation} -body {
    matches [dose::fom::figures [dict create first $first second $second]] $hand
} -result {}

test fom-base-order {the base of unequal designs is the same in both orders} -body {
    set one [dose::fom::base [dict create first $first second $second]]
    set two [dose::fom::base [dict create second $second first $first]]
    list [expr {$one eq $two}] [near [dict get $one snm] 0.5] [near [dict get $one power] 1e-6] \
        [near [dict get $one delay] 1e-10] [near [dict get $one pdp] 2e-16]
} -result {1 1 1 1 1}

test fom-hand-reversed {the figures do not depend on the order of the designs} -body {
    matches [dose::fom::figures [dict create second $second first $first]] $hand
} -result {}

test fom-not-switching {a design that does not switch is left out of the base and gets no figures} -body {
    set stuck {switching 0 reason {the output reaches 0.95 V} snm 1.5 power 1e-9 delay 1e-12}
    set figures [dose::fom::figures [dict create first $first stuck $stuck second $second]]
    list [matches $figures $hand] [dict get $figures designs stuck] [near [dict get $figures base snm] 0.5]
} -result {{} {} 1}

test fom-none-switches {a point at which no design switches has no base and no figures} -body {
    set figures [dose::fom::figures {
        a {switching 0 reason {VTC: never crosses VDD/2}}
        b {switching 0 reason {fan-out of four: the output reaches 0.1 V}}
    }]
    list [dict get $figures base] [dict get $figures designs]
} -result {{} {a {} b {}}}

test fom-given-base {a given base is kept, as size fixes it at the start of a run} -body {
    set base {snm 1.0 power 1e-6 delay 1e-10 pdp 1e-16}
    set figures [dose::fom::figures [dict create first $first] $base]
    lmap key {nsnm npwr ndly npdp fom1} {format %.3f [dict get $figures designs first $key]}
} -result {2.000 2.000 1.000 2.000 1.700}

# garbled designs
foreach {name design} {
    no-power     {switching 1 reason {} snm 0.5 delay 1e-10}
    text-power   {switching 1 reason {} snm 0.5 power high delay 1e-10}
    zero-snm     {switching 1 reason {} snm 0 power 1e-6 delay 1e-10}
    negative     {switching 1 reason {} snm 0.5 power 1e-6 delay -1e-10}
    infinite     {switching 1 reason {} snm 0.5 power Inf delay 1e-10}
    flag         {switching yes reason {} snm 0.5 power 1e-6 delay 1e-10}
    no-reason    {switching 0 reason {}}
    no-flag      {reason {} snm 0.5 power 1e-6 delay 1e-10}
} {
    test fom-garbled-$name "a garbled design ($name) fails with a message" -body {
        list [catch {dose::fom::figures [dict create first $first odd $design]} message] \
            [string match "fom: *design odd*" $message]
    } -result {1 1}
}

test fom-empty {a family without designs fails} -body {
    list [catch {dose::fom::figures {}} message] $message
} -result {1 {fom: the family has no designs}}

# worst point over -corners
set low [dose::fom::figures [dict create first $first second $second]]
# at ss:125 the first design has nSNM 0.4/0.25 = 1.6, so FoM1 = 0.64 + 0.6 + 0.3 = 1.54
set high [dose::fom::figures [dict create first {switching 1 reason {} snm 0.25 power 2e-6 delay 1e-10} \
    second $second]]
set none [dose::fom::figures [dict create first {switching 0 reason {stuck}} second $second]]

test fom-worst-order {the worst point of unequal figures is found in both orders} -body {
    set one [dose::fom::worst [list tt:27 $low ss:125 $high]]
    set two [dose::fom::worst [list ss:125 $high tt:27 $low]]
    list [lindex [dict get $one first fom1] 1] [lindex [dict get $two first fom1] 1] \
        [format %.3f [lindex [dict get $one first fom1] 0]] [format %.3f [lindex [dict get $two first fom1] 0]]
} -result {ss:125 ss:125 1.540 1.540}

test fom-worst-second {each design keeps its own worst point} -body {
    set one [dose::fom::worst [list tt:27 $low ss:125 $high]]
    lassign [dict get $one second fom3] value label
    list [format %.3f $value] $label
} -result {2.100 tt:27}

test fom-worst-stuck {a point at which a design does not switch is its worst, in both orders} -body {
    set one [dose::fom::worst [list tt:27 $low ss:125 $none]]
    set two [dose::fom::worst [list ss:125 $none tt:27 $low]]
    list [dict get $one first fom2] [dict get $two first fom2]
} -result {{{} ss:125} {{} ss:125}}

test fom-worst-garbled {points that hold other designs, or an odd list, fail} -body {
    set other [dose::fom::figures [dict create third $first]]
    list [catch {dose::fom::worst [list tt:27 $low ss:125 $other]} message] [string match "fom: point ss:125 holds*" $message] \
        [catch {dose::fom::worst [list tt:27]}] [catch {dose::fom::worst {}}]
} -result {1 1 1 1}

# period rule
foreach {name delays expected} {
    exact-2ns     {1e-10}               2e-9
    above-2ns     {1.000001e-10}        5e-9
    rounds-to-10  {2.6e-10 1e-10}       1e-8
    slowest-last  {1e-10 2.6e-10}       1e-8
    exact-1ms     {5e-5}                1e-3
    past-1ms      {6e-5}                2e-3
    past-10ms     {7e-4}                2e-2
    exact-5ms     {2.5e-4}              5e-3
} {
    test fom-period-$name "the period of delays $delays is $expected s" -body {
        set got [dose::fanout::period $delays]
        expr {abs($got - $expected) <= 1e-12 * $expected}
    } -result 1
}

foreach {name delays} {empty {} zero {0} negative {-1e-9} text {slow}} {
    test fom-period-$name "a $name delay list fails" -body {
        catch {dose::fanout::period $delays}
    } -result 1
}

cleanupTests

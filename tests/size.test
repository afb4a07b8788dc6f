# Sizing loop tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases size]
lappend auto_path [file join $root tcl]
package require dose::size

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

# A synthetic run: the score is a command of the widths, and rows are
# figures of the widths too. Every task is answered at once.
proc synthetic {score {figures {}}} {
    return [list apply {{score figures tasks} {
        lmap task $tasks {
            lassign $task kind widths
            if {$kind eq "score"} {
                set value [{*}$score $widths]
                if {$value eq "reject"} {
                    dict create status rejected reason "planted rejection"
                } else {
                    dict create status ok score $value
                }
            } else {
                set values {}
                if {$figures ne {}} {
                    set values [{*}$figures $widths]
                }
                dict create status ok values $values
            }
        }
    }} $score $figures]
}

proc quiet {line} {
    lappend ::log $line
}

proc settings {start score {rows {}} {values {}} {passes 48} {floors {}}} {
    set groups {}
    foreach {name width} $start {
        set floor 0.36
        if {[dict exists $floors $name]} {
            set floor [dict get $floors $name]
        }
        lappend groups [dict create name $name l 0.15 floor $floor]
    }
    dict create groups $groups start $start score $score rows $rows values $values \
        first 0.16 last 0.005 passes $passes
}

# A bowl whose least point on the 0.005 um grid is a 0.615, b 0.73
proc bowl {widths} {
    dict with widths {}
    expr {($a - 0.615) ** 2 + 2 * ($b - 0.73) ** 2}
}

test size-bowl {the descent reaches a synthetic score's least point on the grid and converges} -body {
    set ::log {}
    set start {a 1.0 b 1.0}
    set outcome [dose::size::descend [settings $start [bowl $start]] [synthetic bowl] quiet]
    list [dict get $outcome widths] [dict get $outcome converged] [format %.3f [dict get $outcome step]]
} -result {{a 0.615 b 0.73} 1 0.005}

# Separable: a and b both improve alone, and more together
test size-combined {a pass accepts the combined move when it scores better than the best single move} -body {
    set ::log {}
    set start {a 1.0 b 1.0}
    set outcome [dose::size::descend [settings $start [bowl $start]] [synthetic bowl] quiet]
    lindex [dict get $outcome history] 0 2
} -result {combined a -0.160, b -0.160}

# Coupled: a and b each help alone and hurt together
proc coupled {widths} {
    set table {
        {a 1.0 b 1.0} 1.0
        {a 1.16 b 1.0} 0.5
        {a 1.0 b 1.16} 0.6
        {a 1.16 b 1.16} 0.9
    }
    set key [list a [dict get $widths a] b [dict get $widths b]]
    foreach {entry value} $table {
        if {abs([dict get $entry a] - [dict get $key a]) < 1e-9 && abs([dict get $entry b] - [dict get $key b]) < 1e-9} {
            return $value
        }
    }
    return 2.0
}

test size-single {a pass accepts the best single move when it scores better than the combined move} -body {
    set ::log {}
    set start {a 1.0 b 1.0}
    set outcome [dose::size::descend [settings $start 1.0] [synthetic coupled] quiet]
    list [lindex [dict get $outcome history] 0 2] \
        [lsearch -inline -glob $::log "  combined a +0.160, b +0.160: score 0.9*"]
} -result {{a +0.160} {  combined a +0.160, b +0.160: score 0.900000}}

test size-halve {a pass without gain halves the step, and a pass at 0.005 um without gain converges} -body {
    set ::log {}
    set start {a 0.615 b 0.73}
    set outcome [dose::size::descend [settings $start [bowl $start]] [synthetic bowl] quiet]
    list [dict get $outcome passes] [dict get $outcome converged] [dict get $outcome history] \
        [lmap line [lsearch -all -inline -glob $::log "pass *"] {lindex $line 3}]
} -result {6 1 {} {0.160 0.080 0.040 0.020 0.010 0.005}}

proc endless {widths} {
    expr {-[dict get $widths a]}
}

test size-cap {a run that reaches its cap of passes is reported as not converged, with its step} -body {
    set ::log {}
    set start {a 1.0}
    set outcome [dose::size::descend [settings $start -1.0 {} {} 3] [synthetic endless] quiet]
    list [dict get $outcome converged] [dict get $outcome passes] [format %.3f [dict get $outcome step]] \
        [lindex $::log end]
} -result {0 3 0.160 {not converged: the cap of 3 passes was reached at step 0.160 um}}

test size-floor {a move under its group's floor is not tried and is logged with its reason} -body {
    set ::log {}
    set start {a 0.42}
    set tried {}
    proc counting {widths} {
        lappend ::tried [dict get $widths a]
        bowl [dict merge {b 0.73} $widths]
    }
    set outcome [dose::size::descend [settings $start 1.0 {} {} 1 {a 0.36}] [synthetic counting] quiet]
    list $::tried [lsearch -inline -glob $::log "*rejected a -0.160*"]
} -result {0.58 {  rejected a -0.160: 0.260 um is under the floor of 0.36 um}}

test size-rejected {a candidate that its run rejects is logged with the reason and never accepted} -body {
    set ::log {}
    set start {a 1.0}
    proc refusing {widths} {
        if {abs([dict get $widths a] - 0.84) < 1e-9} {
            return reject
        }
        bowl [dict merge {b 0.73} $widths]
    }
    set outcome [dose::size::descend [settings $start 0.0 {} {} 1] [synthetic refusing] quiet]
    list [dict get $outcome widths] [lsearch -inline -glob $::log "*rejected a -0.160*"]
} -result {{a 1.0} {  rejected a -0.160: planted rejection}}

# Rows: hysteresis is 10 + 10 b, floor 10, sigma 1, so the line is 13 at
# the start's widths and b must stay at 0.3 or more
proc hysteresis {widths} {
    dict create hysteresis/tt [expr {10.0 + 10.0 * [dict get $widths b]}]
}
proc downhill {widths} {
    expr {[dict get $widths a] + [dict get $widths b]}
}

test size-row-broken {a candidate that improves the score but falls under a row's line that the current design reaches is rejected} -body {
    set ::log {}
    set start {a 0.5 b 0.42}
    set rows {hysteresis/tt {10 1.0 0.0}}
    set outcome [dose::size::descend [settings $start 0.92 $rows [hysteresis $start] 1 {a 0.1 b 0.1}] \
        [synthetic downhill hysteresis] quiet]
    list [dict get $outcome widths] [lsearch -inline -glob $::log "*rejected b -0.160*"]
} -result {{a 0.34 b 0.42} {  rejected b -0.160: row hysteresis/tt: 12.60 under its line 13.81}}

test size-row-line {a move just under a row's line is rejected and one on the line is accepted} -body {
    set result {}
    set rows {hysteresis/tt {10 1.0 0.0}}
    set current [dict create values {hysteresis/tt 14.0} scale 1.0]
    foreach value {12.999 13.0} {
        lappend result [lindex [dose::size::holds $rows $current [dict create values [list hysteresis/tt $value] scale 1.0]] 0]
    }
    set result
} -result {0 1}

test size-row-between {a start between its floor and its line is never made worse on that row} -body {
    set rows {snm/ff {15 3.0 0.0}}
    set current [dict create values {snm/ff 20.0} scale 1.0]
    list \
        [dose::size::holds $rows $current [dict create values {snm/ff 19.99} scale 1.0]] \
        [lindex [dose::size::holds $rows $current [dict create values {snm/ff 20.0} scale 1.0]] 0] \
        [lindex [dose::size::holds $rows $current [dict create values {snm/ff 23.0} scale 1.0]] 0]
} -result {{0 {row snm/ff: margin -4.01 under the current design's -4.00 (19.99 against its line 24.00)}} 1 1}

test size-row-between-run {the descent keeps a start that misses its line from getting worse on the row} -body {
    set ::log {}
    set start {a 0.5 b 0.42}
    set rows {hysteresis/tt {10 1.0 0.0}}
    proc sloping {widths} {
        dict create hysteresis/tt [expr {11.0 + 2.0 * ([dict get $widths b] - 0.42) - 0.5 * ([dict get $widths a] - 0.5)}]
    }
    set outcome [dose::size::descend [settings $start 0.92 $rows [sloping $start] 1 {a 0.1 b 0.1}] \
        [synthetic downhill sloping] quiet]
    list [dict get $outcome widths] [expr {[dict get [sloping [dict get $outcome widths]] hysteresis/tt] >= 11.0}] \
        [lsearch -inline -glob $::log "*rejected b -0.160*"]
} -result {{a 0.5 b 0.42} 1 {  rejected b -0.160: row hysteresis/tt: margin -3.13 under the current design's -2.00 (10.68 against its line 13.81)}}

test size-row-margin-run {the descent accepts a shrink on a missed row only where the nominal value rises by the growth of its three sigmas} -body {
    set ::log {}
    set start {a 0.5 b 0.42}
    set rows {hysteresis/tt {10 1.0 0.0}}
    proc paying {widths} {
        dict create hysteresis/tt [expr {11.0 - 5.0 * ([dict get $widths a] - 0.5)}]
    }
    set settings [settings $start 0.92 $rows [paying $start] 1 {a 0.1 b 0.42}]
    set outcome [dose::size::descend $settings [synthetic downhill paying] quiet]
    set widths [dict get $outcome widths]
    set scale [dose::size::scale [dict get $settings groups] $start $widths]
    set margin [expr {[dict get [paying $widths] hysteresis/tt] - [dose::size::line 10 1.0 $scale 0.0]}]
    list [expr {[dict get $widths a] < 0.5}] [expr {$margin >= -2.0}] [format %.2f $margin]
} -result {1 1 -1.84}

test size-row-margin {on a row that the current design misses, an equal nominal value at a larger sigma scale is rejected, and one that pays for the larger sigma is accepted} -body {
    set rows {hysteresis/ss {10 1.8 0.0}}
    set current [dict create values {hysteresis/ss 15.39} scale 1.0]
    list \
        [dose::size::holds $rows $current [dict create values {hysteresis/ss 15.39} scale 1.1]] \
        [lindex [dose::size::holds $rows $current [dict create values {hysteresis/ss 15.93} scale 1.1]] 0] \
        [lindex [dose::size::holds $rows $current [dict create values {hysteresis/ss 15.92} scale 1.1]] 0] \
        [lindex [dose::size::holds $rows $current [dict create values {hysteresis/ss 15.39} scale 1.0]] 0]
} -result {{0 {row hysteresis/ss: margin -0.55 under the current design's -0.01 (15.39 against its line 15.94)}} 1 0 1}

test size-line-offset {a row's line adds the start's nominal less its sample mean, for a mean under and a mean over the nominal value} -body {
    set result {}
    foreach {nominal mean} {15.4 14.9 15.4 15.9} {
        set rows [list hysteresis/ss [list 10 1.0 [expr {$nominal - $mean}]]]
        set current [dict create values [list hysteresis/ss 20.0] scale 1.0]
        set line [dose::size::line 10 1.0 1.0 [expr {$nominal - $mean}]]
        lappend result [format %.2f $line]
        foreach value [list [expr {$line - 0.01}] $line] {
            lappend result [lindex [dose::size::holds $rows $current [dict create values [list hysteresis/ss $value] scale 1.0]] 0]
        }
    }
    set result
} -result {13.50 0 1 12.50 0 1}

test size-rows-report {the row table's line takes the nominal less the mean, and a row under it is a miss} -body {
    set rowpoints [list [dict create row dose_x_hysteresis corner ss process ss temp 125 vdd 1.6 figure hysteresis floor 10]]
    set samples {ss@1.6 {figures {hysteresis {mean 14.0 sigma 1.5 least 11.0}}}}
    set over {ss@1.6 {figures {hysteresis {mean 15.5 sigma 1.5 least 11.0}}}}
    list [lrange [dose::size::Rows $rowpoints {dose_x_hysteresis/ss 15.0} $samples 1.0 start] 2 end] \
        [lrange [dose::size::Rows $rowpoints {dose_x_hysteresis/ss 15.0} $over 1.0 start] 2 end]
} -result {{{  dose_x_hysteresis            ss      10    15.00  14.00   1.50  15.50} {miss: the start misses dose_x_hysteresis at ss: nominal 15.00, sigma 1.50, line 15.50, short by 0.500}} {{  dose_x_hysteresis            ss      10    15.00  15.50   1.50  14.00}}}

test size-scale {sigma scales with the root of the W x L ratio of the group that shrank most} -body {
    set groups [list [dict create name stack_n l 0.15] [dict create name stack_p l 0.165]]
    set start {stack_n 0.74 stack_p 1.12}
    list \
        [format %.4f [dose::size::scale $groups $start {stack_n 0.37 stack_p 1.12}]] \
        [format %.4f [dose::size::scale $groups $start {stack_n 0.74 stack_p 0.42}]] \
        [format %.4f [dose::size::scale $groups $start {stack_n 0.37 stack_p 0.42}]] \
        [format %.4f [dose::size::scale $groups $start {stack_n 1.48 stack_p 1.12}]] \
        [format %.2f [dose::size::line 10 1.6 [dose::size::scale $groups $start {stack_n 0.37 stack_p 1.12}] 0.0]]
} -result {1.4142 1.6330 1.6330 1.0000 16.79}

test size-best {equal scores keep the first candidate in either order, and unequal ones the lower} -body {
    set one {label one score 1.0}
    set two {label two score 1.0}
    set low {label low score 0.9}
    list \
        [dict get [dose::size::best [list $one $two]] label] \
        [dict get [dose::size::best [list $two $one]] label] \
        [dict get [dose::size::best [list $one $low]] label] \
        [dict get [dose::size::best [list $low $one]] label] \
        [dose::size::best {}]
} -result {one two low low {}}

test size-worst-point {the worst point is the largest figure of merit, in either order} -body {
    list \
        [dose::size::worst {tt:27 {fom 1.2} ss:125 {fom 1.5}}] \
        [dose::size::worst {ss:125 {fom 1.5} tt:27 {fom 1.2}}] \
        [catch {dose::size::worst {tt:27 {fom nan}}}] \
        [catch {dose::size::worst {}}]
} -result {1.5 1.5 1 1}

# sizing_not_worse: planted worst figures of a start and a result
test size-not-worse {a result that scores worse than its start on the common base is a miss, and a better one is not} -body {
    set worse {dose_x_start {fom1 {1.50 tt:27}} dose_x_sized {fom1 {1.60 ss:125}}}
    set better {dose_x_start {fom1 {1.60 ss:125}} dose_x_sized {fom1 {1.50 tt:27}}}
    set still {dose_x_start {fom1 {1.50 tt:27}} dose_x_sized {fom1 {{} ss:125}}}
    list [dose::size::compare $worse dose_x fom1] [dose::size::compare $better dose_x fom1] \
        [dose::size::compare $still dose_x fom1]
} -result {{the sized result scores worse than its start on the common base: FoM1 1.6000 at ss:125 against 1.5000 at tt:27} {} {the sized result does not switch at ss:125 on the common base}}

# The pair of the report tests: quick has nPWR 3 and nDLY 1, frugal nPWR 1
# and nDLY 3, at equal SNM, so FoM2 prefers frugal and FoM3 quick
proc pair {start sized} {
    set designs {}
    foreach {name power delay} [list dose_x_start {*}$start dose_x_sized {*}$sized] {
        dict set designs $name [dict create switching 1 reason {} snm 0.5 power $power delay $delay]
    }
    dose::fom::figures $designs
}

test size-ranks-as-report {size judges start and result of a planted pair as report ranks them, in both orders} -body {
    set quick {3e-6 1e-10}
    set frugal {1e-6 3e-10}
    set result {}
    foreach {start sized} [list $quick $frugal $frugal $quick] {
        set figures [pair $start $sized]
        foreach fom {fom2 fom3} {
            set miss [dose::size::compare [dose::fom::worst [list tt:27 $figures]] dose_x $fom]
            set first [lindex [dose::report::ranking $figures $fom] 0]
            lappend result [expr {$miss eq {} ? "sized" : "start"}] [string range $first 7 end]
        }
    }
    set result
} -result {sized sized start start start start sized sized}

test size-limits {the locked limits give every row point of a cell, and no stretch row} -body {
    set rows [dose::size::rows [dose::size::limits [file join $root signoff dose.limits.toml]] dose_stinv_1]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row row}]] \
        [lmap row $rows {dose::size::bench_key $row}]
} -result {9 {dose_stinv_1_hysteresis dose_stinv_1_snm dose_stinv_1_snm_0v4} {tt@1.8 ss@1.6 ff@1.95 tt@1.8 ss@1.6 ff@1.95 tt@0.4 ss@0.4 ff@0.4}}

test size-limits-refused {a missing or garbled limits file and a row with a maximum are refused} -body {
    list \
        [catch {dose::size::limits [file join $cases missing.toml]} message] $message \
        [catch {dose::size::limits [file join $cases garbled.toml]} message] $message \
        [catch {dose::size::rows [dose::size::limits [file join $cases max.toml]] dose_stinv_1} message] $message
} -match glob -result {1 {*does not exist} 1 {*line 7: cannot read "this line has no equals sign"} 1 {*not a lone minimum*}}

test size-limits-nominal {the row reader takes the nominal rows at their own corners and leaves the rows over mismatch samples to signoff} -body {
    set limits [dose::size::limits [file join $cases sampled.toml]]
    list [lmap row [dose::size::rows $limits dose_stinv_1] {dose::size::key $row}] \
        [dose::size::sampled $limits dose_stinv_1] [dose::size::sampled $limits dose_stnand2_1]
} -result {{dose_stinv_1_snm/tt dose_stinv_1_snm/ss dose_stinv_1_hysteresis/ss} dose_stinv_1_hysteresis_3sigma {}}

# signoff sim's printed rows and values.csv
set judge [file join $cases judge]
set names {dose_stinv_1_hysteresis_3sigma dose_stinv_1_snm_0v4_3sigma}

test size-verdicts {each sampled row's status and worst figure come from signoff's line, and each point's pair from values.csv in either order} -body {
    set verdicts [dose::size::verdicts [dose::spice::Slurp [file join $judge output.txt]] \
        [dose::spice::Slurp [file join $judge values.csv]] $names]
    set row [dict get $verdicts dose_stinv_1_snm_0v4_3sigma]
    set ff [dict get $row points {ff vdd=0.4, 3sigma of 3 samples}]
    list [dict keys $verdicts] [dict get $row status] [dict get $row worst] [dict get $row at] \
        [dict get $ff low] [dict get $ff high] [format %.3f [dose::size::Mean $ff]] [format %.3f [dose::size::Sigma $ff]] \
        [dict get $verdicts dose_stinv_1_hysteresis_3sigma points {ss, 3sigma of 3 samples} low]
} -result {{dose_stinv_1_hysteresis_3sigma dose_stinv_1_snm_0v4_3sigma} missed 14.5 {ff vdd=0.4, 3sigma of 3 samples} 14.5 38.5 26.500 4.000 17.36985}

test size-judge-status {signoff sim's non-zero exit is read as figures when a row was missed, and fails otherwise} -body {
    set missed [dose::spice::Slurp [file join $judge output.txt]]
    set met [dose::spice::Slurp [file join $judge lineless.txt]]
    list [dose::size::failed 0 $met] [dose::size::failed 1 $missed] [dose::size::failed 1 $met] \
        [dose::size::failed 2 "Traceback (most recent call last):\nKeyError: 'bench'"]
} -result {{} {} {row dose_stinv_1_hysteresis, met: 19.39 % of VDD (at least 10) at ss / row dose_stinv_1_hysteresis_3sigma, met: 17.36985 % of VDD (at least 10) at ss, 3sigma of 3 samples; 2 values from 17.37 to 18.71 / Not a sign-off. Extracted netlists; runs in build/judge/spec} {Traceback (most recent call last): / KeyError: 'bench'}}

test size-verdicts-miss {a row that signoff did not meet is a miss of the result with its figures} -body {
    set verdicts [dose::size::verdicts [dose::spice::Slurp [file join $judge output.txt]] \
        [dose::spice::Slurp [file join $judge values.csv]] $names]
    lindex [dose::size::Verdicts $verdicts result] 1
} -result {{the result misses dose_stinv_1_snm_0v4_3sigma: mean less three sigmas 14.5 % at ff vdd=0.4, 3sigma of 3 samples against at least 15 %}}

foreach {name output values message} {
    lineless lineless.txt values.csv {size: signoff sim printed no line for row dose_stinv_1_snm_0v4_3sigma}
    one output.txt one.csv {size: values.csv holds 1 figures of dose_stinv_1_snm_0v4_3sigma at ss vdd=0.4, 3sigma of 3 samples, expected mean less and plus the margin}
    garbled output.txt garbled.csv {size: values.csv row 2: "nan" is not a number}
    missing output.txt missing.csv {size: signoff sim wrote no values.csv}
} {
    test size-verdicts-$name "a sim output or values.csv that lacks a figure ($name) fails" -body {
        set text {}
        if {[file isfile [file join $judge $values]]} {
            set text [dose::spice::Slurp [file join $judge $values]]
        }
        list [catch {dose::size::verdicts [dose::spice::Slurp [file join $judge $output]] $text $names} message] $message
    } -result [list 1 $message]
}

# the row figures of one point against the bench's own, at 0.4 V, where
# a figure taken times VDD instead of over it is 6.25 times too small
test size-nominal-percent {one point's nominal row values are the VTC bench's snm_pct and hysteresis_pct for the same netlist} -body {
    set netlist [file join $root cdl dose_stinv_1.cdl]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set folder [file join [temporaryDirectory] size-nominal]
    set rows [list \
        [dict create row dose_stinv_1_snm_0v4 corner ss process ss temp 125 vdd 0.4 figure snm floor 15] \
        [dict create row dose_stinv_1_hysteresis corner ss process ss temp 125 vdd 0.4 figure hysteresis floor 10]]
    set context [dict create benches {ss@0.4 {process ss temp 125 vdd 0.4}} rows $rows]
    set result [dose::size::nominal dose_stinv_1 $netlist $table $context $folder]
    lassign [dose bench -cell dose_stinv_1 -netlist $netlist -corner ss -temp 125 -vdd 0.4 \
        -folder [file join $folder bench]] status output
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(snm_pct|hysteresis_pct) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set snm [dict get $result values dose_stinv_1_snm_0v4/ss]
    set hysteresis [dict get $result values dose_stinv_1_hysteresis/ss]
    puts "  snm $snm against [dict get $printed snm_pct], hysteresis $hysteresis against [dict get $printed hysteresis_pct] % of VDD"
    list [dict get $result status] $status [expr {abs($snm - [dict get $printed snm_pct]) <= 0.006}] \
        [expr {abs($hysteresis - [dict get $printed hysteresis_pct]) <= 0.006}]
} -cleanup {
    file delete -force $folder
} -result {ok 0 1 1}

test size-samples-percent {one point's sample row values are the mismatch bench's figures in % of VDD, from a second run with the same seed} -body {
    set netlist [file join $root cdl dose_stinv_1.cdl]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set folder [file join [temporaryDirectory] size-samples]
    set context [dict create benches {ss@0.4 {process ss temp 125 vdd 0.4}} samples 3 seed 5]
    set result [dose::size::samples dose_stinv_1 $netlist $table $context ss@0.4 1 [file join $folder size]]
    set vectors [dose::bench::vectors $table]
    set volts [dose::mismatch::figures dose_stinv_1 $netlist $vectors ss 125 0.4 1 3 5 [file join $folder second]]
    set checks {}
    foreach figure {hysteresis snm} {
        foreach statistic {mean sigma least} {
            set percent [dict get $result figures $figure $statistic]
            set hand [expr {100.0 * [dict get $volts $figure $statistic] / 0.4}]
            lappend checks [expr {abs($percent - $hand) <= 1e-9 * abs($hand)}]
        }
    }
    puts "  snm mean [format %.3f [dict get $result figures snm mean]] % of VDD, [format %.2f [expr {1000 * [dict get $volts snm mean]}]] mV"
    list [dict get $result status] $checks
} -cleanup {
    file delete -force $folder
} -result {ok {1 1 1 1 1 1}}

test size-judge {the start of dose_stinv_1 is judged by signoff sim on a one-cell configuration, and the command's figures are read back} -body {
    set folder [file join $root build test size judge]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    dose::size::prepare $folder dose_stinv_1 [dict get $table widths]
    set reason [dose::size::build $folder dose_stinv_1]
    set limits [dose::size::limits [file join $root signoff dose.limits.toml]]
    set names [dose::size::sampled $limits dose_stinv_1]
    set verdicts [dose::size::judge $folder dose_stinv_1 signoff/dose.limits.toml $names 3]
    set checks {}
    dict for {name verdict} $verdicts {
        set lows [lmap pair [dict values [dict get $verdict points]] {dict get $pair low}]
        set least [tcl::mathfunc::min {*}$lows]
        puts "  $name: [dict get $verdict status], [dict get $verdict worst] at [dict get $verdict at]"
        lappend checks [expr {[dict get $verdict status] in {met missed}}] \
            [expr {abs([dict get $verdict worst] - $least) <= 1e-4 * abs($least)}]
    }
    list $reason $names [dict keys $verdicts] $checks \
        [dict size [dict get $verdicts dose_stinv_1_snm_0v4_3sigma points]] \
        [file isfile [file join $folder signoff judge.toml]]
} -cleanup {
    file delete -force $folder
} -result {{} {dose_stinv_1_hysteresis_3sigma dose_stinv_1_snm_0v4_3sigma} {dose_stinv_1_hysteresis_3sigma dose_stinv_1_snm_0v4_3sigma} {1 1 1 1} 2 1}

test size-refuses-2 {size refuses a _2 cell with exit status 2} -body {
    dose size -cell dose_stbuf_2
} -match glob -result {2 {size: dose_stbuf_2 is a _2 cell*}}

test size-options {size refuses a bad option with exit status 2} -body {
    list [lindex [dose size -cell dose_stinv_1 -fom fom9] 0] [lindex [dose size -cell dose_stinv_1 -corners tt] 0] \
        [lindex [dose size -cell dose_stinv_1 -passes 0] 0]
} -result {2 2 2}

# A context of one point with a planted base, for candidates
proc context {} {
    dict create cell dose_stinv_1 fom fom1 samples 2 seed 1 \
        points [list [dict create label tt:27 corner tt temp 27 vdd 1.8 period 1e-8 \
            base {snm 1.0 power 1e-5 delay 1e-10 pdp 1e-15}]]
}

test size-nokit {a candidate whose simulation fails is rejected with the reason} -body {
    set folder [file join $root build test size nokit]
    file delete -force $folder
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set result [dose::size::score dose_stinv_1 [file join $cases dose_stinv_1_nokit.spice] $table [context] $folder]
    list [dict get $result status] [string match "simulation failed at tt:27:*nokit_fet*" [dict get $result reason]]
} -result {rejected 1}

test size-sites {a candidate that needs more sites than its table allows is rejected with the reason} -body {
    set folder [file join $root build test size sites]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set widths [dict get $table widths]
    dict set widths stack_p 2.0
    dict set widths stack_n 1.5
    dose::size::prepare $folder dose_stinv_1 $widths
    dose::size::build $folder dose_stinv_1
} -match glob -result {more sites than the table allows: * sites (* um) against 6}

# One real evaluation: the start of dose_stinv_1 drawn, extracted and scored
test size-evaluation {one evaluation of dose_stinv_1 draws its widths, and its score follows its figures} -body {
    set folder [file join $root build test size evaluation]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    dose::size::prepare $folder dose_stinv_1 [dict get $table widths]
    set contextfile [file join $folder context.tcl]
    dose::table::save $contextfile [context]\n
    exec [info nameofexecutable] [file join $root tcl candidate.tcl] $contextfile $folder score 2>@1
    set result [dose::spice::Slurp [file join $folder score.result]]
    set point [dict get $result points tt:27]
    set base [dict get [lindex [dict get [context] points] 0] base]
    set hand [expr {0.4 * [dict get $base snm] / [dict get $point snm] \
        + 0.3 * [dict get $point power] / [dict get $base power] \
        + 0.3 * [dict get $point delay] / [dict get $base delay]}]
    set netlist [dose::spice::Slurp [file join $folder build extracted dose_stinv_1.spice]]
    list [dict get $result status] [expr {abs([dict get $result score] - $hand) < 1e-9 * $hand}] \
        [regexp "w=[dict get $table widths stack_p] l=0.165" $netlist] \
        [regexp "w=[dict get $table widths stack_n] l=0.15" $netlist] \
        [expr {[dict get $point delay] > 200e-12 && [dict get $point delay] < 400e-12}] \
        [format %.2f [dict get $result area]]
} -result {ok 1 1 1 1 9.59}

cleanupTests

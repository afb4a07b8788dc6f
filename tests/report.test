# Report tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases report]
lappend auto_path [file join $root tcl]
package require dose::report

proc dose {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::root dose.tcl] report {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc has {lines pattern} {
    expr {[lsearch -glob $lines $pattern] >= 0}
}

# A measured record as dose::report::point gives it, from planted figures
proc record {name kind snm power delay {switching 1}} {
    set fanout [dict create switching $switching reason {} delay $delay rise $delay fall $delay power $power stage A]
    set vtc [dict create snm $snm hysteresis 0.1 switching 1 missing {} snm_vector A reason {}]
    set design [dict create switching $switching reason {} snm $snm power $power delay $delay]
    if {!$switching} {
        set fanout [dict create switching 0 reason {the output reaches 0.5 V}]
        set design [dict create switching 0 reason {fan-out of four: the output reaches 0.5 V}]
    }
    dict create name $name kind $kind devices {nfet_01v8 pfet_01v8} area 9.59 \
        fanout $fanout vtc $vtc design $design
}

proc planted {records} {
    set designs {}
    foreach record $records {
        dict set designs [dict get $record name] $record
    }
    set inputs [dict map {name record} $designs {dict get $record design}]
    dict create corner tt temp 27 vdd 1.8 latch 0 period 1e-8 designs $designs \
        figures [dose::fom::figures $inputs]
}

# The pair differs in nPWR and nDLY, so FoM2 and FoM3 rank it apart:
# quick has nPWR 3 and nDLY 1, frugal nPWR 1 and nDLY 3, at equal SNM.
# FoM2 is 2.0 for quick and 1.2 for frugal, FoM3 the other way round.
set quick [record quick dose 0.5 3e-6 1e-10]
set frugal [record frugal dose 0.5 1e-6 3e-10]

test report-ranking {the report ranks a planted pair as the FoM procedure does, in both orders} -body {
    set lines {}
    foreach order [list [list $quick $frugal] [list $frugal $quick]] {
        set result [planted $order]
        set printed [lsearch -all -inline -glob [dose::report::table $result] "ranking by *"]
        set figures [dict get $result figures]
        set expected [lmap fom {fom1 fom2 fom3 fom4} {
            set pairs [lmap {name values} [dict get $figures designs] {list $name [dict get $values $fom]}]
            set ordered [lmap pair [lsort -real -index 1 [lsort -index 0 $pairs]] {lindex $pair 0}]
            string cat "ranking by [string map {fom FoM} $fom]: " [join $ordered {, }]
        }]
        lappend lines [expr {$printed eq $expected}] [lindex $printed 1] [lindex $printed 2]
    }
    set lines
} -result {1 {ranking by FoM2: frugal, quick} {ranking by FoM3: quick, frugal} 1 {ranking by FoM2: frugal, quick} {ranking by FoM3: quick, frugal}}

test report-row {a row gives the figures and the normalised values} -body {
    set lines [dose::report::table [planted [list $quick $frugal]]]
    lsearch -inline -glob $lines "| quick *"
} -result {| quick | nfet_01v8, pfet_01v8 | 9.59 um2 | 500.0 mV | 27.78 | 100.0 mV | A | 100 ps | 3 uW | 300 aJ | 1.000 | 3.000 | 1.000 | 1.000 | 1.600 | 2.000 | 1.200 | 1.000 |}

test report-not-switching {a design that does not switch is named with its reason and has no figures} -body {
    set lines [dose::report::table [planted [list $quick [record stuck dose 0.9 1e-6 1e-10 0]]]]
    list [lsearch -inline -glob $lines "| stuck *"] [lsearch -inline -glob $lines "stuck does not switch*"] \
        [lsearch -inline -glob $lines "ranking by FoM1*"]
} -result {{| stuck | nfet_01v8, pfet_01v8 | 9.59 um2 | 900.0 mV | 50.00 | 100.0 mV | - | - | - | - | - | - | - | - | - | - | - | - |} {stuck does not switch: fan-out of four: the output reaches 0.5 V} {ranking by FoM1: quick}}

test report-none-switches {a point at which no design switches says so and ranks nothing} -body {
    set result [planted [list [record stuck dose 0.9 1e-6 1e-10 0]]]
    dict set result period {}
    set lines [dose::report::table $result]
    list [has $lines "period: none, because no design switches"] \
        [has $lines "No design switches at this point, so it has no figures of merit."] [has $lines "ranking by*"]
} -result {1 1 0}

test report-reference {an hs row says that its nfets are low-Vt} -body {
    set lines [dose::report::table [planted [list [record sky130_fd_sc_hs__inv_1 reference 0.6 1e-6 1e-10] $quick]]]
    has $lines "sky130_fd_sc_hs__inv_1 is the hs reference, and its nfets are low-Vt (nfet_01v8_lvt)."
} -result 1

# At ss:125 quick has nSNM 2, nPWR 3, nDLY 1 and nPDP 1, so FoM1 to FoM4
# are 2.0, 2.4, 1.6 and 1.4, against 1.6, 2.0, 1.2 and 1.0 at tt:27
test report-worst {the worst table names the point of each figure, in both orders} -body {
    set low [planted [list $quick $frugal]]
    set high [planted [list [record quick dose 0.25 3e-6 1e-10] $frugal]]
    set one [dose::report::worst [list tt:27 $low ss:125 $high]]
    set two [dose::report::worst [list ss:125 $high tt:27 $low]]
    list [lsearch -inline -glob $one "| quick *"] [lsearch -inline -glob $two "| quick *"]
} -result {{| quick | 2.000 | ss:125 | 2.400 | ss:125 | 1.600 | ss:125 | 1.400 | ss:125 |} {| quick | 2.000 | ss:125 | 2.400 | ss:125 | 1.600 | ss:125 | 1.400 | ss:125 |}}

test report-si {values print with an SI prefix} -body {
    list [dose::report::si 2.5e-10 s] [dose::report::si 1.2e-3 s] [dose::report::si 1.5e-5 W] [dose::report::si {} s]
} -result {{250 ps} {1.2 ms} {15 uW} -}

# latches: the least Qcrit of each design, whichever order its entries come in
proc latch_record {name kind entries} {
    set fanout [dict create switching 1 reason {} delay 2e-10 rise 2e-10 fall 2e-10 power 2e-5 stage D]
    dict create name $name kind $kind devices {nfet_01v8 pfet_01v8} area 30.37 fanout $fanout \
        design [dict create switching 1 reason {} power 2e-5 delay 2e-10] qcrit $entries
}

proc qcrit_entry {node value qcrit} {
    dict create node $node value $value holds $value qcrit $qcrit
}

test report-latch-qcrit {the Qcrit table gives each latch's least entry, in both orders, and never a number for the ends} -body {
    set high [qcrit_entry QI 1 5.0758e-14]
    set low [qcrit_entry M 0 2.3551e-14]
    set rows {}
    foreach order [list [list $high $low] [list $low $high]] {
        set designs [dict create \
            hs [latch_record hs reference [list [qcrit_entry a 0 above] [qcrit_entry a 1 above]]] \
            own [latch_record own dose $order] \
            leaky [latch_record leaky dose [list $high [qcrit_entry M 1 zero]]]]
        set lines [dose::report::table [dict create corner tt temp 27 vdd 1.8 latch 1 period 5e-9 designs $designs]]
        set start [lsearch -exact $lines "| design | Qcrit | node | stored |"]
        lappend rows [lsearch -all -inline -regexp [lrange $lines $start end] {^\| (hs|own|leaky) \|}]
    }
    lsort -unique $rows
} -result {{{| hs | above 1 pC | - | - |} {| own | 23.551 fC | M | 0 |} {| leaky | flips at 0 | M | 1 |}}}

test report-latch-storage {a latch whose table has no storage line is refused} -body {
    set table [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
    dict set table storage {}
    dose::report::latches [list [dict create name dose_dlxtp_st_1 kind dose netlist /nonexistent table $table]]
} -returnCodes error -result {report: cells/dose_dlxtp_st_1.tcl has no storage line, so dose_dlxtp_st_1 has no storage nodes to pulse}

# command line
test report-points {-corners gives each point in order} -body {
    dose::report::points {tt:27 ss:125} tt 27 {-corners {tt:27 ss:125}}
} -result {{tt 27} {ss 125}}

foreach {name arguments message} {
    both      {-cell dose_stinv_1 -corner ss -corners {tt:27 ss:125}} {report: -corner and -corners exclude each other}
    entry     {-cell dose_stinv_1 -corners {tt27}} {report: -corners entry tt27 is not CORNER:TEMP}
    corner    {-cell dose_stinv_1 -corners {nokit:27}} {report: unknown corner nokit in -corners, expected one of tt, ss, ff, sf, fs}
    twice     {-cell dose_stinv_1 -corners {tt:27 tt:27}} {report: -corners names tt:27 twice}
    temp      {-cell dose_stinv_1 -corners {tt:warm}} {report: temperature warm in -corners is not a number}
    cell      {-cell nokit_inv_1} {report: unknown cell nokit_inv_1, expected one of dose_dlxtp_dice_1, dose_dlxtp_st_1, dose_maj3_1, dose_stbuf_2, dose_stinv_1, dose_stnand2_1, dose_stnor2_1}
} {
    test report-usage-$name "a bad command line ($name) exits 2" -body {
        dose {*}$arguments
    } -result [list 2 $message]
}

test report-corners-shell {-corners split by a shell at its space still arrives as one value} -body {
    dose -cell dose_stinv_1 -corners "{tt:27" "ss:125}" -netlists /nonexistent
} -result {2 {report: netlist /nonexistent/dose_stinv_1.spice of dose_stinv_1 does not exist; make lib, or signoff extract writes it}}

test report-rejoin {words split inside braces are joined, and a brace left open fails} -body {
    set open "\{"
    set close "\}"
    list [dose::cli::rejoin [list -a ${open}b c$close d]] \
        [dose::cli::rejoin [list ${open}x ${open}y$close z$close]] \
        [dose::cli::rejoin [list ${open}single$close plain]] \
        [catch {dose::cli::rejoin [list ${open}open end]} message] \
        [expr {$message eq "dose: the value ${open}open end has no closing brace"}]
} -result {{-a {b c} d} {{x {y} z}} {single plain} 1 1}

test report-missing-netlist {a missing netlist exits 2 and names the command that writes it} -body {
    lassign [dose -cell dose_stinv_1 -netlists /nonexistent] status output
    list $status $output
} -result {2 {report: netlist /nonexistent/dose_stinv_1.spice of dose_stinv_1 does not exist; make lib, or signoff extract writes it}}

test report-missing-reference {a missing reference netlist exits 2 and names make references} -body {
    lassign [dose -cell dose_stinv_1 -references /nonexistent] status output
    list $status $output
} -result {2 {report: netlist /nonexistent/sky130_fd_sc_hs__inv_1.spice of sky130_fd_sc_hs__inv_1 does not exist; make references writes it}}

test report-other-cell {a netlist without the cell exits 2} -body {
    lassign [dose -cell dose_stinv_1 -netlists [file join $cases other]] status output
    list $status [string match "family: netlist */other/dose_stinv_1.spice has no subcircuit dose_stinv_1" $output]
} -result {2 1}

test report-failed-simulation {a simulation that fails exits 2 with the run folder named} -body {
    lassign [dose -cell dose_stinv_1 -netlists [file join $cases broken] \
        -folder [file join [temporaryDirectory] broken]] status output
    list $status [regexp {vtc-dose_stinv_1/ramp-0.001: ngspice exited} $output]
} -result {2 1}

# one whole run on the extracted inverter and its hs reference
test report-inverter {the report of dose_stinv_1 at tt, 27 C, 1.8 V gives both designs figures} -body {
    lassign [dose -cell dose_stinv_1 -folder [file join [temporaryDirectory] inverter]] status output
    puts $output
    set lines [split $output \n]
    set rows [lsearch -all -inline -regexp $lines {^\| (sky130_fd_sc_hs__inv_1|dose_stinv_1) \|}]
    set figures [lmap row $rows {llength [regexp -all -inline {\| [0-9.]+ } $row]}]
    list $status [llength $rows] [has $lines "period: 10 ns, *"] $figures
} -result {0 2 1 {15 15}}

# one point of the latch and its hs reference, whose designs are listed
# here so that every other latch table of cells/ stays out
test report-latch {the report of dose_dlxtp_st_1 and dlxtp_1 at tt, 27 C, 1.8 V gives each a delay and a Qcrit} -body {
    set own [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
    set designs [dose::family::describe report [list \
        [dict create name sky130_fd_sc_hs__dlxtp_1 kind reference table $own \
            netlist [file join $root build reference sky130_fd_sc_hs__dlxtp_1.spice] \
            lef [file join $env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]] \
        [dict create name dose_dlxtp_st_1 kind dose table $own \
            netlist [file join $root build extracted dose_dlxtp_st_1.spice] \
            lef [file join $root lef dose_dlxtp_st_1.lef]]]]
    set lines [dose::report::table [dose::report::point $designs tt 27 1.8 [file join [temporaryDirectory] latch]]]
    puts [join $lines \n]
    list [llength [lsearch -all -regexp $lines {^\| (sky130_fd_sc_hs__dlxtp_1|dose_dlxtp_st_1) \| nfet.* ps \|}]] \
        [lsearch -all -inline -regexp $lines {^\| (sky130_fd_sc_hs__dlxtp_1 \| [0-9.]+ fC \| a_(592_149|386_326)|dose_dlxtp_st_1 \| [0-9.]+ fC \| (M|QI)) \| [01] \|$}] \
        [llength $lines]
} -match glob -result {2 {{| sky130_fd_sc_hs__dlxtp_1 | * fC | a_* | ? |} {| dose_dlxtp_st_1 | * fC | * | ? |}} *}

foreach name {broken inverter latch} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests

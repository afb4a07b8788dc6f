# Threshold command tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases thresholds]
lappend auto_path [file join $root tcl]
package require dose::thresholds

# Run dose.tcl thresholds and return its exit status and output
proc dose {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::root dose.tcl] thresholds {*}$args 2>@1]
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

# refuse bad options before any simulation
test thresholds-unknown-cell {a made-up cell exits 2 and is named} -body {
    dose -cell dose_nocell_1
} -result {2 {thresholds: unknown cell dose_nocell_1, expected one of dose_dlxtp_dice_1, dose_dlxtp_st_1, dose_maj3_1, dose_stbuf_2, dose_stinv_1, dose_stnand2_1, dose_stnor2_1}}

test thresholds-unknown-corner {corner nokit exits 2 and lists the corners} -body {
    dose -cell dose_stinv_1 -corner nokit
} -result {2 {thresholds: unknown -corner nokit, expected one of tt, ss, ff, sf, fs}}

test thresholds-temp-text {a temperature that is not a number exits 2} -body {
    dose -cell dose_stinv_1 -temp warm
} -result {2 {thresholds: -temp warm is not a number}}

test thresholds-vdd-zero {a VDD of 0 exits 2} -body {
    dose -cell dose_stinv_1 -vdd 0
} -result {2 {thresholds: -vdd 0 V lies outside 0.2 to 1.95 V}}

test thresholds-no-cell {a run without -cell exits 2} -body {
    dose -vdd 1.8
} -result {2 {thresholds: -cell is required}}

test thresholds-length-type {an unknown type in -lengths exits 2} -body {
    dose -cell dose_stinv_1 -lengths {nfet_01v8 0.15 nokit_fet 0.5}
} -result {2 {thresholds: -lengths: unknown type nokit_fet, expected one of nfet_01v8, pfet_01v8}}

test thresholds-help {-help lists the options and exits 0} -body {
    lassign [dose -help] status output
    list $status [regexp -all -line {^  -(cell|corner|temp|vdd|lengths) } $output]
} -result {0 5}

# set lengths and find the ports
test thresholds-relength {-lengths sets L of the named type only} -body {
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set table [dose::thresholds::relength $table {pfet_01v8 0.5}]
    lmap device [dict get $table devices] {
        list [dict get $device name] [expr {[dict get $device type] eq "pfet_01v8" ? [dict get $device l] : "kept"}]
    }
} -result {{XP0 0.5} {XP1 0.5} {XP2 0.5} {XN0 kept} {XN1 kept} {XN2 kept}}

test thresholds-latch {the latch is refused with its two inputs, and Q is its output} -body {
    dose::thresholds::ports [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
} -returnCodes error -result {thresholds: dose_dlxtp_st_1 has 2 inputs (D, GATE), and thresholds needs a cell with exactly one input}

test thresholds-two-inputs {a cell with two inputs is refused} -body {
    dose::thresholds::ports [dose::table::load [file join $cases two_inputs.tcl]]
} -returnCodes error -result {thresholds: dose_case_2 has 2 inputs (A, B), and thresholds needs a cell with exactly one input}

# judge hand-written sweeps
test thresholds-no-switch {a sweep that never reaches VDD/2 is reported with its range} -body {
    set result [dose::thresholds::evaluate [file join $cases halfway] 1.8 {up_points 5 down_points 5}]
    dose::thresholds::report $result Y
} -result {{rising_v = 1.1250} {falling: does not switch, Y stays between 0.031 and 0.172 V}}

test thresholds-no-loop {equal thresholds give a hysteresis of 0.0, never -0.0} -body {
    dose::thresholds::report {rising {switches 0.104873} falling {switches 0.104880}} Y
} -result {{rising_v = 0.1049} {falling_v = 0.1049} {hysteresis_mv = 0.0}}

test thresholds-count {a sweep shorter than ngspice reported is refused} -body {
    dose::thresholds::evaluate [file join $cases halfway] 1.8 {up_points 5 down_points 6}
} -returnCodes error -match glob -result {*halfway/down.dat: 5 points, but ngspice reported 6}

test thresholds-span {a sweep that ends short of VDD is refused} -body {
    dose::thresholds::evaluate [file join $cases halfway] 1.9 {up_points 5 down_points 5}
} -returnCodes error -match glob -result {*halfway/up.dat: sweep runs from 0.0 to 1.8 V, expected 0 to 1.9 V}

# simulate dose_stinv_1 at tt, 27 C, 1.8 V
set dc {}
test thresholds-stinv {dose_stinv_1 switches up above where it switches down} -body {
    lassign [dose -cell dose_stinv_1 -corner tt -temp 27 -vdd 1.8] status output
    set dc [values $output]
    list $status [lsort [dict keys $dc]] [expr {[dict get $dc rising_v] > [dict get $dc falling_v]}] \
        [expr {[dict get $dc hysteresis_mv] > 0}]
} -result {0 {falling_v hysteresis_mv rising_v} 1 1}

# low supplies, where a long pfet once lost the loop
foreach vdd {0.2 0.4} {
    test thresholds-stinv-$vdd "dose_stinv_1 switches with hysteresis at $vdd V" -body {
        lassign [dose -cell dose_stinv_1 -corner tt -temp 27 -vdd $vdd] status output
        set low [values $output]
        list $status [dict exists $low hysteresis_mv] \
            [expr {[dict exists $low hysteresis_mv] && [dict get $low hysteresis_mv] > 0}]
    } -result {0 1 1}
}

# Ramp 1 ms each way, because a ramp ten times longer moved neither threshold
# by 1 mV. Steps are capped at 1 mV of input, so any ramp costs the same.
test thresholds-transient {a slow transient ramp agrees with the DC sweeps within 5 mV} -body {
    set vdd 1.8
    set ramp 1e-3
    set hold 10e-9
    set step [expr {$ramp / 1800}]
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    set rules [dose::table::rules [file join $root layout rules.tcl]]
    lassign [dose::thresholds::ports $table] input output
    set times [list 0 $hold [expr {$hold + $ramp}] [expr {2 * $hold + $ramp}] \
        [expr {2 * $hold + 2 * $ramp}] [expr {3 * $hold + 2 * $ramp}]]
    set source "PWL([join [concat {*}[lmap time $times level [list 0 0 $vdd $vdd 0 0] {list $time $level}]]])"

    set lines [list "* dose_stinv_1 transient thresholds" {*}[dose::spice::header tt 27]]
    lappend lines {*}[split [string trimright [dose::cdl::text $table $rules] \n] \n]
    lappend lines {*}[dose::thresholds::bench $table $vdd $source]
    lappend lines .control \
        "tran $step [lindex $times end] 0 $step" \
        "meas tran rising_tran FIND v($input) WHEN v($output)=[expr {$vdd / 2}] CROSS=1" \
        "meas tran falling_tran FIND v($input) WHEN v($output)=[expr {$vdd / 2}] CROSS=2" \
        .endc .end
    set folder [file join [temporaryDirectory] thresholds-transient]
    set job [list $folder [join $lines \n]\n {rising_tran falling_tran}]
    set tran [lindex [dose::spice::run [list $job]] 0]

    set problems {}
    foreach direction {rising falling} {
        set difference [expr {[dict get $tran ${direction}_tran] - [dict get $dc ${direction}_v]}]
        if {abs($difference) > 0.005} {
            lappend problems "$direction: transient [dict get $tran ${direction}_tran] V, DC [dict get $dc ${direction}_v] V"
        }
    }
    set problems
} -cleanup {
    file delete -force [file join [temporaryDirectory] thresholds-transient]
} -result {}

cleanupTests

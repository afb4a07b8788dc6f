# Liberty delay against a transient written by hand

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases characterise]
lappend auto_path [file join $root tcl]
package require dose::liberty
package require dose::spice
package require dose::fo4

# Run a hand deck on the extracted netlist and read its two measures
proc hand_delays {{deck dose_stinv_1_delay.sp}} {
    set netlist [file join $::root build extracted dose_stinv_1.spice]
    if {![file isfile $netlist]} {
        error "$netlist does not exist; run make build-lib first"
    }
    set folder [file join [temporaryDirectory] delay_hand]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $deck] $netlist $folder
    file rename [file join $folder dose_stinv_1.spice] [file join $folder netlist.spice]
    set channel [open [file join $folder models.spice] w]
    puts $channel [join [dose::spice::header tt 25] \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    set delays {}
    foreach name {rise_delay fall_delay} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "the hand deck printed no $name"
        }
        dict set delays $name [expr {$value * 1e9}]
    }
    return $delays
}

# Read the same point, slew 0.123 ns and load 15 fF, from the built library
proc table_delays {} {
    set library [dose::liberty::read [file join $::root build lib dose__tt_025C_1v80.lib]]
    set cell [lindex [dose::liberty::children $library cell dose_stinv_1] 0]
    set pin [lindex [dose::liberty::children $cell pin Y] 0]
    set timing [lindex [dose::liberty::children $pin timing] 0]
    set delays {}
    foreach {name group} {rise_delay cell_rise fall_delay cell_fall} {
        set table [dose::liberty::table [lindex [dose::liberty::children $timing $group] 0]]
        dict set delays $name [dose::liberty::lookup $table 0.123 0.015]
    }
    return $delays
}

test delay-hand-stinv {dose_stinv_1 at tt: both Liberty delays within 2 % of the hand transient} -body {
    set hand [hand_delays]
    set table [table_delays]
    set lines {}
    foreach name {rise_delay fall_delay} {
        set error [expr {100.0 * ([dict get $table $name] / [dict get $hand $name] - 1)}]
        puts [format "  %s: hand %.4f ns, Liberty %.4f ns, %+.2f %%" $name \
            [dict get $hand $name] [dict get $table $name] $error]
        lappend lines [expr {abs($error) <= 2.0}]
    }
    set lines
} -cleanup {
    file delete -force [file join [temporaryDirectory] delay_hand]
} -result {1 1}

test delay-hand-fo4 {dose_stinv_1 FO4-like delays, looked up between grid points, within 2 % of a hand transient} -body {
    set library [dose::liberty::read [file join $::root build lib dose__tt_025C_1v80.lib]]
    set cell [lindex [dose::liberty::children $library cell dose_stinv_1] 0]
    lassign [dose::fo4::figures $cell 0.0647] load rise fall
    set hand [hand_delays dose_stinv_1_fo4.sp]
    puts [format "  load: deck 23.59 fF, four input capacitances %.2f fF" [expr {$load * 1e3}]]
    set checks [list [expr {abs($load / 0.02359 - 1) <= 0.01}]]
    foreach name {rise_delay fall_delay} value [list $rise $fall] {
        set error [expr {100.0 * ($value / [dict get $hand $name] - 1)}]
        puts [format "  %s: hand %.4f ns, lookup %.4f ns, %+.2f %%" $name [dict get $hand $name] $value $error]
        lappend checks [expr {abs($error) <= 2.0}]
    }
    set checks
} -cleanup {
    file delete -force [file join [temporaryDirectory] delay_hand]
} -result {1 1 1}

# Run the latch's hand deck with the setup from the built library and
# read where Q ended for D 5 % earlier and 5 % later than that setup
proc hand_setup {setup} {
    set netlist [file join $::root build extracted dose_dlxtp_st_1.spice]
    if {![file isfile $netlist]} {
        error "$netlist does not exist; run make build-lib first"
    }
    set folder [file join [temporaryDirectory] setup_hand]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::here cases latch dose_dlxtp_st_1_setup.sp] $folder
    file copy $netlist [file join $folder netlist.spice]
    foreach {name text} [list models.spice [join [dose::spice::header tt 25] \n] \
            setup.spice ".param setup=${setup}n" .spiceinit "set num_threads=1"] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b dose_dlxtp_st_1_setup.sp 2>@1]
    } finally {
        cd $here
    }
    set levels {}
    foreach name {q_early q_late} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "the hand deck printed no $name"
        }
        dict set levels $name $value
    }
    return $levels
}

test setup-hand-latch {dose_dlxtp_st_1 at tt: D falling 5 % before the Liberty setup is stored, 5 % after it is not} -body {
    set library [dose::liberty::read [file join $::root build lib dose__tt_025C_1v80.lib]]
    set cell [lindex [dose::liberty::children $library cell dose_dlxtp_st_1] 0]
    set pin [lindex [dose::liberty::children $cell pin D] 0]
    foreach timing [dose::liberty::children $pin timing] {
        if {[dose::liberty::attribute $timing timing_type] eq "setup_falling"} {
            set table [dose::liberty::table [lindex [dose::liberty::children $timing fall_constraint] 0]]
        }
    }
    set setup [dose::liberty::lookup $table 0.123 0.01]
    set levels [hand_setup $setup]
    puts [format "  setup %.4f ns: Q at 7 ns is %.3f V with D 5 %% earlier, %.3f V with D 5 %% later" \
        $setup [dict get $levels q_early] [dict get $levels q_late]]
    list [expr {[dict get $levels q_early] < 0.9}] [expr {[dict get $levels q_late] > 0.9}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] setup_hand]
} -result {1 1}

cleanupTests

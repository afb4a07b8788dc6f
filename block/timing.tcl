# Static timing of the routed TMR block

set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
lappend auto_path [file join $root tcl]
package require dose::timing

# Take a path from the environment, or the build's
proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne {}} {
        return $env($name)
    }
    return $default
}

# locate the inputs
set results [setting DOSE_BLOCK_RESULTS [file join $root build block results sky130hs tmr4 base]]
set library_folder [setting DOSE_LIB_FOLDER [file join $root build lib]]
set netlist [file join $results 6_final.v]
set parasitics [file join $results 6_final.spef]
set sdc [file join $root block tmr4.sdc]
set libraries {tt dose__tt_025C_1v80.lib ss dose__ss_125C_1v60.lib ff dose__ff_n40C_1v95.lib}
set path_count 1000

# check the inputs
foreach path [list $netlist $parasitics] {
    if {![file isfile $path]} {
        puts stderr "timing: $path does not exist; run make block"
        exit 1
    }
}
foreach name [dict values $libraries] {
    if {![file isfile [file join $library_folder $name]]} {
        puts stderr "timing: [file join $library_folder $name] does not exist; run make build-lib"
        exit 1
    }
}

# Run each corner in a fresh sta, because OpenSTA keeps every Liberty it
# has read and takes cells, the SDC's driving cell too, from the first.
if {![info exists env(DOSE_TIMING_CORNER)]} {
    foreach corner [dict keys $libraries] {
        set env(DOSE_TIMING_CORNER) $corner
        exec [info nameofexecutable] -no_init -no_splash -exit $script >@ stdout 2>@ stderr
    }
    exit 0
}
set corner $env(DOSE_TIMING_CORNER)
if {![dict exists $libraries $corner]} {
    puts stderr "timing: no corner $corner, expected one of [dict keys $libraries]"
    exit 1
}

# read the corner
puts "# $corner: reading [dict get $libraries $corner], [file tail $netlist], [file tail $parasitics] and [file tail $sdc]"
read_liberty [file join $library_folder [dict get $libraries $corner]]
read_verilog $netlist
link_design tmr4
read_spef $parasitics
read_sdc $sdc

# The project SDC leaves the clock ideal, as synthesis wants it. Propagate
# it through the routed GATE buffers and clock tree, as the flow does after
# CTS (6_final.sdc), so that each latch sees its own GATE delay.
set_propagated_clock [all_clocks]

# Return what an sta command prints instead of printing it
proc captured {args} {
    sta::redirect_string_begin
    try {
        {*}$args
    } finally {
        set text [sta::redirect_string_end]
    }
    return $text
}

foreach {check delay} {setup max hold min} {
    # list every path to every endpoint
    set paths [dose::timing::paths [captured report_checks -path_delay $delay \
        -group_path_count $path_count -endpoint_path_count $path_count \
        -fields {slew cap input_pins} -digits 3]]
    puts "# $corner: $check, [llength $paths] paths"

    # check the list against OpenSTA's worst slack
    if {![regexp "worst slack $delay (-?\[0-9\]+\\.\[0-9\]+)" [captured report_worst_slack -$delay -digits 3] -> least]} {
        puts stderr "timing: $corner $check: report_worst_slack printed no slack"
        exit 1
    }
    dose::timing::complete $paths $path_count $least

    # print the worst path
    set worst [dose::timing::critical $paths]
    puts [dose::timing::summary $corner $check $worst]
    puts "report $corner $check"
    puts [dict get $worst report]
    if {$check eq "setup" && [dict get $worst latch]} {
        puts ""
        puts [format "setup at the closing GATE edge: slack %s + max time borrow %s - actual time borrow %s = %s" \
            [dict get $worst slack] [dict get $worst limit] [dict get $worst borrowed] [dict get $worst margin]]
        set instance [string range [dict get $worst end] 0 [string last / [dict get $worst end]]-1]
        foreach pin [get_pins -of_objects [get_cells $instance] -filter is_clock==1] {
            puts [string trim [captured report_slews -digits 3 $pin]]
        }
    }
    puts "end report $corner $check"
}

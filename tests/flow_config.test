# Block flow configuration tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set config [file join $root block config.mk]
set cells {dose_stinv_1 dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_dlxtp_st_1 dose_stbuf_2 dose_dlxtp_dice_1}

# Make a stand-in build folder with every file the flow reads, less one
proc build_folder {missing} {
    set folder [file join [temporaryDirectory] flow_config]
    file delete -force $folder
    file mkdir [file join $folder views lef] [file join $folder gds] [file join $folder lib]
    set files [list [file join lib dose__tt_025C_1v80.lib]]
    foreach cell $::cells {
        lappend files [file join views lef $cell.lef] [file join gds $cell.gds]
    }
    foreach file $files {
        if {$file ne $missing} {
            close [open [file join $folder $file] w]
        }
    }
    return $folder
}

# Ask the flow's make for one variable, from a scratch folder and clear of
# the make that runs the tests, whose flags would reach this one
proc flow_variable {folder name} {
    global env
    set status 0
    set here [pwd]
    set saved [array get env MAKE*]
    array unset env MAKE*
    cd [temporaryDirectory]
    try {
        set output [exec make --no-print-directory -f [file join $env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=$::config DOSE_BUILD=$folder print-$name 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } finally {
        cd $here
        array set env $saved
    }
    return [list $status $output]
}

test flow-config-complete {with every file in place the flow takes the library's own views} -body {
    set folder [build_folder {}]
    lassign [flow_variable $folder ADDITIONAL_LEFS] status output
    list $status [llength [regexp -all -inline {dose_[a-z0-9_]+\.lef} $output]] \
        [lindex [flow_variable $folder ADDITIONAL_LIBS] 1]
} -result [list 0 7 "ADDITIONAL_LIBS: [file join [temporaryDirectory] flow_config lib dose__tt_025C_1v80.lib]"]

foreach {name missing message} {
    lef     views/lef/dose_maj3_1.lef   {the LEF */views/lef/dose_maj3_1.lef does not exist; run make build-views}
    gds     gds/dose_stbuf_2.gds        {the GDS */gds/dose_stbuf_2.gds does not exist; run make build-views}
    liberty lib/dose__tt_025C_1v80.lib  {the Liberty */lib/dose__tt_025C_1v80.lib does not exist; run make build-lib}
} {
    test flow-config-missing-$name "a missing $name stops the flow with its path" -body {
        lassign [flow_variable [build_folder $missing] ADDITIONAL_LIBS] status output
        list [expr {$status != 0}] [string match "*block/config.mk: $message*" $output]
    } -result {1 1}
}

test flow-config-dont-use {every hs cell with Liberty is don't-use, and the tap and fill cells are not} -body {
    lassign [flow_variable [build_folder {}] DONT_USE_CELLS] status output
    set cells [regexp -all -inline {sky130_fd_sc_hs__[A-Za-z0-9_]+} $output]
    list $status [expr {[llength $cells] > 300}] \
        [llength [lsearch -all -regexp $cells {tapvpwrvgnd|fill_}]] \
        [expr {"sky130_fd_sc_hs__buf_2" in $cells && "sky130_fd_sc_hs__conb_1" in $cells}]
} -result {0 1 0 1}

file delete -force [file join [temporaryDirectory] flow_config]
cleanupTests

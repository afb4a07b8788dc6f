# Static timing tests of the routed block

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases timing]
set folder [file join [temporaryDirectory] timing]
lappend auto_path [file join $root tcl]
package require dose::timing
package require dose::liberty

# DOSE_BLOCK_RESULTS and DOSE_LIB_FOLDER replace the build's folders, e.g.
# with a saved snapshot; block/timing.tcl reads the same two
set results [file join $root build block results sky130hs tmr4 base]
if {[info exists env(DOSE_BLOCK_RESULTS)] && $env(DOSE_BLOCK_RESULTS) ne {}} {
    set results $env(DOSE_BLOCK_RESULTS)
}
set library_folder [file join $root build lib]
if {[info exists env(DOSE_LIB_FOLDER)] && $env(DOSE_LIB_FOLDER) ne {}} {
    set library_folder $env(DOSE_LIB_FOLDER)
}

# Read a case file, less its "# case:" line, which says where it came from
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub {^# case:[^\n]*\n} $text {} text
    return $text
}

# Run block/timing.tcl on the given folders and return {status output}
proc timing {results library_folder} {
    global env
    set saved [array get env DOSE_*]
    unset -nocomplain env(DOSE_TIMING_CORNER)
    set env(DOSE_BLOCK_RESULTS) $results
    set env(DOSE_LIB_FOLDER) $library_folder
    set status 0
    try {
        set output [exec sta -no_init -no_splash -exit \
            [file join $::root block timing.tcl] 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } finally {
        unset env(DOSE_BLOCK_RESULTS) env(DOSE_LIB_FOLDER)
        array set env $saved
    }
    return [list $status $output]
}

# Run the script on the routed block once. A failed run is kept and raised
# in every test that reads it, so a missing netlist fails them all.
proc routed {} {
    if {![info exists ::routed_run]} {
        puts "running block/timing.tcl on $::results"
        set code [catch {
            lassign [timing $::results $::library_folder] status output
            if {$status != 0} {
                error "timing: block/timing.tcl exited with status $status\n$output"
            }
            dose::timing::parse $output
        } result]
        set ::routed_run [list $code $result]
    }
    lassign $::routed_run code result
    if {$code} {
        error $result
    }
    return $result
}

# List each corner's slack and path
proc summary {parsed} {
    lmap corner {tt ss ff} {
        lmap check {setup hold} {
            list $corner $check [dict get $parsed $corner $check slack] \
                [dict get $parsed $corner $check path]
        }
    }
}

# Write the script's output for the given setup slacks, with hold at 1 ns
proc output {slacks} {
    set lines {}
    dict for {corner slack} $slacks {
        lappend lines "corner $corner setup worst_slack $slack ns path D\[0\] -> latch0_bit0/D"
        lappend lines "report $corner setup" "end report $corner setup"
        lappend lines "corner $corner hold worst_slack 1.000 ns path latch0_bit0/GATE -> Q\[0\]"
        lappend lines "report $corner hold" "end report $corner hold"
    }
    join $lines \n
}

# List each path's start, end, latch flag, slack and margin
proc fields {paths} {
    lmap path $paths {
        dict with path {}
        list $start $end $latch $slack $margin
    }
}

# reader
test timing-parse {each corner's setup and hold line is read} -body {
    summary [dose::timing::parse [slurp $cases/good.txt]]
} -result {{{tt setup 6.438 {D[1] -> latch2_bit1/D}} {tt hold 5.793 {latch2_bit3/GATE -> Q[3]}}} {{ss setup 6.618 {D[1] -> latch2_bit1/D}} {ss hold 6.733 {latch2_bit1/GATE -> Q[1]}}} {{ff setup 6.335 {D[1] -> latch2_bit1/D}} {ff hold 5.296 {latch2_bit3/GATE -> Q[3]}}}}

test timing-parse-report {a report is kept line for line, blank lines too} -body {
    dict get [dose::timing::parse [slurp $cases/good.txt]] tt setup report
} -result {Startpoint: D[1] (input port clocked by gate)
Endpoint: latch2_bit1 (positive level-sensitive latch clocked by gate)

setup at the closing GATE edge: slack 0.000 + max time borrow 10.017 - actual time borrow 3.579 = 6.438}

test timing-missing-corner {an output without ff is refused} -body {
    dose::timing::parse [slurp $cases/missing_corner.txt]
} -returnCodes error -result {timing: no ff setup line}

test timing-missing-check {an output without tt hold is refused} -body {
    dose::timing::parse [slurp $cases/missing_check.txt]
} -returnCodes error -result {timing: no tt hold line}

test timing-garbled-number {a slack of 6.7.33 is refused} -body {
    dose::timing::parse [slurp $cases/garbled_number.txt]
} -returnCodes error -result {timing: line 21: slack "6.7.33" is not a number: corner ss hold worst_slack 6.7.33 ns path latch2_bit1/GATE -> Q[1]}

test timing-unparsed-line {a warning among the lines is refused} -body {
    dose::timing::parse [slurp $cases/unparsed_line.txt]
} -returnCodes error -result {timing: line 17 cannot be parsed: Warning: 6_final.spef line 12, net gate_bit1 not found.}

test timing-missing-report {an output without the ss hold report is refused} -body {
    regsub {report ss hold\n.*end report ss hold\n} [slurp $cases/good.txt] {} text
    dose::timing::parse $text
} -returnCodes error -result {timing: no ss hold report}

test timing-unclosed-report {a report without its end line is refused} -body {
    dose::timing::parse [slurp $cases/unclosed_report.txt]
} -returnCodes error -result {timing: the ff hold report has no end line}

test timing-unknown-corner {a corner outside tt, ss and ff is refused} -body {
    dose::timing::parse [string map {"corner ss setup" "corner nokit setup"} [slurp $cases/good.txt]]
} -returnCodes error -result {timing: line 17 names corner nokit, not one of tt ss ff}

test timing-empty {an empty output is refused} -body {
    dose::timing::parse {}
} -returnCodes error -result {timing: no tt setup line}

# worst over corners
test timing-worst-first {the least setup slack is taken from tt, the first corner} -body {
    dose::timing::worst [dose::timing::parse [output {tt 0.250 ss 0.500 ff 0.750}]] setup
} -result {tt 0.250 {D[0] -> latch0_bit0/D}}

test timing-worst-last {the least setup slack is taken from ff, the last corner} -body {
    dose::timing::worst [dose::timing::parse [output {tt 0.750 ss 0.500 ff 0.250}]] setup
} -result {ff 0.250 {D[0] -> latch0_bit0/D}}

test timing-worst-negative {a negative slack is less than a zero one in either order} -body {
    list [lindex [dose::timing::worst [dose::timing::parse [output {tt 0.000 ss -0.001 ff 0.000}]] setup] 0] \
        [lindex [dose::timing::worst [dose::timing::parse [output {tt -0.001 ss 0.000 ff 0.000}]] setup] 0]
} -result {ss tt}

# sign of the slack
test timing-require-below-zero {a slack of -0.001 ns fails and names its path} -body {
    dose::timing::require [dose::timing::parse [output {tt 0.500 ss -0.001 ff 0.500}]] ss setup
} -returnCodes error -result {timing: ss setup worst slack -0.001 ns is negative, on D[0] -> latch0_bit0/D}

test timing-require-zero {a slack of exactly zero passes} -body {
    dose::timing::require [dose::timing::parse [output {tt 0.500 ss 0.000 ff 0.500}]] ss setup
} -result 0.000

# report_checks paths
test timing-paths-borrow {a borrowing latch is measured to the closing edge, an output by its slack} -body {
    # latch2_bit1/D: 0.000 + 10.017 - 3.579 = 6.438 by hand
    fields [dose::timing::paths [slurp $cases/borrow.rpt]]
} -result {{{D[1]} latch2_bit1/D 1 0.000 6.438} {latch1_bit0/D ERR 0 8.792 8.792}}

test timing-paths-limits {D before GATE opens, and D past the borrow limit} -body {
    # Made with the input delay at -3 ns and 12 ns in a copy of the SDC:
    #   3.421 + 10.017 - 0.000 = 13.438, and -1.562 + 10.017 - 10.017 = -1.562
    fields [dose::timing::paths [slurp $cases/limits.rpt]]
} -result {{{D[1]} latch2_bit1/D 1 3.421 13.438} {{D[1]} latch2_bit1/D 1 -1.562 -1.562}}

test timing-paths-hold {a hold path is measured by its slack} -body {
    fields [dose::timing::paths [slurp $cases/hold.rpt]]
} -result {{latch2_bit3/GATE {Q[3]} 0 5.793 5.793}}

test timing-paths-no-borrow {a latch setup path without its borrowing section is refused} -body {
    dose::timing::paths [slurp $cases/no_borrow.rpt]
} -returnCodes error -result {timing: latch path "Startpoint: D[1] (input port clocked by gate)" has no time borrowing information}

test timing-paths-no-slack {a path cut off before its slack is refused} -body {
    dose::timing::paths [slurp $cases/no_slack.rpt]
} -returnCodes error -result {timing: path "Startpoint: latch2_bit3 (positive level-sensitive latch clocked by gate)" has no slack line}

test timing-paths-none {OpenSTA's "No paths found." is refused} -body {
    dose::timing::paths "No paths found.\n"
} -returnCodes error -result {timing: report line 1 cannot be parsed: No paths found.}

test timing-complete {two paths to one endpoint pass a count of 3, and OpenSTA's worst matches} -body {
    dose::timing::complete [dose::timing::paths [slurp $cases/limits.rpt]] 3 -1.562
} -result {}

test timing-complete-count {two paths to one endpoint fail a count of 2} -body {
    dose::timing::complete [dose::timing::paths [slurp $cases/limits.rpt]] 2 -1.562
} -returnCodes error -result {timing: latch2_bit1/D has 2 paths, as many as report_checks was asked for}

test timing-complete-worst {a worst slack 1 ps under the least path slack fails} -body {
    dose::timing::complete [dose::timing::paths [slurp $cases/limits.rpt]] 3 -1.563
} -returnCodes error -result {timing: the least path slack -1.562 differs from OpenSTA's worst slack -1.563}

# The output path in mixed.rpt was edited to a slack of 6.437 ns, 1 ps under
# the latch's closing-edge margin, though OpenSTA ranks the latch first at 0.
test timing-critical {the least margin wins in either order, by 1 ps} -body {
    set paths [dose::timing::paths [slurp $cases/mixed.rpt]]
    list [dict get [dose::timing::critical $paths] end] \
        [dict get [dose::timing::critical [lreverse $paths]] end]
} -result {ERR ERR}

test timing-critical-latch {the latch wins over an output 2.354 ns later, in either order} -body {
    set paths [dose::timing::paths [slurp $cases/borrow.rpt]]
    list [dict get [dose::timing::critical $paths] end] \
        [dict get [dose::timing::critical [lreverse $paths]] end]
} -result {latch2_bit1/D latch2_bit1/D}

# routed block, one test per corner and check
foreach corner {tt ss ff} {
    foreach check {setup hold} {
        test timing-$corner-$check "$corner $check worst slack of the routed block is not negative" -body {
            set entry [dict get [routed] $corner $check]
            puts "  $corner $check: [dict get $entry slack] ns on [dict get $entry path]"
            dose::timing::require [routed] $corner $check
            return met
        } -result met
    }
}

test timing-reports-agree {each line's slack is the figure its report ends on} -body {
    set parsed [routed]
    lmap corner {tt ss ff} {
        lmap check {setup hold} {
            set report [dict get $parsed $corner $check report]
            if {![regexp -line {^setup at the closing GATE edge: .* = (\S+)$} $report -> shown]} {
                regexp -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)$} $report -> shown
            }
            expr {$shown eq [dict get $parsed $corner $check slack]}
        }
    }
} -result {{1 1} {1 1} {1 1}}

# missing and broken inputs
test timing-no-netlist {a missing routed netlist asks for make block} -setup {
    file mkdir [file join $folder empty]
} -body {
    timing [file join $folder empty] $library_folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {timing: */empty/6_final.v does not exist; run make block}}

test timing-no-spef {missing parasitics ask for make block} -setup {
    file mkdir [file join $folder netlist_only]
    close [open [file join $folder netlist_only 6_final.v] w]
} -body {
    timing [file join $folder netlist_only] $library_folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {timing: */netlist_only/6_final.spef does not exist; run make block}}

test timing-no-liberty {a missing corner Liberty asks for make build-lib} -setup {
    file mkdir [file join $folder placeholders] [file join $folder no_lib]
    close [open [file join $folder placeholders 6_final.v] w]
    close [open [file join $folder placeholders 6_final.spef] w]
} -body {
    timing [file join $folder placeholders] [file join $folder no_lib]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {timing: */no_lib/dose__tt_025C_1v80.lib does not exist; run make build-lib}}

test timing-garbled-spef {a SPEF cut off mid-file stops sta} -setup {
    file mkdir [file join $folder cut]
    file copy [file join $results 6_final.v] [file join $folder cut]
    set text [slurp [file join $results 6_final.spef]]
    set channel [open [file join $folder cut 6_final.spef] w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
} -body {
    lassign [timing [file join $folder cut] $library_folder] status output
    list $status [regexp {Error: .*6_final\.spef line [0-9]+, syntax error} $output]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Read a report's rows as {numbers text}: the numbers before a path row's
# text, or the one after a borrowing row's label
proc rows {report} {
    set rows {}
    set number {-?[0-9]+\.[0-9]+}
    foreach line [split $report \n] {
        if {[regexp "^\\s*((?:$number\\s+)+)(\\S.*)$" $line -> numbers text]} {
            lappend rows [list $numbers [string trim $text]]
        } elseif {[regexp "^(.*\\S)\\s+($number)$" $line -> text value]} {
            lappend rows [list $value $text]
        }
    }
    return $rows
}

# Pick the values of the rows whose text matches: a path row's increment,
# or a borrowing row's figure
proc values {rows pattern} {
    set found {}
    foreach row $rows {
        lassign $row numbers text
        if {[string match $pattern $text]} {
            lappend found [lindex $numbers [expr {[llength $numbers] > 1 ? "end-1" : "end"}]]
        }
    }
    if {![llength $found]} {
        error "timing: no row matching \"$pattern\" in the report"
    }
    return $found
}

# Pick the pin rows from the launch clock to the data arrival time
proc pin_rows {rows} {
    set found {}
    foreach row $rows {
        set text [lindex $row 1]
        if {$text eq "data arrival time"} {
            return $found
        }
        if {[regexp {^[\^v] \S+ \([^)]*\)$} $text]} {
            lappend found $row
        }
    }
    error "timing: no data arrival time in the report"
}

# Take a pin row's increment
proc increment {row} {
    lindex $row 0 end-1
}

# hand calculations on the tt reports
# GATE rises at 0 ns and falls at 10 ns (period 20 ns, high for the first
# half), and D, Q and ERR see 4 ns outside (a fifth of the period), all from
# block/tmr4.sdc by hand.
set hand_fall 10.0
set hand_boundary 4.0

test timing-hand-tt-setup {tt setup of a D port through its buffer to a latch D, by hand at the falling GATE edge} -body {
    set entry [dict get [routed] tt setup]
    set report [dict get $entry report]
    if {![regexp {Startpoint: \S+ \(input port} $report] || ![regexp {Endpoint: \S+ \(positive level-sensitive latch} $report]} {
        error "timing: the tt setup path is not from a D port to a latch, so the hand check does not fit it:\n$report"
    }
    set rows [rows $report]
    lassign [values $rows "clock gate (rise edge)"] launch_edge capture_edge
    lassign [values $rows "clock network delay (propagated)"] launch_latency capture_latency
    set input_delay [values $rows "? input external delay"]
    set pins [pin_rows $rows]
    set width [values $rows "gate nominal pulse width"]
    set difference [values $rows "clock latency difference"]
    set setup [expr {-[values $rows "library setup time"]}]

    # arrival from the increments, required at the falling edge
    set arrival [expr {$launch_edge + $launch_latency + $input_delay}]
    foreach pin $pins {
        set arrival [expr {$arrival + [increment $pin]}]
    }
    set required [expr {$hand_fall + $capture_latency + $difference - $setup}]
    set slack [expr {$required - $arrival}]
    puts [format "  arrival %.3f = %.3f + %.3f + %.3f + %s" $arrival $launch_edge $launch_latency \
        $input_delay [join [lmap pin $pins {increment $pin}] " + "]]
    puts [format "  required %.3f = %.3f + %.3f + %.3f - %.3f" $required $hand_fall $capture_latency $difference $setup]
    puts [format "  slack by hand %.4f ns, reported %s ns" $slack [dict get $entry slack]]

    # setup from the tt Liberty at the report's D slew and GATE fall slew
    lassign [lindex $pins end] numbers text
    lassign $text sense endpoint
    set d_slew [lindex $numbers end-2]
    set instance [file dirname $endpoint]
    if {![regexp -line "^$instance/GATE \\^ \\S+ v \\S+:(\\S+)$" $report -> gate_slew]} {
        error "timing: the tt setup report has no GATE slews of $instance"
    }
    set library [dose::liberty::read [file join $library_folder dose__tt_025C_1v80.lib]]
    set template [lindex [dose::liberty::children $library lu_table_template constraint_template3x3] 0]
    set axes [list [dose::liberty::attribute $template variable_1] [dose::liberty::attribute $template variable_2]]
    if {![regexp -line "$instance/D \\((\\S+)\\)\$" $report -> latch]} {
        error "timing: the tt setup report does not name the cell of $instance"
    }
    set cell [lindex [dose::liberty::children $library cell $latch] 0]
    set pin [lindex [dose::liberty::children $cell pin D] 0]
    foreach timing [dose::liberty::children $pin timing] {
        if {[dose::liberty::attribute $timing timing_type] eq "setup_falling"} {
            set group [expr {$sense eq "v" ? "fall_constraint" : "rise_constraint"}]
            set table [dose::liberty::table [lindex [dose::liberty::children $timing $group] 0]]
        }
    }
    set expected [dose::liberty::lookup $table $d_slew $gate_slew]
    puts [format "  setup: report %.3f ns, Liberty %s at D %s ns and GATE %s ns: %.4f ns" \
        $setup $group $d_slew $gate_slew $expected]

    list $launch_edge $capture_edge $width $input_delay $axes \
        [expr {abs($slack - [dict get $entry slack]) <= 0.001 + 1e-9}] \
        [expr {abs($setup / $expected - 1) <= 0.10}]
} -result {0.000 0.000 10.000 4.000 {constrained_pin_transition related_pin_transition} 1 1}

test timing-hand-tt-hold {tt hold of a latch through to an output, by hand at the rising GATE edge} -body {
    set entry [dict get [routed] tt hold]
    set report [dict get $entry report]
    if {![regexp {Startpoint: \S+ \(positive level-sensitive latch} $report] || ![regexp {Endpoint: \S+ \(output port} $report]} {
        error "timing: the tt hold path is not from a latch to an output, so the hand check does not fit it:\n$report"
    }
    set rows [rows $report]
    lassign [values $rows "clock gate (rise edge)"] launch_edge capture_edge
    lassign [values $rows "clock network delay (propagated)"] launch_latency capture_latency
    set output_delay [values $rows "output external delay"]
    set pins [pin_rows $rows]

    # Sum the increments for the arrival, and take the required time at the
    # same rising edge. Each printed figure is rounded to 1 ps, so the sum
    # may stray by half a picosecond per term; a swapped edge would be ns off.
    set arrival [expr {$launch_edge + $launch_latency}]
    foreach pin $pins {
        set arrival [expr {$arrival + [increment $pin]}]
    }
    set required [expr {0.0 + $capture_latency - $hand_boundary}]
    set slack [expr {$arrival - $required}]
    puts [format "  arrival %.3f = %.3f + %.3f + %s" $arrival $launch_edge $launch_latency \
        [join [lmap pin $pins {increment $pin}] " + "]]
    puts [format "  required %.3f = 0 + %.3f - %.3f" $required $capture_latency $hand_boundary]
    puts [format "  slack by hand %.4f ns, reported %s ns" $slack [dict get $entry slack]]

    set terms [expr {[llength $pins] + 4}]
    list $launch_edge $capture_edge $output_delay \
        [expr {abs($slack - [dict get $entry slack]) <= 0.0005 * $terms + 1e-9}]
} -result {0.000 0.000 -4.000 1}

file delete -force $folder
cleanupTests

# Device table tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root tcl]
package require dose::table

proc case {name} {
    return [file join $::cases tables $name.tcl]
}

# load the real table
test table-load-stinv {dose_stinv_1 loads with every field} -body {
    set table [dose::table::load [file join $root cells dose_stinv_1.tcl]]
    list [dict get $table cell] [dict get $table reference] \
        [dict get $table pins] [dict get $table functions] \
        [llength [dict get $table devices]] [lindex [dict get $table devices] 5]
} -result {dose_stinv_1 sky130_fd_sc_hs__inv_1 {A Y VGND VNB VPB VPWR} {Y !A} 6 {name XN2 type nfet_01v8 drain VPWR gate Y source nfb bulk VNB w 0.42 l 0.15}}

test table-load-latch {the latch table gives its latch and no function} -body {
    set table [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
    list [dict get $table pins] [dict get $table functions] [dict get $table latches]
} -result {{D GATE Q VGND VNB VPB VPWR} {} {Q {enable GATE data D}}}

test table-outputs {outputs are the function pins, then the latch pins} -body {
    list [dose::table::outputs [dose::table::load [file join $root cells dose_maj3_1.tcl]]] \
        [dose::table::outputs [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]] \
        [dose::table::outputs [dict create functions {Y {!D}} latches {Q {enable EN data D}}]] \
        [dose::table::outputs [dict create functions {Y {!A}}]]
} -result {X Q {Y Q} Y}

test table-load-sites {a table gives its site count, and one without it gives none} -body {
    list [dict get [dose::table::load [file join $root cells dose_stinv_1.tcl]] sites] \
        [dict get [dose::table::load [case widths]] sites]
} -result {6 {}}

test table-load-file {the dict names the normalised table file} -body {
    dict get [dose::table::load [case widths]] file
} -result [file normalize [case widths]]

test table-load-boundaries {widths and L at each limit are accepted} -body {
    set widths {}
    foreach device [dict get [dose::table::load [case widths]] devices] {
        lappend widths [dict get $device name] [dict get $device w]
    }
    set widths
} -result {XN36 0.36 XN415 0.415 XN42 0.42 XP42 0.42}

# refuse garbled tables
foreach {name pattern} {
    bad_command          {*bad_command.tcl line 6: unknown command "devise"}
    bad_missing_field    {*bad_missing_field.tcl line 6: device XN0: missing field, expected 8 (name type drain gate source bulk w l), got 7}
    bad_extra_field      {*bad_extra_field.tcl line 6: device XN0: extra field, expected 8 (name type drain gate source bulk w l), got 9}
    bad_w_text           {*bad_w_text.tcl line 6: device XN0: W 0.7a4 is not a positive number}
    bad_l_text           {*bad_l_text.tcl line 5: device XP0: L short is not a positive number}
    bad_type             {*bad_type.tcl line 6: device XN0: unknown type nfet_01v8_lvt, expected one of nfet_01v8 pfet_01v8}
    bad_w_grid           {*bad_w_grid.tcl line 6: device XN0: W 0.743 is off the 0.005 um grid}
    bad_l_grid           {*bad_l_grid.tcl line 5: device XP0: L 0.152 is off the 0.005 um grid}
    bad_l_min            {*bad_l_min.tcl line 6: device XN0: L 0.145 is under the minimum of 0.15 um}
    bad_nfet_min         {*bad_nfet_min.tcl line 6: device XN0: W 0.355 is under the nfet_01v8 minimum of 0.36 um}
    bad_pfet_min         {*bad_pfet_min.tcl line 5: device XP0: W 0.415 is under the pfet_01v8 minimum of 0.42 um}
    bad_duplicate_device {*bad_duplicate_device.tcl line 6: device XN0: duplicate device name}
    bad_device_prefix    {*bad_device_prefix.tcl line 6: device MN0: name must start with X*}
    bad_pfet_bulk        {*bad_pfet_bulk.tcl line 5: device XP0: bulk VNB, expected VPB for pfet_01v8}
    bad_nfet_bulk        {*bad_nfet_bulk.tcl line 6: device XN0: bulk VPB, expected VNB for nfet_01v8}
    bad_pin_order        {*bad_pin_order.tcl line 3: pins: signal pins must be followed by exactly VGND VNB VPB VPWR, got A Y VGND VPB VNB VPWR}
    bad_pin_supply       {*bad_pin_supply.tcl line 3: pins: signal pins must be followed by exactly VGND VNB VPB VPWR*}
    bad_duplicate_pin    {*bad_duplicate_pin.tcl line 3: pins: duplicate pin A}
    bad_no_cell          {*bad_no_cell.tcl: no cell command}
    bad_no_pins          {*bad_no_pins.tcl: no pins command}
    bad_no_function      {*bad_no_function.tcl: no function or latch command}
    bad_no_device        {*bad_no_device.tcl: no device command}
    bad_function_output  {*bad_function_output.tcl line 4: function Z: output Z is not a signal pin}
    bad_function_supply  {*bad_function_supply.tcl line 4: function VPWR: output VPWR is not a signal pin}
    bad_function_name    {*bad_function_name.tcl line 4: function Y: B in "!B" is not a signal pin}
    bad_function_operator {*bad_function_operator.tcl line 4: function Y: unexpected character "~" in "~A"}
    bad_unterminated     {*bad_unterminated.tcl line 4: unterminated command}
    bad_cell_twice       {*bad_cell_twice.tcl line 3: cell: given twice}
    bad_sites_twice      {*bad_sites_twice.tcl line 6: sites: given twice}
    bad_sites_zero       {*bad_sites_zero.tcl line 5: sites: 0 is not a positive whole number}
    bad_sites_text       {*bad_sites_text.tcl line 5: sites: 8.5 is not a positive whole number}
    bad_latch_output     {*bad_latch_output.tcl line 6: latch Z: output Z is not a signal pin}
    bad_latch_supply     {*bad_latch_supply.tcl line 6: latch Q: enable VPWR is not a signal pin}
    bad_latch_same       {*bad_latch_same.tcl line 6: latch Q: output, enable and data must be three different pins}
    bad_latch_function   {*bad_latch_function.tcl line 7: latch Q: output Q also has a function}
    bad_latch_twice      {*bad_latch_twice.tcl line 7: latch: output Q given twice}
    bad_latch_field      {*bad_latch_field.tcl line 6: latch: missing field, expected 3, got 2}
} {
    test table-refuse-$name "[string map {_ { }} $name] is refused" -body {
        dose::table::load [case $name]
    } -returnCodes error -match glob -result $pattern
}

test table-refuse-missing-file {a missing table names its path} -body {
    dose::table::load [file join $cases tables nofile.tcl]
} -returnCodes error -match glob -result {table file */tables/nofile.tcl does not exist}

test table-sandbox {a table cannot reach ordinary Tcl commands} -setup {
    set path [makeFile "cell x\nputs hello\n" sandbox.tcl]
} -body {
    dose::table::load $path
} -cleanup {
    removeFile sandbox.tcl
} -returnCodes error -match glob -result {*sandbox.tcl line 2: unknown command "puts"}

# read rule tables
test table-rules-standin {the stand-in rule table reads as a dict} -body {
    dose::table::rules [file join $cases rules.tcl]
} -result {band_nfet 0.92 band_pfet 1.14}

test table-rules-missing {a missing rule table names its path} -body {
    dose::table::rules [file join $cases norules.tcl]
} -returnCodes error -match glob -result {rule table */norules.tcl does not exist}

test table-rules-garbled {a garbled rule table is refused} -body {
    dose::table::rules [file join $cases rules_garbled.tcl]
} -returnCodes error -match glob -result {rule table */rules_garbled.tcl: invalid command name "sett"}

test table-rules-empty {a rule table without rule() is refused} -body {
    dose::table::rules [file join $cases rules_empty.tcl]
} -returnCodes error -match glob -result {rule table */rules_empty.tcl: sets no rule() entries}

# count fingers
set rules {band_nfet 0.92 band_pfet 1.14}

test table-fingers-band {W equal to the band is one finger} -body {
    list [dose::table::fingers nfet_01v8 0.92 $rules] \
        [dose::table::fingers pfet_01v8 1.14 $rules]
} -result {1 1}

test table-fingers-past-band {band plus 0.005 um is two fingers} -body {
    set odd {band_nfet 0.915 band_pfet 1.135}
    list [dose::table::fingers nfet_01v8 0.92 $odd] \
        [dose::table::fingers pfet_01v8 1.14 $odd]
} -result {2 2}

test table-fingers-double {twice the band is two fingers} -body {
    list [dose::table::fingers nfet_01v8 1.84 $rules] \
        [dose::table::fingers pfet_01v8 2.28 $rules]
} -result {2 2}

test table-fingers-rounding {W / band just over an integer in floating point} -body {
    dose::table::fingers nfet_01v8 0.9 {band_nfet 0.3}
} -result 3

test table-fingers-narrow {a narrow device is one finger} -body {
    dose::table::fingers nfet_01v8 0.36 $rules
} -result 1

test table-fingers-off-grid {a split off the grid is refused} -body {
    dose::table::fingers nfet_01v8 0.925 $rules
} -returnCodes error -result {W 0.925 in 2 fingers gives 0.4625 um, off the 0.005 um grid}

test table-fingers-no-band {a rule table without the band is refused} -body {
    dose::table::fingers pfet_01v8 1.0 {band_nfet 0.92}
} -returnCodes error -result {rule band_pfet is missing}

test table-fingers-bad-band {a garbled band is refused} -body {
    dose::table::fingers nfet_01v8 1.0 {band_nfet wide}
} -returnCodes error -result {rule band_nfet = wide is not a positive number}

test table-fingers-bad-type {fingers refuses an unknown type} -body {
    dose::table::fingers nokit_nfet 1.0 $rules
} -returnCodes error -match glob -result {unknown type nokit_nfet*}

test table-fingers-bad-width {fingers refuses a garbled W} -body {
    dose::table::fingers nfet_01v8 0.7a4 $rules
} -returnCodes error -result {W 0.7a4 is not a positive number}

# name models
test table-model-special {nfet from 0.36 to 0.415 um is the special nfet} -body {
    list [dose::table::model nfet_01v8 0.36 0.15] [dose::table::model nfet_01v8 0.415 0.15]
} -result {sky130_fd_pr__special_nfet_01v8 sky130_fd_pr__special_nfet_01v8}

test table-model-nfet {nfet from 0.42 um is the full nfet} -body {
    list [dose::table::model nfet_01v8 0.42 0.15] [dose::table::model nfet_01v8 0.74 0.15]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8}

test table-model-pfet {pfet from 0.42 um} -body {
    dose::table::model pfet_01v8 0.42 0.15
} -result sky130_fd_pr__pfet_01v8

test table-model-nfet-narrow {nfet at 0.355 um is refused} -body {
    dose::table::model nfet_01v8 0.355 0.15
} -returnCodes error -result {finger width 0.355 is under the nfet_01v8 minimum of 0.36 um}

test table-model-pfet-narrow {pfet at 0.415 um is refused} -body {
    dose::table::model pfet_01v8 0.415 0.15
} -returnCodes error -result {finger width 0.415 is under the pfet_01v8 minimum of 0.42 um}

test table-model-special-length {the special nfet stops at L = 0.18 um} -body {
    dose::table::model nfet_01v8 0.415 0.18
} -result sky130_fd_pr__special_nfet_01v8

test table-model-special-long {a narrow nfet at L = 0.185 um has no model} -body {
    dose::table::model nfet_01v8 0.415 0.185
} -returnCodes error -match glob -result {an nfet finger of 0.415 um at L = 0.185 um has no model*}

test table-model-full-long {a full nfet at L = 0.185 um is kept} -body {
    dose::table::model nfet_01v8 0.42 0.185
} -result sky130_fd_pr__nfet_01v8

test table-model-bad-type {model refuses an unknown type} -body {
    dose::table::model nokit_pfet 1.0 0.15
} -returnCodes error -match glob -result {unknown type nokit_pfet*}

test table-model-bad-width {model refuses a garbled width} -body {
    dose::table::model pfet_01v8 wide 0.15
} -returnCodes error -result {finger width wide is not a number}

cleanupTests

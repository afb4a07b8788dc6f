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
} -result {dose_stinv_1 sky130_fd_sc_hs__inv_1 {A Y VGND VNB VPB VPWR} {Y !A} 6 {name XN2 type nfet_01v8 drain VPWR gate Y source nfb bulk VNB w 0.42 l 0.15 group feedback_n}}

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
    bad_group_unknown    {*bad_group_unknown.tcl line 7: device XN0: unknown width group stack_m}
    bad_group_late       {*bad_group_late.tcl line 6: device XN0: unknown width group stack_n}
    bad_group_unused     {*bad_group_unused.tcl line 6: width spare: no device uses the group}
    bad_group_twice      {*bad_group_twice.tcl line 6: width stack_n: given twice, first on line 5}
    bad_group_grid       {*bad_group_grid.tcl line 5: width stack_n: W 0.743 is off the 0.005 um grid}
    bad_group_text       {*bad_group_text.tcl line 5: width stack_n: W 0.7a4 is not a positive number}
    bad_group_zero       {*bad_group_zero.tcl line 5: width stack_n: W 0 is not a positive number}
    bad_group_field      {*bad_group_field.tcl line 5: width stack_n: missing field, expected 2, got 1}
    bad_group_prefix     {*bad_group_prefix.tcl line 5: width XN0: a group name is a whole word that does not start with X}
    bad_group_name       {*bad_group_name.tcl line 5: width stack-n: a group name is a whole word that does not start with X}
    bad_group_min        {*bad_group_min.tcl line 7: device XN0: W narrow = 0.355 is under the nfet_01v8 minimum of 0.36 um}
    bad_group_type       {*bad_group_type.tcl line 5: width stack: XP0 is pfet_01v8 but XN0 is nfet_01v8}
    bad_group_length     {*bad_group_length.tcl line 5: width stack_n: XN0 has L 0.15 but XN1 has L 0.18}
    bad_import_missing   {*bad_import_missing.tcl line 5: widths dose_nothing: no table */tables/dose_nothing.tcl}
    bad_import_self      {*bad_import_self.tcl line 6: widths bad_import_self: a table cannot import its own widths}
    bad_import_clash     {*bad_import_clash.tcl line 6: widths groups: group stack_n is also defined on line 5}
    bad_import_clash_late {*bad_import_clash_late.tcl line 6: width stack_n: also imported from groups}
    bad_import_type      {*bad_import_type.tcl line 6: device XP0: group stack_n of groups is for nfet_01v8 at L 0.15, not pfet_01v8 at L 0.165}
    bad_import_none      {*bad_import_none.tcl line 5: widths widths: widths has no width groups}
    bad_import_garbled   {*bad_import_garbled.tcl line 5: widths bad_group_unused: */bad_group_unused.tcl line 6: width spare: no device uses the group}
    bad_import_loop      {*bad_import_loop.tcl line 6: widths bad_import_loop_back: */bad_import_loop_back.tcl line 6: widths bad_import_loop: imports run in a loop through bad_import_loop}
    bad_import_path      {*bad_import_path.tcl line 5: widths ../tables/groups: a cell name is a whole word}
    bad_storage_net      {*bad_storage_net.tcl line 10: storage: QI is not a net of the devices}
    bad_storage_supply   {*bad_storage_supply.tcl line 10: storage: VPWR is not a net of the devices}
    bad_storage_gate     {*bad_storage_gate.tcl line 5: storage: dose_case_1 is not a latch}
    bad_storage_twice    {*bad_storage_twice.tcl line 11: storage: given twice}
    bad_storage_repeat   {*bad_storage_repeat.tcl line 10: storage: M and m are one net in SPICE}
    bad_storage_empty    {*bad_storage_empty.tcl line 10: storage: no nodes given}
    bad_storage_name     {*bad_storage_name.tcl line 10: storage: x.y is not a net name}
    bad_reference_storage_noref {*bad_reference_storage_noref.tcl line 6: reference_storage: the table names no hs reference}
    bad_upset_missing    {*bad_upset_missing.tcl line 11: upset: no table dose_nothing.tcl beside this one}
    bad_upset_self       {*bad_upset_self.tcl line 11: upset: a latch cannot be judged against itself}
    bad_upset_nostorage  {*bad_upset_nostorage.tcl line 10: upset: the table has no storage nodes to pulse}
    bad_upset_field      {*bad_upset_field.tcl line 11: upset: extra field, expected 1, got 2}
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

# storage nodes
test table-storage {a latch gives its storage nodes, the reference's and the latch it is judged against} -body {
    set table [dose::table::load [case storage]]
    list [dict get $table storage] [dict get $table reference_storage] [dict get $table upset]
} -result {{M Q} {a_592_149 a_386_326} bad_latch_twice}

test table-storage-none {a table without storage lines gives none} -body {
    set table [dose::table::load [case groups]]
    list [dict get $table storage] [dict get $table reference_storage] [dict get $table upset]
} -result {{} {} {}}

test table-storage-latch {dose_dlxtp_st_1 stores on M and QI, and dlxtp_1 on a_592_149 and a_386_326} -body {
    set table [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
    list [dict get $table storage] [dict get $table reference_storage] [dict get $table upset]
} -result {{M QI} {a_592_149 a_386_326} {}}

# width groups
test table-group-devices {a group gives its width to each of its devices} -body {
    set table [dose::table::load [case groups]]
    lmap device [dict get $table devices] {
        list [dict get $device name] [dict get $device w] [dict get $device group]
    }
} -result {{XP0 1.12 stack_p} {XP1 1.12 stack_p} {XP2 0.42 {}} {XN0 0.74 stack_n} {XN1 0.74 stack_n} {XN2 0.42 feedback_n}}

test table-group-widths {the table's own groups come in file order, with nothing imported} -body {
    set table [dose::table::load [case groups]]
    list [dict get $table widths] [dict get $table imported]
} -result {{stack_p 1.12 stack_n 0.74 feedback_n 0.42} {}}

test table-group-min {an nfet group at 0.36 um is accepted} -body {
    set device [lindex [dict get [dose::table::load [case group_min]] devices] 1]
    list [dict get $device w] [dict get $device group]
} -result {0.36 narrow}

test table-groups-order {groups lists each group in file order with its devices} -body {
    dose::table::groups [dose::table::load [case groups]]
} -result {{name stack_p w 1.12 devices {XP0 XP1} type pfet_01v8 l 0.165} {name stack_n w 0.74 devices {XN0 XN1} type nfet_01v8 l 0.15} {name feedback_n w 0.42 devices XN2 type nfet_01v8 l 0.15}}

test table-groups-none {a table without width lines has no groups} -body {
    dose::table::groups [dose::table::load [case widths]]
} -result {}

test table-groups-mixed {groups refuses a group over two types} -body {
    set table [dose::table::load [case groups]]
    set devices [dict get $table devices]
    lset devices 2 [dict replace [lindex $devices 2] group feedback_n]
    dict set table devices $devices
    dose::table::groups $table
} -returnCodes error -result {width feedback_n: XP2 is pfet_01v8 but XN2 is nfet_01v8}

test table-groups-real {dose_stnand2_1 has four groups over its ten devices} -body {
    lmap group [dose::table::groups [dose::table::load [file join $root cells dose_stnand2_1.tcl]]] {
        list [dict get $group name] [dict get $group w] [dict get $group devices]
    }
} -result {{stack_p 1.14 {XP0A XP0B XP1A XP1B}} {stack_n 0.84 {XN0A XN0B XN1A XN1B}} {feedback_p 0.42 XP2} {feedback_n 0.42 XN2}}

# import width groups
test table-import {imported groups size devices, and the table keeps its own lines around the import} -body {
    set table [dose::table::load [case import]]
    list [dict get $table cell] [dict get $table widths] [dict get $table imported] \
        [lmap device [dict get $table devices] {
            list [dict get $device name] [dict get $device w] [dict get $device group]
        }] [lmap group [dose::table::groups $table] {dict get $group name}]
} -result {dose_case_2 {feedback_p 0.5} {stack_p {groups 1.12} stack_n {groups 0.74} feedback_n {groups 0.42}} {{XP2 0.5 feedback_p} {XP0 1.12 stack_p} {XP1 1.12 stack_p} {XN0 0.74 stack_n} {XN1 0.74 stack_n} {XN2 0.42 {}}} feedback_p}

test table-import-after-error {a refused import leaves the next load clean} -body {
    catch {dose::table::load [case bad_import_loop]}
    dict get [dose::table::load [case import]] imported
} -result {stack_p {groups 1.12} stack_n {groups 0.74} feedback_n {groups 0.42}}

test table-import-stbuf {dose_stbuf_2 takes the stage widths of dose_stinv_1 and keeps its output widths} -body {
    set table [dose::table::load [file join $root cells dose_stbuf_2.tcl]]
    list [dict get $table widths] [dict get $table imported] \
        [lmap device [dict get $table devices] {
            list [dict get $device name] [dict get $device w] [dict get $device group]
        }]
} -result {{} {stack_p {dose_stinv_1 1.17} stack_n {dose_stinv_1 0.75} feedback_p {dose_stinv_1 0.42} feedback_n {dose_stinv_1 0.42}} {{XP0 1.17 stack_p} {XP1 1.17 stack_p} {XP2 0.42 feedback_p} {XN0 0.75 stack_n} {XN1 0.75 stack_n} {XN2 0.42 feedback_n} {XP3A 1.12 {}} {XP3B 1.12 {}} {XN3A 0.74 {}} {XN3B 0.74 {}}}}

# floors of a sizing move
test table-floor-nfet {an nfet may go to 0.36 um up to L = 0.18 um, and to 0.42 um past it} -body {
    list [dose::table::floor nfet_01v8 0.15] [dose::table::floor nfet_01v8 0.18] \
        [dose::table::floor nfet_01v8 0.185]
} -result {0.36 0.36 0.42}

test table-floor-pfet {a pfet may go to 0.42 um at any length} -body {
    list [dose::table::floor pfet_01v8 0.18] [dose::table::floor pfet_01v8 0.185]
} -result {0.42 0.42}

test table-floor-bad-type {floor refuses an unknown type} -body {
    dose::table::floor nokit_nfet 0.15
} -returnCodes error -match glob -result {unknown type nokit_nfet*}

test table-floor-bad-length {floor refuses a garbled length} -body {
    dose::table::floor nfet_01v8 short
} -returnCodes error -result {L short is not a positive number}

# rewrite width lines
set text "# width stack_p 1.12 in a comment stays\ncell dose_case_1\nwidth stack_p     1.12\nwidth  stack_n 0.74  \nwidth feedback_n  0.42\ndevice XP0 pfet_01v8 Y A VPWR VPB stack_p 0.165\n"

test table-rewrite-value {rewrite changes only the values of the named lines} -body {
    dose::table::rewrite $text {stack_p 0.96 stack_n 0.640}
} -result "# width stack_p 1.12 in a comment stays\ncell dose_case_1\nwidth stack_p     0.96\nwidth  stack_n 0.64  \nwidth feedback_n  0.42\ndevice XP0 pfet_01v8 Y A VPWR VPB stack_p 0.165\n"

test table-rewrite-format {values lose their trailing zeros} -body {
    lmap value {0.5 1.0 0.745 1.120 2} {
        lindex [split [dose::table::rewrite $text [list feedback_n $value]] \n] 4
    }
} -result {{width feedback_n  0.5} {width feedback_n  1} {width feedback_n  0.745} {width feedback_n  1.12} {width feedback_n  2}}

test table-rewrite-nothing {an empty dict leaves the text alone} -body {
    expr {[dose::table::rewrite $text {}] eq $text}
} -result 1

test table-rewrite-load {a rewritten table loads with the new widths} -setup {
    set channel [open [case groups]]
    set original [read $channel]
    close $channel
    set path [makeFile [dose::table::rewrite $original {stack_n 0.36}] rewritten.tcl]
} -body {
    dict get [dose::table::load $path] widths
} -cleanup {
    removeFile rewritten.tcl
} -result {stack_p 1.12 stack_n 0.36 feedback_n 0.42}

test table-rewrite-unknown {rewrite refuses a name without a width line} -body {
    dose::table::rewrite $text {stack_q 0.96}
} -returnCodes error -result {width stack_q: no width line for the group}

test table-rewrite-grid {rewrite refuses a value off the grid} -body {
    dose::table::rewrite $text {stack_p 0.963}
} -returnCodes error -result {width stack_p: W 0.963 is off the 0.005 um grid}

test table-rewrite-zero {rewrite refuses a value that is not positive} -body {
    dose::table::rewrite $text {stack_p 0}
} -returnCodes error -result {width stack_p: W 0 is not a positive number}

test table-rewrite-text {rewrite refuses a garbled value} -body {
    dose::table::rewrite $text {stack_p wide}
} -returnCodes error -result {width stack_p: W wide is not a positive number}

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

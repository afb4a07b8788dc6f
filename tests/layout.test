# Drawing helper tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# The placement helpers need no Magic, only the rule table
source [file join $root layout common.tcl]
dose::load_rules [file join $root layout rules.tcl]

proc on_grid {value} {
    set steps [expr {$value / 0.005}]
    expr {abs($steps - round($steps)) < 1e-6}
}

# Check one island: every contact and gate edge on the grid, and every
# contact at least licon.11 from the gate edges beside it
proc island {length {narrow {}}} {
    set columns [list contact [list gate $length] contact [list gate $length] contact]
    set xs [dose::island_x 0.26 $columns]
    set problems {}
    set reach [expr {[dose::r licon_size] / 2.0 + [dose::r licon_gate_space]}]
    foreach index {1 3} {
        set gate [lindex $xs $index]
        foreach drawn [list $length {*}$narrow] {
            lassign [dose::gate_edges $gate $drawn] left right
            if {![on_grid $left] || ![on_grid $right]} {
                lappend problems "gate $index of $drawn off the grid at $left $right"
            }
            if {abs($right - $left - $drawn) > 1e-9} {
                lappend problems "gate $index drawn [expr {$right - $left}] for $drawn"
            }
            if {$left - [lindex $xs $index-1] < $reach - 1e-9
                    || [lindex $xs $index+1] - $right < $reach - 1e-9} {
                lappend problems "gate $index of $drawn too close to a contact"
            }
        }
    }
    foreach index {0 2 4} {
        if {![on_grid [lindex $xs $index]]} {
            lappend problems "contact $index off the grid at [lindex $xs $index]"
        }
    }
    return $problems
}

test layout-even-length {a 0.15 um gate keeps the old placement} -body {
    lmap x [dose::island_x 0.26 {contact {gate 0.15} contact}] {format %.4f $x}
} -result {0.2600 0.4750 0.6900}

test layout-odd-length {a 0.545 um gate lands both edges on the grid} -body {
    island 0.545
} -result {}

test layout-odd-length-edges {the 0.545 um gate sits between grid points} -body {
    set xs [dose::island_x 0.26 {contact {gate 0.545} contact}]
    list [format %.4f [lindex $xs 1]] [lmap edge [dose::gate_edges [lindex $xs 1] 0.545] {format %.3f $edge}] \
        [format %.3f [lindex $xs 2]]
} -result {0.6725 {0.400 0.945} 1.085}

test layout-narrow-in-odd {a 0.15 um gate in a 0.545 um column stays clear} -body {
    island 0.545 {0.15 0.5}
} -result {}

test layout-odd-other {0.155 and 1.005 um gates also land on the grid} -body {
    concat [island 0.155] [island 1.005 0.15]
} -result {}

# Column plans. The painting commands of Magic are stood in for by procedures
# that record each rectangle, so a plan runs here without Magic.
lappend auto_path [file join $root tcl]
package require dose::table
namespace eval stub {
    variable box {}
    variable painted {}
}
proc property {args} {}
proc box {values x0 y0 x1 y1} {
    set ::stub::box [list $x0 $y0 $x1 $y1]
}
proc paint {layer} {
    lappend ::stub::painted $layer $::stub::box
}
namespace eval ::magic {
    proc label {name args} {
        lappend ::stub::labels $name $::stub::box
    }
    proc port {args} {}
}

proc table {name} {
    dose::table::load [file join $::root cells $name.tcl]
}

proc plan_of {cell} {
    source [file join $::root layout $cell.tcl]
    set ::stub::painted {}
    set ::stub::labels {}
    $cell [table $cell]
}

proc count {layer} {
    set total 0
    foreach {painted box} $::stub::painted {
        if {$painted eq $layer} {
            incr total
        }
    }
    return $total
}

test layout-tracks {seven met1 tracks lie clear of both rails} -body {
    lmap track [dose::plan_tracks] {format %.3f $track}
} -result {0.555 0.925 1.295 1.665 2.035 2.405 2.775}

test layout-plan-nand2 {dose_stnand2_1 is drawn 10 sites wide} -body {
    plan_of dose_stnand2_1
} -result 4.8

test layout-plan-contacts {dose_stnand2_1 has 5 poly contacts and a licon row under every contacted node} -body {
    plan_of dose_stnand2_1
    list [count pc] [expr {[count pdc] > 0}] [expr {[count ndc] > 0}]
} -result {5 1 1}

test layout-plan-maj3 {dose_maj3_1 is drawn 28 sites wide} -body {
    plan_of dose_maj3_1
} -result 13.44

test layout-plan-maj3-strips {dose_maj3_1 has an li1 strip beside each other-band supply: four in its first two feedback islands and one at the right edge} -body {
    plan_of dose_maj3_1
    set contacts {}
    foreach {layer box} $::stub::painted {
        if {$layer in {pdc ndc}} {
            lappend contacts [lindex $box 0]
        }
    }

    # li1 that reaches a rail off every contact column
    set strips {}
    foreach {layer box} $::stub::painted {
        lassign [lmap value $box {expr {$value * $dose::grid}}] x0 y0 x1 y1
        if {$layer eq "locali" && [lindex $box 0] ni $contacts && $x1 - $x0 < 1
                && ($y0 < 1e-9 || $y1 > [dose::r row_height] - 1e-9)} {
            lappend strips [format %.3f $x0]
        }
    }
    lsort -real $strips
} -result {0.290 1.655 5.075 6.440 12.980}

# the site count of the table is a hard limit
test layout-sites-at {a table of exactly the drawn 10 sites is drawn} -body {
    source [file join $root layout dose_stnand2_1.tcl]
    set cell [table dose_stnand2_1]
    dict set cell sites 10
    dose_stnand2_1 $cell
} -result 4.8

test layout-sites-past {a cell that needs one site more than its table is refused} -body {
    source [file join $root layout dose_stnand2_1.tcl]
    set cell [table dose_stnand2_1]
    dict set cell sites 9
    dose_stnand2_1 $cell
} -returnCodes error -result {dose_stnand2_1: the drawn cell needs 10 sites (4.775 um), more than the 9 sites of its table}

test layout-sites-wider {a wider device that grows the cell past its sites is refused} -body {
    source [file join $root layout dose_stnand2_1.tcl]
    set cell [table dose_stnand2_1]
    set devices {}
    foreach device [dict get $cell devices] {
        if {[dict get $device name] in {XP2 XN2}} {
            dict set device l 1.0
        }
        lappend devices $device
    }
    dict set cell devices $devices
    dose_stnand2_1 $cell
} -returnCodes error -match glob -result {dose_stnand2_1: the drawn cell needs 12 sites (*um), more than the 10 sites of its table}

test layout-sites-stinv {dose_stinv_1, drawn by its own procedure, is refused one site short} -body {
    source [file join $root layout dose_stinv_1.tcl]
    set cell [table dose_stinv_1]
    dict set cell sites 5
    dose_stinv_1 $cell
} -returnCodes error -result {dose_stinv_1: the drawn cell needs 6 sites (2.625 um), more than the 5 sites of its table}

# plans that do not fit their table
proc nand2_plan {columns} {
    dose::plan dose_stnand2_1 [table dose_stnand2_1] $columns
}
set nand2 {
    {node VPWR VGND} {gate A XP0A XN0A} {node pfb n0} {gate B XP1B XN0B}
    {node Y nfb} {gate A XP1A XN1A} {node pfb n1} {gate B XP0B XN1B}
    {node VPWR Y} {gap} {node pfb nfb} {gate Y XP2 XN2} {node VGND VPWR}
}

test layout-plan-missing-device {a table device left out of the plan is named} -body {
    nand2_plan [lreplace $nand2 11 11 {gate Y XP2 -}]
} -returnCodes error -result {dose_stnand2_1: device XN2 of the table is not in the plan}

test layout-plan-twice {a device drawn twice is refused} -body {
    nand2_plan [lreplace $nand2 3 3 {gate B XP0A XN0B}]
} -returnCodes error -result {dose_stnand2_1: column 3: device XP0A is drawn twice}

test layout-plan-unknown {a device that is not in the table is refused} -body {
    nand2_plan [lreplace $nand2 1 1 {gate A XP9 XN0A}]
} -returnCodes error -result {dose_stnand2_1: column 1: device XP9 is not in the table}

test layout-plan-band {an nfet in the p band is refused} -body {
    nand2_plan [lreplace $nand2 1 1 {gate A XN0A XP0A}]
} -returnCodes error -result {dose_stnand2_1: column 1: device XN0A is a nfet_01v8, not in the p band}

test layout-plan-kind {an unknown column kind is refused} -body {
    nand2_plan [lreplace $nand2 9 9 {space}]
} -returnCodes error -result {dose_stnand2_1: column 9: unknown column kind space}

test layout-plan-ends {a plan that starts with a gate is refused} -body {
    nand2_plan [lrange $nand2 1 end]
} -returnCodes error -result {dose_stnand2_1: a plan starts and ends with a node column}

test layout-plan-cross {VPWR in the n band between two gates is refused} -body {
    nand2_plan [lreplace $nand2 2 2 {node pfb VPWR}]
} -returnCodes error -result {dose_stnand2_1: column 2: VPWR outside its own band needs a gap or the cell edge beside it}

test layout-plan-cross-both {VGND and VPWR outside their bands in one column before the last are refused} -body {
    nand2_plan [lreplace $nand2 10 10 {node VGND VPWR}]
} -returnCodes error -result {dose_stnand2_1: column 10: VGND in the p band and VPWR in the n band share a column only at the right edge}

test layout-plan-cross-gap {VGND in the p band after a gap takes its strip on the left, and a plan without such a column takes none} -body {
    set plain [dose::plan_strips dose_stnand2_1 $nand2]
    set strips [dose::plan_strips dose_stnand2_1 [lreplace $nand2 10 10 {node VGND nfb}]]
    list $plain $strips
} -result {{} {10 {VGND -1}}}

test layout-plan-widths {devices of unequal width on one contact are refused} -body {
    nand2_plan [lreplace $nand2 9 11 {gate Y XP2 XN2}]
} -returnCodes error -result {dose_stnand2_1: column 8: devices sharing the VPWR contacts differ in width}

test layout-plan-no-node {a device with no diffusion beside it is refused} -body {
    nand2_plan [lreplace $nand2 10 10 {node - nfb}]
} -returnCodes error -result {dose_stnand2_1: column 11: device XP2 has no p diffusion node beside it}

test layout-plan-track-count {eight nets that all overlap find no eighth track} -body {
    set case [dose::table::load [file join $here cases tables plan_tracks.tcl]]
    set columns {{node VPWR -}}
    for {set i 1} {$i <= 16} {incr i} {
        lappend columns [list gate [string index ABCDEFGH [expr {($i - 1) % 8}]] XP$i -] {node VPWR -}
    }
    lappend columns {gap} {node - Y} {gate A - XN0} {node - VGND}
    dose::plan dose_case_1 $case $columns
} -returnCodes error -result {dose_case_1: no free met1 track for net H}

# the latch: split gates, and nets on two straps
test layout-plan-latch {dose_dlxtp_st_1 is drawn 19 sites wide} -body {
    format %.2f [plan_of dose_dlxtp_st_1]
} -result 9.12

test layout-plan-latch-contacts {dose_dlxtp_st_1 has 12 poly contacts: 8 gates and 2 split gates} -body {
    plan_of dose_dlxtp_st_1
    count pc
} -result 12

# the DICE latch: every net on the tracks that its plan gives
test layout-plan-dice {dose_dlxtp_dice_1 is drawn 26 sites wide} -body {
    format %.2f [plan_of dose_dlxtp_dice_1]
} -result 12.48

# Draw dose_dlxtp_dice_1 with its routes changed, or with none
proc dice_with {changes} {
    set ::route_changes $changes
    rename dose::plan dose::drawn_plan
    proc dose::plan {cell table columns {routes {}}} {
        if {$::route_changes eq "none"} {
            set routes {}
        } else {
            set routes [dict merge $routes $::route_changes]
        }
        dose::drawn_plan $cell $table $columns $routes
    }
    try {
        plan_of dose_dlxtp_dice_1
    } finally {
        rename dose::plan {}
        rename dose::drawn_plan dose::plan
    }
}

test layout-route-none {without its routes the DICE plan finds no track for a storage net} -body {
    dice_with none
} -returnCodes error -match glob -result {dose_dlxtp_dice_1: no free met1 track for net S*}

test layout-route-low {track 0 is refused} -body {
    dice_with {GN {0}}
} -returnCodes error -result {dose_dlxtp_dice_1: net GN: track 0 is not one of 1 to 7}

test layout-route-high {track 8 is refused} -body {
    dice_with {GP {8 8 8 8}}
} -returnCodes error -result {dose_dlxtp_dice_1: net GP: track 8 is not one of 1 to 7}

test layout-route-links {a route with one link too few is refused} -body {
    dice_with {S1 {4}}
} -returnCodes error -result {dose_dlxtp_dice_1: net S1 has 3 points, so 2 links, but its route gives 1}

test layout-route-taken {a link on a track that another net holds is refused} -body {
    dice_with {S2 {7 7}}
} -returnCodes error -match glob -result {dose_dlxtp_dice_1: net S2: track 7 is not free from column * to column *}

test layout-route-reach {a link that a node's li1 cannot reach is refused} -body {
    dice_with {S1 {7 4}}
} -returnCodes error -match glob -result {dose_dlxtp_dice_1: net S1: track 7 is not free from column * to column *}

test layout-route-unknown {a route of a net that is not in the plan is refused} -body {
    dice_with {nokit {1}}
} -returnCodes error -result {dose_dlxtp_dice_1: routed net nokit is not in the plan}

# Tracks over a pin's li1 where a router's mcon lands inside the pin and
# its via1 pad keeps met1 spacing from every painted met1 shape
proc landings {pin} {
    set grid $dose::grid
    lassign [lmap value [dict get $::stub::labels $pin] {expr {$value * $grid}}] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set cut [expr {[dose::r mcon_size] / 2.0}]
    set reach [expr {[dose::r via_size] / 2.0 + [dose::r met1_via_enclosure_end]}]
    set high [expr {[dose::r via_size] / 2.0 + [dose::r met1_via_enclosure]}]
    set space [dose::r met1_space]
    set found {}
    foreach track [dose::plan_tracks] {
        if {$track - $cut < $y0 - 1e-9 || $track + $cut > $y1 + 1e-9} {
            continue
        }
        set clear 1
        foreach {layer box} $::stub::painted {
            if {$layer ne "metal1"} {
                continue
            }
            lassign [lmap value $box {expr {$value * $grid}}] a0 b0 a1 b1
            if {$a0 < $x + $reach + $space - 1e-9 && $a1 > $x - $reach - $space + 1e-9 &&
                    $b0 < $track + $high + $space - 1e-9 && $b1 > $track - $high - $space + 1e-9} {
                set clear 0
            }
        }
        if {$clear} {
            lappend found [format %.3f $track]
        }
    }
    return $found
}

# pins that have no strap of their own
test layout-access-pins {D, GATE and Q of dose_dlxtp_st_1, GATE and Q of the DICE latch and the outputs of dose_maj3_1 and dose_stbuf_2 each have a landing} -body {
    set result {}
    foreach {cell pins} {dose_dlxtp_st_1 {D GATE Q} dose_dlxtp_dice_1 {GATE Q} dose_maj3_1 X dose_stbuf_2 X} {
        plan_of $cell
        foreach pin $pins {
            lappend result $pin [expr {[llength [landings $pin]] > 0}]
        }
    }
    set result
} -result {D 1 GATE 1 Q 1 GATE 1 Q 1 X 1 X 1}

test layout-access-landing-check {the landing check finds none under a met1 shape across the pin} -body {
    plan_of dose_dlxtp_st_1
    lassign [dict get $::stub::labels D] x0 y0 x1 y1
    lappend ::stub::painted metal1 [list [expr {$x0 - 100}] 0 [expr {$x1 + 100}] [expr {round([dose::r row_height] / $dose::grid)}]]
    landings D
} -result {}

test layout-access-blocked {a pin with seven straps across it leaves a net without a track} -body {
    set case [dose::table::load [file join $here cases tables plan_access.tcl]]
    set columns {{node VPWR -}}
    foreach net {A B C D E} {
        lappend columns [list gate $net XP$net -] {node VPWR -}
    }
    lappend columns {gate P XPP -} {node Y -}
    foreach net {A B C D E} {
        lappend columns {gap} {node VPWR -} [list gate $net XQ$net -] {node VPWR -}
    }
    lappend columns {gap} {node - Y} {gate A - XN0} {node - VGND}
    dose::plan dose_case_2 $case $columns
} -returnCodes error -match glob -result {dose_case_2: no free met1 track for net *}

# mcon cuts in the LEF
set lef_text "MACRO dose_case\n  SIZE 1.0 BY 3.33 ;\n  OBS\n      LAYER li1 ;\n        RECT 0.1 0.2 0.3 0.4 ;\n  END\nEND dose_case\nEND LIBRARY\n"

proc lef_case {text cuts} {
    set path [file join [temporaryDirectory] lef_cuts.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set dose::cuts $cuts
    try {
        dose::lef_cuts dose_case $path
        set channel [open $path r]
        set result [read $channel]
        close $channel
    } finally {
        file delete $path
    }
    return $result
}

test layout-lef-cuts {the cuts join the end of the OBS, once each} -body {
    lef_case $lef_text {{0.155 -0.085 0.325 0.085} {0.155 -0.085 0.325 0.085} {0.5 1.2 0.67 1.37}}
} -result "MACRO dose_case\n  SIZE 1.0 BY 3.33 ;\n  OBS\n      LAYER li1 ;\n        RECT 0.1 0.2 0.3 0.4 ;\n      LAYER mcon ;\n        RECT 0.155 -0.085 0.325 0.085 ;\n        RECT 0.500 1.200 0.670 1.370 ;\n  END\nEND dose_case\nEND LIBRARY\n"

test layout-lef-cuts-no-obs {a LEF without an OBS gets one} -body {
    lef_case "MACRO dose_case\n  SIZE 1.0 BY 3.33 ;\n  END dose_case\nEND LIBRARY\n" {{0.5 1.2 0.67 1.37}}
} -result "MACRO dose_case\n  SIZE 1.0 BY 3.33 ;\n  OBS\n      LAYER mcon ;\n        RECT 0.500 1.200 0.670 1.370 ;\n  END\n  END dose_case\nEND LIBRARY\n"

test layout-lef-cuts-twice {a LEF that already lists mcon is refused} -body {
    lef_case [string map {"LAYER li1" "LAYER mcon"} $lef_text] {{0.5 1.2 0.67 1.37}}
} -returnCodes error -match glob -result {dose_case: * already lists mcon cuts}

test layout-lef-cuts-none {a cell without a cut is refused} -body {
    lef_case $lef_text {}
} -returnCodes error -result {dose_case: no mcon cut was painted}

test layout-lef-cuts-garbled {a LEF with neither OBS nor end line is refused} -body {
    lef_case "MACRO dose_case\n" {{0.5 1.2 0.67 1.37}}
} -returnCodes error -match glob -result {dose_case: * has neither an OBS nor an END dose_case line}

# Find the closest pair of separate shapes on one layer, in um
proc closest {layer} {
    set shapes {}
    foreach {painted box} $::stub::painted {
        if {$painted eq $layer} {
            lappend shapes [lmap value $box {expr {$value * $dose::grid}}]
        }
    }
    set closest 1e9
    foreach first $shapes {
        lassign $first a0 b0 a1 b1
        foreach second $shapes {
            lassign $second c0 d0 c1 d1
            set dx [expr {max($c0 - $a1, $a0 - $c1)}]
            set dy [expr {max($d0 - $b1, $b0 - $d1)}]
            if {$dx <= 1e-9 && $dy <= 1e-9} {
                continue
            }
            set gap [expr {$dx > 0 && $dy > 0 ? hypot($dx, $dy) : max($dx, $dy)}]
            set closest [expr {min($closest, $gap)}]
        }
    }
    format %.3f $closest
}

test layout-plan-spacing {short gates keep li.3, poly.2 and met1.2 in every column plan} -body {
    lmap cell {dose_stnand2_1 dose_stnor2_1 dose_maj3_1 dose_dlxtp_st_1 dose_dlxtp_dice_1} {
        plan_of $cell
        lmap {layer space} {locali li1_space poly poly_space metal1 met1_space} {
            expr {[closest $layer] >= [dose::r $space]}
        }
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}

test layout-split-rows {a split gate at n 0.64 um and p 1.0 um puts its contacts at 1.19 and 1.735 um} -body {
    lmap y [dose::split_rows dose_case_1 3 0.64 1.0] {format %.3f $y}
} -result {1.190 1.735}

test layout-split-at {fingers of n 0.645 um and p 1.0 um just fit a split gate} -body {
    lmap y [dose::split_rows dose_case_1 3 0.645 1.0] {format %.3f $y}
} -result {1.195 1.735}

test layout-split-past {fingers of n 0.65 um and p 1.0 um do not fit a split gate} -body {
    dose::split_rows dose_case_1 3 0.65 1.0
} -returnCodes error -result {dose_case_1: column 3: a split gate with fingers of n 0.65 um and p 1.0 um leaves no room for its two poly contacts}

proc split_plan {columns} {
    dose::plan dose_case_1 [dose::table::load [file join $::here cases tables plan_split.tcl]] $columns
}

test layout-split-one-band {a split gate with one device is refused} -body {
    split_plan {{node Y Y} {gate {A B} XP0 -} {node VPWR VGND} {gate {B A} XP1 XN1} {node Y Y}}
} -returnCodes error -result {dose_case_1: column 1: a split gate needs a device in each band}

test layout-split-three-nets {a gate with three nets is refused} -body {
    split_plan {{node Y Y} {gate {A B Y} XP0 XN0} {node VPWR VGND} {gate {B A} XP1 XN1} {node Y Y}}
} -returnCodes error -result {dose_case_1: column 1: a gate has one net, or a p and an n net, got {A B Y}}

test layout-split-no-hub {crossed split gates on nets with no node column find no track} -body {
    split_plan {{node Y Y} {gate {A B} XP0 XN0} {node VPWR VGND} {gate {B A} XP1 XN1} {node Y Y}}
} -returnCodes error -result {dose_case_1: no free met1 track for net A}

test layout-split-reach {a gate keeps its centre and its poly contacts clear of the node columns} -body {
    lmap reach [list [dose::Reach 1 0.15] [dose::Reach 1 0.15 1] [dose::Reach 0 0.15] [dose::Reach 0 0.15 1] [dose::Reach 1 0.545 1]] {
        lmap value $reach {format %.4f $value}
    }
} -result {{0.2150 0.3400} {0.2150 0.3400} {0.1800 0.2400} {0.1800 0.2750} {0.4125 0.3400}}

cleanupTests

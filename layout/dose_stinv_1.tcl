# dose_stinv_1 layout

# The series stacks share one island: VPWR/VGND, pfb/nfb and Y columns with
# the A gates between, repeated mirror-wise for each finger. XP2 and XN2 share
# a second island to the right, whose outer column is VGND in the p band and
# VPWR in the n band. VPWR reaches its rail on met1, and VGND on an li1 strip
# along the right edge, because the two would cross on li1.
proc dose_stinv_1 {table} {
    set cell [dict get $table cell]
    set rules [array get dose::rule]
    foreach device [dict get $table devices] {
        set name [dict get $device name]
        set width($name) [dict get $device w]
        set length($name) [dict get $device l]
        set fingers($name) [dose::table::fingers [dict get $device type] [dict get $device w] $rules]
    }

    # finger counts
    set stack [lsort -unique [list $fingers(XP0) $fingers(XP1) $fingers(XN0) $fingers(XN1)]]
    if {[llength $stack] != 1} {
        error "$cell: XP0, XP1, XN0 and XN1 need [join $stack { and }] fingers; the stack is drawn with one count"
    }
    if {$fingers(XP2) != 1 || $fingers(XN2) != 1} {
        error "$cell: XP2 and XN2 are drawn as one finger each"
    }
    set count [lindex $stack 0]

    # columns of the stack island: node pattern R fb Y fb R ...
    set pattern {rail feedback output feedback}
    set columns {}
    set nodes {}
    set gate_p {}
    set gate_n {}
    set length_p {}
    set length_n {}
    for {set k 0} {$k <= 2 * $count} {incr k} {
        lappend nodes [lindex $pattern [expr {$k % 4}]]
        lappend columns contact
        if {$k == 2 * $count} {
            break
        }
        if {$k % 4 == 0 || $k % 4 == 3} {
            set p XP0
            set n XN0
        } else {
            set p XP1
            set n XN1
        }
        lappend columns [list gate [expr {max($length($p), $length($n))}]]
        lappend nodes gate
        lappend gate_p [expr {$width($p) / $count}]
        lappend gate_n [expr {$width($n) / $count}]
        lappend length_p $length($p)
        lappend length_n $length($n)
    }
    set feedback_columns [list contact [list gate [expr {max($length(XP2), $length(XN2))}]] contact]

    # x positions before centring
    set left [expr {[dose::r diff_space] / 2.0 + [dose::r licon_diff_enclosure] + [dose::r licon_size] / 2.0}]
    set xs [dose::island_x $left $columns]
    set start [expr {[lindex $xs end] + [dose::island_gap]}]
    set feedback_xs [dose::island_x $start $feedback_columns]
    set outer [lindex $feedback_xs end]
    set strip [expr {$outer + [dose::r licon_size] / 2.0 + [dose::r li1_space]}]
    set needed [expr {$strip + [dose::r li1_width] + [dose::r li1_space] / 2.0}]
    set cell_width [dose::cell_width $cell $table $needed]
    set shift [dose::snap [expr {($cell_width - $needed) / 2.0}]]
    set moved {}
    foreach x $xs {
        lappend moved [expr {$x + $shift}]
    }
    set xs $moved
    set moved {}
    foreach x $feedback_xs {
        lappend moved [expr {$x + $shift}]
    }
    set feedback_xs $moved
    set outer [lindex $feedback_xs end]

    dose::template $cell $cell_width

    # pin pad rows: the poly contact row, grown to reach the met1 track above it
    set y [dose::r polycon_y]
    set pad_half [expr {[dose::r licon_size] / 2.0 + [dose::r li1_licon_enclosure_end]}]
    set track [expr {[dose::r met1_offset] + ceil(($y - [dose::r met1_offset]) / [dose::r met1_pitch]) * [dose::r met1_pitch]}]
    set pad_bottom [expr {$y - $pad_half}]
    set pad_top [expr {max($y + $pad_half, $track + [dose::r mcon_size] / 2.0)}]
    set n_limit [expr {$pad_bottom - [dose::r li1_space] - [dose::r li1_licon_enclosure_end]}]
    set p_limit [expr {$pad_top + [dose::r li1_space] + [dose::r li1_licon_enclosure_end]}]

    # diffusion, gates and contacts
    set li_p [dose::island_band p $xs $columns $gate_p $length_p $p_limit]
    set li_n [dose::island_band n $xs $columns $gate_n $length_n $n_limit]
    set feedback_li_p [dose::island_band p $feedback_xs $feedback_columns [list $width(XP2)] [list $length(XP2)] $p_limit]
    set feedback_li_n [dose::island_band n $feedback_xs $feedback_columns [list $width(XN2)] [list $length(XN2)] $n_limit]
    set gate 0
    foreach x $xs column $columns {
        if {[lindex $column 0] eq "gate"} {
            dose::gate_poly $x [lindex $length_n $gate] [lindex $length_p $gate]
            incr gate
        }
    }
    dose::gate_poly [lindex $feedback_xs 1] $length(XN2) $length(XP2)

    # A: poly bar over every stack gate, contact between the first two gates
    set first_gate [lindex $xs 1]
    set last_gate [lindex $xs end-1]
    set bar_half [expr {[dose::r licon_size] / 2.0 + [dose::r licon_poly_enclosure]}]
    set gate_half [expr {[lindex $columns 1 1] / 2.0}]
    dose::rect poly [expr {$first_gate - $gate_half}] [expr {$y - $bar_half}] \
        [expr {$last_gate + [lindex $columns end-1 1] / 2.0}] [expr {$y + $bar_half}]
    set contact_x [lindex $xs 2]
    set half [expr {[dose::r licon_size] / 2.0}]
    dose::rect pc [expr {$contact_x - $half}] [expr {$y - $half}] [expr {$contact_x + $half}] [expr {$y + $half}]
    set output_x [lindex $xs [lsearch $nodes output]]
    set a_left [expr {[lindex $xs 0] - $half}]
    set a_right [expr {$output_x - $half - [dose::r li1_space]}]
    dose::rect locali $a_left $pad_bottom $a_right $pad_top

    # rails: li1 from each rail column to its rail
    set height [dose::r row_height]
    foreach x $xs node $nodes index [dose::indices [llength $xs]] {
        if {$node ne "rail"} {
            continue
        }
        lassign [dict get $li_p $index] y0 y1
        dose::rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] $height
        lassign [dict get $li_n $index] y0 y1
        dose::rect locali [expr {$x - $half}] 0 [expr {$x + $half}] $y0
    }

    # Y: li1 through every output column, and across to the feedback gate
    set feedback_gate [lindex $feedback_xs 1]
    foreach x $xs node $nodes index [dose::indices [llength $xs]] {
        if {$node ne "output"} {
            continue
        }
        set top [lindex [dict get $li_p $index] 0]
        set bottom [lindex [dict get $li_n $index] 1]
        dose::rect locali [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    }
    dose::polycon $feedback_gate $y
    dose::rect locali [expr {$output_x - $half}] $pad_bottom $feedback_gate [expr {$y + $pad_half}]

    # pfb and nfb: met1 straps from the first feedback column to the feedback island
    foreach region {p n} li [list $li_p $li_n] feedback_li [list $feedback_li_p $feedback_li_n] {
        set spans [list [dict get $feedback_li 0]]
        set strap_xs [list [lindex $feedback_xs 0]]
        foreach x $xs node $nodes index [dose::indices [llength $xs]] {
            if {$node eq "feedback"} {
                lappend spans [dict get $li $index]
                lappend strap_xs $x
            }
        }
        set strap_y [dose::strap_y $region $spans]
        foreach x $strap_xs {
            dose::mcon $x $strap_y
        }
        set strap_x0 [expr {[lindex $strap_xs 1] - $half - [dose::r met1_mcon_enclosure_end]}]
        set strap_x1 [expr {[lindex $strap_xs 0] + $half + [dose::r met1_mcon_enclosure_end]}]
        set strap_half [expr {$half + [dose::r met1_mcon_enclosure]}]
        dose::rect metal1 $strap_x0 [expr {$strap_y - $strap_half}] $strap_x1 [expr {$strap_y + $strap_half}]
        set strap($region) $strap_y
    }

    # VPWR to the n band of the outer column, on met1
    dose::riser $outer $strap(n)

    # VGND to the p band of the outer column, on li1 along the right edge
    lassign [dict get $feedback_li_p 2] y0 y1
    dose::supply_strip $outer 1 VGND $y0 $y1

    # ports in the hs order
    set indices {}
    set index 1
    foreach pin [dict get $table pins] {
        dict set indices $pin $index
        incr index
    }
    dose::port A locali [dict get $indices A] input signal $a_left $pad_bottom $a_right $pad_top
    dose::port Y locali [dict get $indices Y] output signal [expr {$output_x - $half}] $pad_bottom [expr {$output_x + $half}] $pad_top
    dose::supply_ports $cell_width $indices
    return $cell_width
}

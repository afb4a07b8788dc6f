# DOSE painting helpers

namespace eval dose {
    variable rule
    variable grid 0.005
}

# Load the rule table into dose::rule
proc dose::load_rules {path} {
    variable rule
    if {![file exists $path]} {
        error "rule table not found: $path"
    }
    source $path
}

proc dose::r {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "rule table has no entry $name"
    }
    return $rule($name)
}

# Snap a length in um to the 5 nm grid
proc dose::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc dose::internal {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

# Paint a rectangle. Each li1 to met1 contact is also kept for the LEF,
# which Magic 8.3.629 writes without its cuts (dose::write_views).
proc dose::rect {layer x0 y0 x1 y1} {
    variable cuts
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
    if {$layer eq "viali"} {
        lappend cuts [list $x0 $y0 $x1 $y1]
    }
}

# Port label on a rectangle
proc dose::port {name layer index class use x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    ::magic::label $name FreeSans 20 0 0 0 c $layer
    ::magic::port make $index
    ::magic::port class $class
    ::magic::port use $use
}

# Template: boundary, rails, wells and implants of the hs row
proc dose::template {cell width} {
    set height [r row_height]
    set sites [expr {round($width / [r site_width])}]
    if {abs($sites * [r site_width] - $width) > 1e-6} {
        error "$cell: width $width is not a whole number of sites"
    }

    # boundary and LEF view properties
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    property LEFclass CORE
    property LEFsite unit
    property LEFsymmetry "X Y"

    # no contacts yet for this cell's LEF
    variable cuts {}

    # met1 and li1 rails with mcon every site
    set half [expr {[r rail_width] / 2.0}]
    set li_half [expr {[r li1_rail_width] / 2.0}]
    foreach y [list 0 $height] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        for {set site 0} {$site < $sites} {incr site} {
            set x [expr {[r rail_mcon_offset] + $site * [r rail_mcon_pitch]}]
            rect viali $x [expr {$y - [r mcon_size] / 2.0}] \
                [expr {$x + [r mcon_size]}] [expr {$y + [r mcon_size] / 2.0}]
        }
    }

    # nwell beyond both sides, as in the hs cells
    set overhang [r nwell_overhang]
    rect nwell -$overhang [r nwell_bottom] [expr {$width + $overhang}] [r nwell_top]

    # implants over the whole width, so hs neighbours see no notch
    property MASKHINTS_NSDM "0 [internal [r nsdm_bottom]] [internal $width] [internal [r nsdm_top]]"
    property MASKHINTS_PSDM "0 [internal [r psdm_bottom]] [internal $width] [internal [r psdm_top]]"

    # substrate under the ground rail, for the VNB label
    set x0 [r rail_mcon_offset]
    set x1 [expr {$x0 + [r mcon_size]}]
    rect pwell $x0 -$li_half $x1 $li_half
}

# Supply ports; signal ports are labelled by the cell procedure
proc dose::supply_ports {width indices} {
    set height [r row_height]
    set half [expr {[r rail_width] / 2.0}]
    set x0 [r rail_mcon_offset]
    set x1 [expr {$x0 + [r mcon_size]}]
    set li_half [expr {[r li1_rail_width] / 2.0}]
    port VGND metal1 [dict get $indices VGND] inout ground 0 -$half $width $half
    port VPWR metal1 [dict get $indices VPWR] inout power 0 [expr {$height - $half}] $width [expr {$height + $half}]
    port VNB pwell [dict get $indices VNB] inout ground $x0 -$li_half $x1 $li_half
    port VPB nwell [dict get $indices VPB] inout power $x0 [expr {$height - $li_half}] $x1 [expr {$height + $li_half}]
}

# Distance from a contact column centre to the centre of a gate of length L
proc dose::contact_to_gate {length} {
    return [expr {[r licon_size] / 2.0 + [r licon_gate_space] + $length / 2.0}]
}

# Distance between the last contact of one island and the first of the next
proc dose::island_gap {} {
    return [expr {[r licon_size] + 2 * [r licon_diff_enclosure] + [r diff_space]}]
}

# Vertical extent of a diffusion finger of width w in band n or p
proc dose::band {region width} {
    if {$region eq "n"} {
        set bottom [r ndiff_bottom]
        set top [expr {$bottom + $width}]
        set limit [r band_nfet]
    } else {
        set top [r pdiff_top]
        set bottom [expr {$top - $width}]
        set limit [r band_pfet]
    }
    if {$width > $limit + 1e-9} {
        error "a $region finger of $width um exceeds the band of $limit um"
    }
    return [list [snap $bottom] [snap $top]]
}

# Diffusion contacts in one column, evenly spaced between y0 and y1, with li1 over them
proc dose::contact_column {region x y0 y1} {
    set size [r licon_size]
    set pitch [expr {$size + [r licon_space]}]
    set inner0 [expr {$y0 + [r licon_diff_enclosure_end]}]
    set inner1 [expr {$y1 - [r licon_diff_enclosure_end]}]
    set count [expr {int(floor(($inner1 - $inner0 - $size) / $pitch + 1e-9)) + 1}]
    if {$count < 1} {
        error "no room for a contact between $y0 and $y1 at x = $x"
    }
    set used [expr {$size + ($count - 1) * $pitch}]
    set start [snap [expr {($inner0 + $inner1 - $used) / 2.0}]]
    set layer [expr {$region eq "n" ? "ndc" : "pdc"}]
    set x0 [expr {$x - $size / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + $i * $pitch}]
        rect $layer $x0 $y [expr {$x0 + $size}] [expr {$y + $size}]
    }
    set end [r li1_licon_enclosure_end]
    set top [expr {$start + $used}]
    rect locali $x0 [expr {$start - $end}] [expr {$x0 + $size}] [expr {$top + $end}]
    return [list [expr {$start - $end}] [expr {$top + $end}]]
}

# VPWR from an n-band contact column at x to the top rail: an mcon at y and
# a met1 riser. Returns the riser's half width.
proc dose::riser {x y} {
    mcon $x $y
    set side [expr {[r mcon_size] / 2.0 + [r met1_mcon_enclosure]}]
    rect metal1 [expr {$x - $side}] $y [expr {$x + $side}] [r row_height]
    return $side
}

# The other band's supply from a contact column at x, whose li1 runs from
# y0 to y1, to its rail on an li1 strip one li1 space to the side (-1 left,
# 1 right): VGND of the p band down to the bottom rail, VPWR of the n band
# up to the top rail
proc dose::supply_strip {x side supply y0 y1} {
    set half [expr {[r licon_size] / 2.0}]
    set near [expr {$x + $side * ($half + [r li1_space])}]
    set far [expr {$near + $side * [r li1_width]}]
    set inner [expr {$x - $side * $half}]
    if {$supply eq "VGND"} {
        set jog [list [expr {$y1 - [r li1_width]}] $y1]
        set run [list 0 $y1]
    } else {
        set jog [list $y0 [expr {$y0 + [r li1_width]}]]
        set run [list $y0 [r row_height]]
    }
    rect locali [expr {min($inner, $far)}] [lindex $jog 0] [expr {max($inner, $far)}] [lindex $jog 1]
    rect locali [expr {min($near, $far)}] [lindex $run 0] [expr {max($near, $far)}] [lindex $run 1]
}

# A contact column over diffusion from y0 to y1, kept on its side of the
# contact limit: the highest contact edge in the n band, the lowest in the p band
proc dose::band_contacts {region x y0 y1 limit} {
    if {$region eq "n"} {
        set y1 [expr {min($y1, $limit + [r licon_diff_enclosure_end])}]
    } else {
        set y0 [expr {max($y0, $limit - [r licon_diff_enclosure_end])}]
    }
    return [contact_column $region $x $y0 $y1]
}

# Contact from li1 to met1 with its met1 pad, centred on x y
proc dose::mcon {x y} {
    set half [expr {[r mcon_size] / 2.0}]
    rect viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + [r met1_mcon_enclosure]}]
    set end [expr {$half + [r met1_mcon_enclosure_end]}]
    rect metal1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
}

# Poly contact centred on x y, with its poly pad and li1 pad
proc dose::polycon {x y} {
    set x [snap $x]
    set half [expr {[r licon_size] / 2.0}]
    set side [expr {$half + [r licon_poly_enclosure]}]
    set end [expr {$half + [r licon_poly_enclosure_end]}]
    rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set li_end [expr {$half + [r li1_licon_enclosure_end]}]
    rect locali [expr {$x - $half}] [expr {$y - $li_end}] [expr {$x + $half}] [expr {$y + $li_end}]
}

# One island: a row of contact columns and gates shared by the p and n bands.
# columns alternates {contact} and {gate LENGTH}; devices gives, per gate,
# the p and n finger widths (0 where that band has no device).
# Returns the x centre of every column.
proc dose::island_x {x0 columns} {
    set xs {}
    set x [snap $x0]
    foreach column $columns {
        if {[lindex $column 0] eq "gate"} {
            # A gate whose length is an odd number of grid steps has its
            # centre between grid points, so that both edges land on the grid.
            set length [lindex $column 1]
            set reach [contact_to_gate $length]
            lappend xs [expr {[snap [expr {$x + $reach - $length / 2.0}]] + $length / 2.0}]
            set x [snap [expr {$x + 2 * $reach}]]
        } else {
            lappend xs $x
        }
    }
    return $xs
}

# Left and right edges of a gate of length L centred near x, both on the
# grid. A gate narrower than its column may move half a grid step left.
proc dose::gate_edges {x length} {
    variable grid
    set left [expr {floor(($x - $length / 2.0) / $grid + 1e-6) * $grid}]
    return [list $left [expr {$left + $length}]]
}

# Paint the diffusion, gates and contacts of one island in one band.
# xs are the column centres; widths and lengths hold each gate's finger;
# contact_limit is the highest (n) or lowest (p) contact edge allowed.
# Returns a dict column index -> {y0 y1} of each contact column's li1.
proc dose::island_band {region xs columns widths lengths contact_limit} {
    set extent [expr {[r licon_size] / 2.0 + [r licon_diff_enclosure]}]
    set fet [expr {$region eq "n" ? "scnfet" : "scpfet"}]
    set diff [expr {$region eq "n" ? "ndiff" : "pdiff"}]
    set gates {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        if {[lindex $columns $i 0] eq "gate"} {
            lappend gates $i
        }
    }
    if {[llength $gates] != [llength $widths] || [llength $gates] != [llength $lengths]} {
        error "island has [llength $gates] gates, [llength $widths] widths and [llength $lengths] lengths"
    }

    # diffusion of each device from contact to contact, then its gate
    set span {}
    foreach i $gates width $widths length $lengths {
        lassign [band $region $width] y0 y1
        set left [expr {[lindex $xs [expr {$i - 1}]] - $extent}]
        set right [expr {[lindex $xs [expr {$i + 1}]] + $extent}]
        rect $diff $left $y0 $right $y1
        lassign [gate_edges [lindex $xs $i] $length] x0 x1
        rect $fet $x0 $y0 $x1 $y1
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {[dict exists $span $j]} {
                lassign [dict get $span $j] a b
                if {abs($a - $y0) > 1e-9 || abs($b - $y1) > 1e-9} {
                    error "devices sharing the contact column at x = [lindex $xs $j] differ in width"
                }
            }
            dict set span $j [list $y0 $y1]
        }
    }

    # contacts, kept clear of the poly contact row
    set li {}
    dict for {j extent_y} $span {
        dict set li $j [band_contacts $region [lindex $xs $j] {*}$extent_y $contact_limit]
    }
    return $li
}

# Gate poly of one column from below the n band to above the p band,
# each half at its own band's length, meeting in the poly contact row
proc dose::gate_poly {x n_length p_length} {
    set middle [r polycon_y]
    lassign [gate_edges $x $n_length] x0 x1
    rect poly $x0 [expr {[r ndiff_bottom] - [r poly_endcap]}] $x1 $middle
    lassign [gate_edges $x $p_length] x0 x1
    rect poly $x0 $middle $x1 [expr {[r pdiff_top] + [r poly_endcap]}]
}

# Save the open cell as .mag with its timestamps set to 0, and write GDS and LEF
proc dose::write_views {cell outdir gdsdir} {
    file mkdir [file join $outdir mag] $gdsdir [file join $outdir lef]
    set mag [file join $outdir mag $cell.mag]

    # save from inside the folder, so the cell keeps its bare name
    set here [pwd]
    cd [file join $outdir mag]
    ::magic::save $cell
    cd $here
    set handle [open $mag]
    set text [read $handle]
    close $handle
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set handle [open $mag w]
    puts -nonewline $handle $text
    close $handle

    gds write [file join $gdsdir $cell.gds]
    set lef [file join $outdir lef $cell.lef]
    lef write $lef
    lef_cuts $cell $lef
}

# Add the cell's mcon cuts to the OBS of its LEF, as the hs LEF lists
# them, so that a router does not land its own mcon across one of them.
# Magic 8.3.629 drops every cut layer when it writes LEF.
proc dose::lef_cuts {cell path} {
    variable cuts
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\s*LAYER mcon ;} $text]} {
        error "$cell: $path already lists mcon cuts"
    }
    set lines [list "      LAYER mcon ;"]
    foreach cut [lsort -unique $cuts] {
        lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$cut]
    }
    if {[llength $lines] < 2} {
        error "$cell: no mcon cut was painted"
    }
    set block [join $lines \n]
    if {[regsub {(\n  OBS\n(?:[^\n]*\n)*?)(  END\n)} $text "\\1$block\n\\2" text] != 1} {
        if {[regsub "(\n  END $cell\n)" $text "\n  OBS\n$block\n  END\\1" text] != 1} {
            error "$cell: $path has neither an OBS nor an END $cell line"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc dose::indices {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# Height of a met1 strap that lands an mcon on every li1 span, clear of the rails.
# Prefers a met1 track, so the strap blocks one routing track only.
proc dose::strap_y {region spans} {
    set half [expr {[r mcon_size] / 2.0}]
    set lo -1e9
    set hi 1e9
    foreach span $spans {
        set lo [expr {max($lo, [lindex $span 0] + $half)}]
        set hi [expr {min($hi, [lindex $span 1] - $half)}]
    }
    set pad [expr {$half + [r met1_mcon_enclosure]}]
    set clear [expr {[r rail_width] / 2.0 + [r met1_space] + $pad}]
    if {$region eq "n"} {
        set lo [expr {max($lo, $clear)}]
    } else {
        set hi [expr {min($hi, [r row_height] - $clear)}]
    }
    if {$hi < $lo - 1e-9} {
        error "no room for a $region strap: contacts do not overlap clear of the rail"
    }
    set pitch [r met1_pitch]
    set offset [r met1_offset]
    set centre [expr {($lo + $hi) / 2.0}]
    set track [expr {$offset + round(($centre - $offset) / $pitch) * $pitch}]
    if {$track >= $lo - 1e-9 && $track <= $hi + 1e-9} {
        return [snap $track]
    }
    return [snap $centre]
}

# ---------------------------------------------------------------------------
# Column plans
#
# A cell procedure describes its devices left to right as a list of columns:
#   {node PNET NNET}        contacts or bare diffusion, one net per band, - for none
#   {gate NET PDEVICE NDEVICE}  a gate and the device of each band, - for none
#   {gate {PNET NNET} PDEVICE NDEVICE}  a split gate: the p and n devices on
#                           their own nets, each with its own poly contact
#   {gap}                   a diffusion break in both bands
# A series stack is a run of gates whose nodes between are used nowhere else,
# so they are left bare. A shared diffusion is a node column between two
# gates. A feedback device whose outer node is the other band's supply
# (VGND in the p band, VPWR in the n band) goes last, at the right edge:
# VGND reaches its rail on an li1 strip along the edge and VPWR on a met1
# riser. Elsewhere a node column may hold one such supply when a gap or
# the cell edge lies beside it, and that supply reaches its rail on an li1
# strip there, so a cell can hold several feedback islands. A split gate
# cuts its poly between the bands, as the pass gate and the clocked keeper
# of a latch need: the n contact sits just above the n
# diffusion and the p contact just below the p diffusion. dose::plan paints
# the devices, connects the supplies to their rails, joins each other net
# with one met1 track, and labels the pins.
# W and L come from the device table; the wiring comes only from the plan.
# ---------------------------------------------------------------------------

namespace eval dose {
    variable plan
}

# Tracks on which an internal met1 strap may run: the hs met1 tracks clear
# of both rails
proc dose::plan_tracks {} {
    set half [expr {[r mcon_size] / 2.0 + [r met1_mcon_enclosure]}]
    set low [expr {[r rail_width] / 2.0 + [r met1_space] + $half}]
    set high [expr {[r row_height] - $low}]
    set tracks {}
    for {set y [r met1_offset]} {$y <= $high + 1e-9} {set y [expr {$y + [r met1_pitch]}]} {
        if {$y >= $low - 1e-9} {
            lappend tracks [snap $y]
        }
    }
    return $tracks
}

# Read a plan against the device table: devices, nets and which nodes take contacts
proc dose::plan_read {cell table columns} {
    set devices {}
    foreach device [dict get $table devices] {
        dict set devices [dict get $device name] $device
    }
    set supplies {VGND VNB VPB VPWR}
    set pins [dict get $table pins]

    # count every use of each net
    set uses {}
    set used {}
    set index 0
    foreach column $columns {
        switch -- [lindex $column 0] {
            node {
                if {[llength $column] != 3} {
                    error "$cell: column $index: a node column is {node PNET NNET}, got {$column}"
                }
                foreach net [lrange $column 1 2] {
                    if {$net ne "-"} {
                        dict incr uses $net
                    }
                }
            }
            gate {
                if {[llength $column] != 4} {
                    error "$cell: column $index: a gate column is {gate NET PDEVICE NDEVICE}, got {$column}"
                }
                lassign $column kind net p n
                if {[llength $net] == 2 && ($p eq "-" || $n eq "-")} {
                    error "$cell: column $index: a split gate needs a device in each band"
                }
                if {[llength $net] ni {1 2}} {
                    error "$cell: column $index: a gate has one net, or a p and an n net, got {$net}"
                }
                foreach name $net {
                    dict incr uses $name 2
                }
                foreach name [list $p $n] region {p n} {
                    if {$name eq "-"} {
                        continue
                    }
                    if {![dict exists $devices $name]} {
                        error "$cell: column $index: device $name is not in the table"
                    }
                    if {$name in $used} {
                        error "$cell: column $index: device $name is drawn twice"
                    }
                    set type [dict get $devices $name type]
                    if {[string index $type 0] ne $region} {
                        error "$cell: column $index: device $name is a $type, not in the $region band"
                    }
                    lappend used $name
                }
            }
            gap {}
            default {
                error "$cell: column $index: unknown column kind [lindex $column 0]"
            }
        }
        incr index
    }
    foreach name [dict keys $devices] {
        if {$name ni $used} {
            error "$cell: device $name of the table is not in the plan"
        }
    }
    if {[lindex $columns 0 0] ne "node" || [lindex $columns end 0] ne "node"} {
        error "$cell: a plan starts and ends with a node column"
    }

    # a node net used once, and neither a pin nor a supply, is bare diffusion
    set contacted {}
    dict for {net count} $uses {
        dict set contacted $net [expr {$count > 1 || $net in $pins || $net in $supplies}]
    }
    return [list $devices $contacted]
}

# Width of a cell that needs the given span, in whole sites. The table's
# sites line is the most the cell may take.
proc dose::cell_width {cell table needed} {
    set site [r site_width]
    set sites [expr {int(ceil($needed / $site - 1e-9))}]
    if {[dict exists $table sites] && [dict get $table sites] ne {}} {
        set limit [dict get $table sites]
        if {$sites > $limit} {
            error "$cell: the drawn cell needs $sites sites ([format %.3f $needed] um), more than the $limit sites of its table"
        }
    }
    return [snap [expr {$sites * $site}]]
}

# Paint a cell from its column plan. Returns the cell width. Routes, if
# given, pin nets to met1 tracks: NET {TRACK ...} gives the track of each
# link between neighbouring points, counted from 1 at the bottom.
proc dose::plan {cell table columns {routes {}}} {
    variable grid
    lassign [plan_read $cell $table $columns] devices contacted
    set half [expr {[r licon_size] / 2.0}]
    set extent [expr {$half + [r licon_diff_enclosure]}]

    # gate lengths of each column, and each device's finger
    set lengths {}
    set index 0
    foreach column $columns {
        if {[lindex $column 0] eq "gate"} {
            set length 0
            foreach name [lrange $column 2 3] region {p n} {
                if {$name eq "-"} {
                    continue
                }
                set w [dict get $devices $name w]
                set l [dict get $devices $name l]
                band $region $w
                set length [expr {max($length, $l)}]
            }
            if {$length == 0} {
                error "$cell: column $index: a gate with no device"
            }
            dict set lengths $index $length
        }
        incr index
    }

    # the poly contact rows of each split gate
    set rows {}
    set index 0
    foreach column $columns {
        if {[lindex $column 0] eq "gate" && [llength [lindex $column 1]] == 2} {
            lassign [lrange $column 2 3] p n
            dict set rows $index [split_rows $cell $index \
                [dict get $devices $n w] [dict get $devices $p w]]
        }
        incr index
    }

    # x of each column; a bare node sits between its gates and their poly
    # contacts at poly spacing
    set is_contacted {}
    set index 0
    foreach column $columns {
        set flag 0
        if {[lindex $column 0] eq "node"} {
            foreach net [lrange $column 1 2] {
                if {$net ne "-" && [dict get $contacted $net]} {
                    set flag 1
                }
            }
        }
        dict set is_contacted $index $flag
        incr index
    }
    lassign [lrange [lindex $columns end] 1 2] last_p last_n
    set cross_p [expr {$last_p eq "VGND"}]
    set cross_n [expr {$last_n eq "VPWR"}]
    set riser_clear [expr {$half + [r met1_mcon_enclosure_end] + [r met1_space] \
        + [r mcon_size] / 2.0 + [r met1_mcon_enclosure]}]
    set count [llength $columns]
    set strips [plan_strips $cell $columns]
    set strip_step [expr {[r li1_width] + [r li1_space]}]
    set xs {}
    set x [snap [expr {[r diff_space] / 2.0 + $extent}]]
    if {[dict exists $strips 0]} {
        set x [Ceil [expr {max($x, [r li1_space] / 2.0 + $strip_step + $half)}]]
    }
    for {set index 0} {$index < $count} {incr index} {
        set column [lindex $columns $index]
        switch -- [lindex $column 0] {
            node {
                lappend xs $x
            }
            gap {
                lappend xs {}
                set crossing 0
                set before [expr {$index - 1}]
                set after [expr {$index + 1}]
                if {[dict exists $strips $before] && [lindex [dict get $strips $before] 1] == 1} {
                    incr crossing
                }
                if {[dict exists $strips $after] && [lindex [dict get $strips $after] 1] == -1} {
                    incr crossing
                }
                set step [island_gap]
                if {$crossing} {
                    set step [expr {max($step, 2 * $half + $crossing * $strip_step + [r li1_space])}]
                }
                set x [Ceil [expr {$x + $step}]]
            }
            gate {
                set length [dict get $lengths $index]
                set split [dict exists $rows $index]
                lassign [Reach [dict get $is_contacted [expr {$index - 1}]] $length $split] gate_before pad_before
                lassign [Reach [dict get $is_contacted [expr {$index + 1}]] $length $split] gate_after pad_after

                # A gate of an odd number of grid steps has its centre between
                # grid points, and its poly contact snaps half a step either way.
                set slack [expr {[internal $length] % 2 ? $grid / 2.0 : 0}]
                set left [Ceil [expr {$x + max($gate_before, $pad_before + $slack) - $length / 2.0}]]
                set centre [expr {$left + $length / 2.0}]
                lappend xs $centre
                set x [Ceil [expr {$centre + max($gate_after, $pad_after + $slack)}]]

                # The VPWR riser of the last column blocks every met1 track,
                # so the strap that ends on the gate beside it keeps met1
                # spacing from it. Short gates would otherwise bring the two
                # closer than met1.2.
                if {$cross_n && $index == $count - 2} {
                    set x [expr {max($x, [Ceil [expr {$centre + $slack + $riser_clear}]])}]
                }
            }
        }
    }

    # edge: an li1 strip for VGND of the p band, or the diffusion margin
    set last [lindex $xs end]
    if {$cross_p} {
        set needed [expr {$last + $half + [r li1_space] + [r li1_width] + [r li1_space] / 2.0}]
    } else {
        set needed [expr {$last + $extent + [r diff_space] / 2.0}]
    }
    set width [cell_width $cell $table $needed]
    set shift [snap [expr {($width - $needed) / 2.0}]]
    set moved {}
    foreach x $xs {
        lappend moved [expr {$x eq {} ? {} : $x + $shift}]
    }
    set xs $moved
    set last [lindex $xs end]

    template $cell $width

    # rows: the poly contact row and the contact limits of each band
    set y [r polycon_y]
    set pad_half [expr {$half + [r li1_licon_enclosure_end]}]
    set pad_bottom [expr {$y - $pad_half}]
    set pad_top [expr {$y + $pad_half}]
    set tracks [plan_tracks]
    foreach track $tracks {
        if {$track > $y && $track - $half < $pad_top + 1e-9} {
            set pad_top [expr {max($pad_top, $track + $half)}]
        }
    }
    set n_limit [expr {$pad_bottom - [r li1_space] - [r li1_licon_enclosure_end]}]
    set p_limit [expr {$pad_top + [r li1_space] + [r li1_licon_enclosure_end]}]

    # diffusion and gates of each band
    set li1 {}
    foreach region {p n} slot {2 3} node_slot {1 2} limit [list $p_limit $n_limit] {
        set fet [expr {$region eq "n" ? "scnfet" : "scpfet"}]
        set diff [expr {$region eq "n" ? "ndiff" : "pdiff"}]
        set spans {}
        for {set index 0} {$index < $count} {incr index} {
            set column [lindex $columns $index]
            if {[lindex $column 0] ne "gate" || [lindex $column $slot] eq "-"} {
                continue
            }
            set name [lindex $column $slot]
            set w [dict get $devices $name w]
            set l [dict get $devices $name l]
            lassign [band $region $w] y0 y1
            set sides {}
            foreach side [list [expr {$index - 1}] [expr {$index + 1}]] sign {-1 1} {
                set node [lindex $columns $side]
                set net [lindex $node $node_slot]
                if {[lindex $node 0] ne "node" || $net eq "-"} {
                    error "$cell: column $index: device $name has no $region diffusion node beside it"
                }
                set reach [expr {[dict get $contacted $net] ? $extent : 0}]
                lappend sides [expr {[lindex $xs $side] + $sign * $reach}]
                if {[dict get $contacted $net]} {
                    if {[dict exists $spans $side]} {
                        lassign [dict get $spans $side] a b
                        if {abs($a - $y0) > 1e-9 || abs($b - $y1) > 1e-9} {
                            error "$cell: column $side: devices sharing the $net contacts differ in width"
                        }
                    }
                    dict set spans $side [list $y0 $y1]
                }
            }
            lassign $sides left right
            rect $diff $left $y0 $right $y1
            lassign [gate_edges [lindex $xs $index] $l] x0 x1
            rect $fet $x0 $y0 $x1 $y1
            set row $y
            if {[dict exists $rows $index]} {
                set row [lindex [dict get $rows $index] [expr {$region eq "n" ? 0 : 1}]]
            }
            if {$region eq "n"} {
                rect poly $x0 [expr {[r ndiff_bottom] - [r poly_endcap]}] $x1 $row
            } else {
                rect poly $x0 $row $x1 [expr {[r pdiff_top] + [r poly_endcap]}]
            }
        }
        dict for {index extent_y} $spans {
            set net [lindex $columns $index $node_slot]
            set span [band_contacts $region [lindex $xs $index] {*}$extent_y $limit]
            dict lappend li1 $index [list $net {*}$span]
        }
        # a contacted node with no device beside it
        for {set index 0} {$index < $count} {incr index} {
            set column [lindex $columns $index]
            set net [lindex $column $node_slot]
            if {[lindex $column 0] eq "node" && $net ne "-" && [dict get $contacted $net] && ![dict exists $spans $index]} {
                error "$cell: column $index: $net in the $region band has no device beside it"
            }
        }
    }

    # poly contacts, one on every gate and two on a split gate
    for {set index 0} {$index < $count} {incr index} {
        set column [lindex $columns $index]
        if {[lindex $column 0] ne "gate"} {
            continue
        }
        set x [lindex $xs $index]
        if {[dict exists $rows $index]} {
            lassign [lindex $column 1] p_net n_net
            foreach net [list $n_net $p_net] row [dict get $rows $index] {
                polycon $x $row
                dict lappend li1 $index [list $net [expr {$row - $pad_half}] [expr {$row + $pad_half}]]
            }
        } else {
            polycon $x $y
            dict lappend li1 $index [list [lindex $column 1] $pad_bottom [expr {$y + $pad_half}]]
        }
    }

    # supplies in their own band run straight to the rail
    set height [r row_height]
    set edge_low [expr {[r li1_rail_width] / 2.0}]
    set edge_high [expr {$height - $edge_low}]
    dict for {index items} $li1 {
        set x [lindex $xs $index]
        set kept {}
        foreach item $items {
            lassign $item net y0 y1
            if {[lindex $columns $index 0] eq "node" && $net eq "VPWR" && $y0 > $y} {
                rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] $height
                set item [list $net $y0 $edge_high]
            } elseif {[lindex $columns $index 0] eq "node" && $net eq "VGND" && $y1 < $y} {
                rect locali [expr {$x - $half}] 0 [expr {$x + $half}] $y0
                set item [list $net $edge_low $y1]
            }
            lappend kept $item
        }
        dict set li1 $index $kept
    }

    # a column with one net in both bands is joined by li1 across the middle
    dict for {index items} $li1 {
        if {[lindex $columns $index 0] ne "node" || [llength $items] != 2} {
            continue
        }
        lassign $items first second
        if {[lindex $first 0] eq [lindex $second 0]} {
            set low [expr {min([lindex $first 2], [lindex $second 2])}]
            set high [expr {max([lindex $first 1], [lindex $second 1])}]
            set x [lindex $xs $index]
            rect locali [expr {$x - $half}] $low [expr {$x + $half}] $high
            dict set li1 $index [list [list [lindex $first 0] \
                [expr {min([lindex $first 1], [lindex $second 1])}] \
                [expr {max([lindex $first 2], [lindex $second 2])}]]]
        }
    }

    # other bands' supplies before the last column, on li1 strips beside them
    dict for {index entry} $strips {
        lassign $entry supply side
        foreach item [dict get $li1 $index] {
            lassign $item net y0 y1
            if {$net eq $supply} {
                supply_strip [lindex $xs $index] $side $supply $y0 $y1
            }
        }
    }

    # the last column: VGND of the p band on an li1 strip, VPWR of the n band on a met1 riser
    set occupied {}
    set last_index [expr {$count - 1}]
    if {$cross_p} {
        foreach item [dict get $li1 $last_index] {
            lassign $item net y0 y1
            if {$net eq "VGND" && $y0 > $y} {
                supply_strip $last 1 VGND $y0 $y1
            }
        }
    }
    if {$cross_n} {
        foreach item [dict get $li1 $last_index] {
            lassign $item net y0 y1
            if {$net eq "VPWR" && $y1 < $y} {
                set riser_y [snap [expr {($y0 + $y1) / 2.0}]]
                foreach track $tracks {
                    if {$track - $half >= $y0 - 1e-9 && $track + $half <= $y1 + 1e-9} {
                        set riser_y $track
                        break
                    }
                }
                set side [riser $last $riser_y]
                foreach track $tracks {
                    dict lappend occupied $track [list riser [expr {$last - $side}] [expr {$last + $side}]]
                }
            }
        }
    }

    # every other net with points in more than one place gets one met1 track,
    # or, where no one track reaches them all, one strap from a hub to each point
    set nets {}
    dict for {index items} $li1 {
        foreach item $items {
            set net [lindex $item 0]
            if {$net in {VGND VPWR}} {
                continue
            }
            dict lappend nets $net $index
        }
    }
    set order {}
    dict for {net points} $nets {
        set points [lsort -integer -unique $points]
        dict set nets $net $points
        if {[llength $points] > 1} {
            set span [snap [expr {[lindex $xs [lindex $points end]] - [lindex $xs [lindex $points 0]]}]]
            lappend order [list $net $span]
        }
    }
    set order [lsort -real -decreasing -index 1 [lsort -index 0 $order]]
    set strap_end [expr {$half + [r met1_mcon_enclosure_end]}]
    set strap_side [expr {$half + [r met1_mcon_enclosure]}]
    set low_li1 [expr {$edge_low + [r li1_space]}]
    set high_li1 [expr {$edge_high - [r li1_space]}]
    # A signal pin without a strap of its own keeps one met1 track over its
    # li1 free, where a router lands an mcon and a via1. The via1's met1
    # pad is taller than a strap, so the tracks on either side stay free
    # over the pad's width too. Other nets' straps keep clear of all three.
    foreach pin [dict get $table pins] {
        if {$pin in {VGND VNB VPB VPWR} || ![dict exists $nets $pin]} {
            continue
        }
        if {[llength [dict get $nets $pin]] == 1} {
            Access $cell $pin [lindex [dict get $nets $pin] 0]
        }
    }

    # nets with routes of their own, link by link
    dict for {net links} $routes {
        if {![dict exists $nets $net]} {
            error "$cell: routed net $net is not in the plan"
        }
        set points [dict get $nets $net]
        if {[llength $links] != [llength $points] - 1} {
            error "$cell: net $net has [llength $points] points, so [expr {[llength $points] - 1}] links, but its route gives [llength $links]"
        }
        foreach link $links at [lrange $points 1 end] before [lrange $points 0 end-1] {
            if {![string is integer -strict $link] || $link < 1 || $link > [llength $tracks]} {
                error "$cell: net $net: track $link is not one of 1 to [llength $tracks]"
            }
            set pair [list $before $at]
            set best [StrapTrack $net $pair [list [lindex $tracks [expr {$link - 1}]]]]
            if {$best eq {}} {
                error "$cell: net $net: track $link is not free from column $before to column $at"
            }
            Strap $net $pair $best
        }
    }

    foreach entry $order {
        set net [lindex $entry 0]
        if {[dict exists $routes $net]} {
            continue
        }
        set points [dict get $nets $net]
        set best [StrapTrack $net $points]
        if {$best ne {}} {
            Strap $net $points $best
            continue
        }
        # no one track reaches every point: straps from a node column whose
        # li1 crosses the middle, one to each other point, farthest first
        set hub {}
        foreach index $points {
            if {[lindex $columns $index 0] ne "node"} {
                continue
            }
            foreach item [dict get $li1 $index] {
                lassign $item other y0 y1
                if {$other eq $net && $y0 < $y && $y1 > $y} {
                    set hub $index
                }
            }
        }
        if {$hub eq {}} {
            error "$cell: no free met1 track for net $net"
        }
        set others {}
        foreach index $points {
            if {$index != $hub} {
                lappend others [list $index [expr {abs([lindex $xs $index] - [lindex $xs $hub])}]]
            }
        }
        foreach other [lsort -real -decreasing -index 1 $others] {
            set pair [lsort -integer [list $hub [lindex $other 0]]]
            set best [StrapTrack $net $pair]
            if {$best eq {}} {
                error "$cell: no free met1 track for net $net"
            }
            Strap $net $pair $best
        }
    }

    # pins in the table's order, each on the li1 of its first point
    set index 1
    foreach pin [dict get $table pins] {
        if {$pin in {VGND VNB VPB VPWR}} {
            dict set indices $pin $index
            incr index
            continue
        }
        if {![dict exists $nets $pin]} {
            error "$cell: pin $pin is not in the plan"
        }
        set column [lindex [dict get $nets $pin] 0]
        foreach item [dict get $li1 $column] {
            if {[lindex $item 0] eq $pin} {
                lassign $item - y0 y1
            }
        }
        set x [snap [lindex $xs $column]]
        set direction [expr {$pin in [dose::table::outputs $table] ? "output" : "input"}]
        port $pin locali $index $direction signal [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        incr index
    }
    supply_ports $width $indices
    return $width
}

# Node columns before the last that hold the other band's supply, as a
# dict index -> {supply side}, where side is -1 for a strip on the left
# and 1 on the right. The strip takes a gap or the cell edge beside the
# column.
proc dose::plan_strips {cell columns} {
    set strips {}
    set last [expr {[llength $columns] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set column [lindex $columns $index]
        if {[lindex $column 0] ne "node"} {
            continue
        }
        set supplies {}
        if {[lindex $column 1] eq "VGND"} {
            lappend supplies VGND
        }
        if {[lindex $column 2] eq "VPWR"} {
            lappend supplies VPWR
        }
        if {[llength $supplies] == 0} {
            continue
        }
        if {[llength $supplies] == 2} {
            error "$cell: column $index: VGND in the p band and VPWR in the n band share a column only at the right edge"
        }
        if {$index == 0 || [lindex $columns [expr {$index - 1}] 0] eq "gap"} {
            set side -1
        } elseif {[lindex $columns [expr {$index + 1}] 0] eq "gap"} {
            set side 1
        } else {
            error "$cell: column $index: $supplies outside its own band needs a gap or the cell edge beside it"
        }
        dict set strips $index [list [lindex $supplies 0] $side]
    }
    return $strips
}

# The cheapest met1 track for a strap of net joining the points (column
# indices), among the candidate tracks or every track, free of other nets
# along the strap and reachable in li1 from each point. Works on the
# variables of dose::plan. Returns {track cost reach}, where reach lists
# index y0 y1 of each point's li1, or {} if no track serves.
proc dose::StrapTrack {net points {candidates {}}} {
    foreach name {li1 occupied xs tracks half strap_end low_li1 high_li1} {
        upvar 1 $name $name
    }
    if {$candidates eq {}} {
        set candidates $tracks
    }
    lassign [StrapEnds $xs $points $strap_end] x0 x1
    set best {}
    foreach track $candidates {
        # the track must be free of other nets along the strap
        if {![Clear $occupied $track $net $x0 $x1]} {
            continue
        }
        set free 1

        # each point must reach the track in li1, clear of other nets in its column
        set cost 0
        set reach {}
        foreach index $points {
            set mine {}
            set others {}
            foreach item [dict get $li1 $index] {
                if {[lindex $item 0] eq $net} {
                    set mine $item
                } else {
                    lappend others $item
                }
            }
            lassign $mine - y0 y1
            set new0 [expr {min($y0, $track - $half)}]
            set new1 [expr {max($y1, $track + $half)}]
            if {$new0 < $low_li1 - 1e-9 || $new1 > $high_li1 + 1e-9} {
                set free 0
            }
            foreach item $others {
                lassign $item - a b
                if {$new0 < $b + [r li1_space] - 1e-9 && $new1 > $a - [r li1_space] + 1e-9} {
                    set free 0
                }
            }
            set cost [expr {$cost + ($y0 - $new0) + ($new1 - $y1)}]
            lappend reach $index $new0 $new1
        }
        if {$free && ($best eq {} || $cost < [lindex $best 1] - 1e-9)} {
            set best [list $track $cost $reach]
        }
    }
    return $best
}

# True when met1 of net from x0 to x1 on a track keeps met1 spacing from
# every other net already on that track
proc dose::Clear {occupied track net x0 x1} {
    if {![dict exists $occupied $track]} {
        return 1
    }
    foreach taken [dict get $occupied $track] {
        lassign $taken other a b
        if {$other ne $net && $x0 < $b + [r met1_space] - 1e-9 && $x1 > $a - [r met1_space] + 1e-9} {
            return 0
        }
    }
    return 1
}

# Left and right ends of the met1 of a strap over the points
proc dose::StrapEnds {xs points reach} {
    return [list [expr {[snap [lindex $xs [lindex $points 0]]] - $reach}] \
        [expr {[snap [lindex $xs [lindex $points end]]] + $reach}]]
}

# Keep a router's way onto a pin free: the cheapest track that the pin's
# li1 reaches, free together with the tracks on either side over the width
# of a via1 pad, is taken for the pin and its li1 stretched over it. Works
# on the variables of dose::plan.
proc dose::Access {cell pin index} {
    foreach name {li1 occupied xs tracks half strap_end low_li1 high_li1} {
        upvar 1 $name $name
    }
    set x [snap [lindex $xs $index]]
    set reach [expr {[r via_size] / 2.0 + [r met1_via_enclosure_end]}]
    set x0 [expr {$x - $reach}]
    set x1 [expr {$x + $reach}]
    set middle [lindex $tracks [expr {[llength $tracks] / 2}]]
    set best {}
    foreach candidate $tracks {
        set window [list [snap [expr {$candidate - [r met1_pitch]}]] $candidate \
            [snap [expr {$candidate + [r met1_pitch]}]]]
        set free 1
        foreach track $window {
            if {![Clear $occupied $track $pin $x0 $x1]} {
                set free 0
            }
        }
        if {!$free} {
            continue
        }
        set found [StrapTrack $pin [list $index] [list $candidate]]
        if {$found eq {}} {
            continue
        }
        # of equal stretches, the track nearest the middle, so that the
        # windows of pins side by side fall on the same tracks
        lset found 1 [expr {[lindex $found 1] + 1e-3 * abs($candidate - $middle)}]
        if {$best eq {} || [lindex $found 1] < [lindex $best 1] - 1e-9} {
            set best [concat $found [list $window]]
        }
    }
    if {$best eq {}} {
        error "$cell: no free met1 track over pin $pin for a router's mcon and via1"
    }
    lassign $best track cost points window
    Stretch $pin $points
    foreach track $window {
        dict lappend occupied $track [list $pin $x0 $x1]
    }
}

# Stretch the li1 of a net at each point to the new bottom and top that
# dose::StrapTrack gave ({index new0 new1 ...})
proc dose::Stretch {net reach} {
    foreach name {li1 xs half} {
        upvar 1 $name $name
    }
    foreach {index new0 new1} $reach {
        set x [snap [lindex $xs $index]]
        set items {}
        foreach item [dict get $li1 $index] {
            if {[lindex $item 0] eq $net} {
                lassign $item - y0 y1
                if {$new0 < $y0 - 1e-9} {
                    rect locali [expr {$x - $half}] $new0 [expr {$x + $half}] $y0
                }
                if {$new1 > $y1 + 1e-9} {
                    rect locali [expr {$x - $half}] $y1 [expr {$x + $half}] $new1
                }
                set item [list $net [expr {min($y0, $new0)}] [expr {max($y1, $new1)}]]
            }
            lappend items $item
        }
        dict set li1 $index $items
    }
}

# Paint a strap chosen by dose::StrapTrack: li1 out to the track, an mcon
# on each point, and the met1 along the track
proc dose::Strap {net points best} {
    foreach name {li1 occupied xs half strap_end strap_side} {
        upvar 1 $name $name
    }
    lassign $best track cost reach
    Stretch $net $reach
    foreach {index new0 new1} $reach {
        set x [snap [lindex $xs $index]]
        rect viali [expr {$x - $half}] [expr {$track - $half}] [expr {$x + $half}] [expr {$track + $half}]
    }
    lassign [StrapEnds $xs $points $strap_end] x0 x1
    rect metal1 $x0 [expr {$track - $strap_side}] $x1 [expr {$track + $strap_side}]
    dict lappend occupied $track [list $net $x0 $x1]
}

# Distances from a node column to a gate of length L, as a pair. The first
# is to the gate's centre: a contact column keeps licon.11 clear, and a
# bare node keeps poly spacing between the two gates. The second is to the
# gate's poly contact: it keeps li1 spacing to a contact column, because
# either li1 may be stretched past the other to reach its met1 track, and
# two poly contacts across a bare node keep poly spacing between their
# pads. Short gates would otherwise break li.3 and poly.2. The poly
# contacts of a split gate sit beside the bands, so they also keep
# licon.14 to a bare node's diffusion.
proc dose::Reach {contacted length {split 0}} {
    if {$contacted} {
        return [list [contact_to_gate $length] [expr {[r licon_size] + [r li1_space]}]]
    }
    set pad [expr {[r licon_size] / 2.0 + [r licon_poly_enclosure] + [r poly_space] / 2.0}]
    if {$split} {
        set pad [expr {max($pad, [r licon_size] / 2.0 + [r polycon_diff_space])}]
    }
    return [list [expr {([r poly_space] + $length) / 2.0}] $pad]
}

# Round a length in um up to the grid
proc dose::Ceil {value} {
    variable grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# Poly contact rows of a split gate: the n contact as low as licon.14 allows
# above an n finger of width wn, the p contact as high as licon.9 and psdm.5a
# allow below a p finger of width wp. The two poly pads keep poly spacing.
proc dose::split_rows {cell index wn wp} {
    set half [expr {[r licon_size] / 2.0}]
    set pad [expr {$half + [r licon_poly_enclosure_end]}]
    set low [snap [expr {[r ndiff_bottom] + $wn + [r polycon_diff_space] + $half}]]
    set high [snap [expr {[r pdiff_top] - $wp - [r polycon_pdiff_space] - $half}]]
    if {$high - $low < 2 * $pad + [r poly_space] - 1e-9} {
        error "$cell: column $index: a split gate with fingers of n $wn um and p $wp um leaves no room for its two poly contacts"
    }
    return [list $low $high]
}

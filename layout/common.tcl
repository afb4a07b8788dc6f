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

proc dose::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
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
        lassign $extent_y y0 y1
        if {$region eq "n"} {
            set y1 [expr {min($y1, $contact_limit + [r licon_diff_enclosure_end])}]
        } else {
            set y0 [expr {max($y0, $contact_limit - [r licon_diff_enclosure_end])}]
        }
        dict set li $j [contact_column $region [lindex $xs $j] $y0 $y1]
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
    lef write [file join $outdir lef $cell.lef]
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

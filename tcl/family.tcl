# Families of designs

package require Tcl 8.6
package require dose::table 0.1
package require dose::bench 0.1
package require dose::latch 0.1
package provide dose::family 0.1

namespace eval dose::family {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# What a cell does, so that two cells compare equal when they share it:
# a gate's output, inputs and truth table, or a latch's pins by role
proc dose::family::function {table} {
    if {[llength [dict get $table latches]]} {
        lassign [dose::latch::pins $table] output enable data
        return [list latch $output $enable $data]
    }
    lassign [dose::table::gate $table family] output expression inputs
    set truth [lmap levels [dose::table::levels $inputs] {
        dose::bench::evaluate $expression $levels
    }]
    return [list gate $output $inputs $truth]
}

# The family of a cell: its hs reference, then every DOSE cell of its
# function in name order. Each design is a dict of name, kind (reference
# or dose), netlist, table (the DOSE table whose pins and function it
# shares) and lef.
proc dose::family::members {cell netlists references {tables {}}} {
    variable root
    global env
    if {$tables eq {}} {
        set tables [file join $root cells]
    }
    set path [file join $tables $cell.tcl]
    if {![file isfile $path]} {
        error "family: no device table $path"
    }
    set own [dose::table::load $path]
    set function [function $own]
    set reference [dict get $own reference]
    if {$reference eq {}} {
        error "family: $cell names no hs reference in its table"
    }
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq {}} {
        error "family: FLOW_HOME is not set, so the hs LEF cannot be found"
    }
    set hs_lef [file join $env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]

    set designs [list [dict create name $reference kind reference \
        netlist [file join $references $reference.spice] table $own lef $hs_lef]]
    foreach other [lsort [glob -nocomplain -directory $tables *.tcl]] {
        set table [dose::table::load $other]
        if {[function $table] ne $function} {
            continue
        }
        set name [dict get $table cell]
        lappend designs [dict create name $name kind dose \
            netlist [file join $netlists $name.spice] table $table \
            lef [file join $root lef $name.lef]]
    }
    return $designs
}

# Give each design its device models and area, after checking that its
# netlist exists. The caller names itself in the message.
proc dose::family::describe {command designs} {
    return [lmap design $designs {
        set netlist [dict get $design netlist]
        set name [dict get $design name]
        if {![file isfile $netlist]} {
            set hint [expr {[dict get $design kind] eq "reference" ? "make references" : "make lib, or signoff extract"}]
            error "$command: netlist $netlist of $name does not exist; $hint writes it"
        }
        dict set design devices [devices $netlist $name]
        dict set design area [area [dict get $design lef] $name]
    }]
}

# Device models of a subcircuit, each without the kit's prefix
proc dose::family::devices {netlist name} {
    if {[catch {dose::bench::subcircuit $netlist $name} found]} {
        error [string map {"bench: " "family: "} $found]
    }
    set models {}
    foreach fields [lindex $found 1] {
        if {![string match {[xX]*} [lindex $fields 0]]} {
            continue
        }
        set model [lindex [lmap field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            set field
        }] end]
        lappend models [regsub {^sky130_fd_pr__} $model {}]
    }
    if {![llength $models]} {
        error "family: subcircuit $name in $netlist has no devices"
    }
    return [lsort -unique $models]
}

# Area of a macro in um2 from its LEF SIZE
proc dose::family::area {lef name} {
    if {![file isfile $lef]} {
        error "family: LEF $lef does not exist"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $name\n" $text]
    if {$start < 0} {
        error "family: $lef has no macro $name"
    }
    set end [string first "END $name" $text $start]
    if {$end < 0} {
        error "family: macro $name in $lef has no END"
    }
    set body [string range $text $start $end]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "family: macro $name in $lef has no SIZE"
    }
    return [expr {$width * $height}]
}

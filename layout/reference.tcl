# hs reference netlist writer

namespace eval dose::reference {
    variable supplies {VGND VNB VPB VPWR}
}

# Convert a SPICE value with an optional scale suffix to a number, or {}
proc dose::reference::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> value suffix]} {
        return {}
    }
    if {$suffix ne {}} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Read Magic's flat netlist of one cell: its ports, devices and capacitors
proc dose::reference::parse {cell raw} {
    if {![file isfile $raw]} {
        error "$raw does not exist"
    }
    set channel [open $raw r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set ports {}
    set found 0
    set devices {}
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s\$.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt {
                if {[lindex $fields 1] ne $cell} {
                    error "$raw line $number: subcircuit [lindex $fields 1], expected $cell"
                }
                set ports [lrange $fields 2 end]
                set found 1
            }
            .ends {}
            x* {
                # the model is the last field before the first parameter
                set end [lsearch -regexp $fields {=}]
                if {$end < 0} {
                    set end [llength $fields]
                }
                if {$end < 3} {
                    error "$raw line $number: cannot read the device \"$line\""
                }
                lappend devices [list [lrange $fields 1 [expr {$end - 2}]] \
                    [lindex $fields [expr {$end - 1}]] [lrange $fields $end end]]
            }
            c* {
                set farads [number [lindex $fields 3]]
                if {[llength $fields] != 4 || $farads eq {}} {
                    error "$raw line $number: cannot read the capacitor \"$line\""
                }
                lappend capacitors [list [lindex $fields 1] [lindex $fields 2] $farads]
            }
            default {
                error "$raw line $number: unexpected line \"$line\""
            }
        }
    }
    if {!$found} {
        error "$raw has no subcircuit $cell"
    }
    if {![llength $devices]} {
        error "$raw has no devices in $cell"
    }
    return [list $ports $devices $capacitors]
}

# Write one cell's netlist as signoff writes the extracted DOSE cells:
# signal pins by name and then the supplies, devices as Magic numbers
# them, and one capacitor for each pair of nets, sorted by name
proc dose::reference::write {cell raw ext path} {
    variable supplies
    lassign [parse $cell $raw] ports devices capacitors

    # check that Magic wrote every device it found
    if {![file isfile $ext]} {
        error "$ext does not exist"
    }
    set channel [open $ext r]
    set listed [regexp -all -line {^device \S+ (?!Ignore|None)} [read $channel]]
    close $channel
    if {$listed != [llength $devices]} {
        error "$cell: Magic found $listed devices but wrote [llength $devices]"
    }

    # order the ports
    foreach supply $supplies {
        if {$supply ni $ports} {
            error "$cell has no port $supply, so the GDS lacks its label"
        }
    }
    set signals [lsort [lmap port $ports {
        if {$port in $supplies} continue
        set port
    }]]
    set order [concat $signals $supplies]

    # give internal nets names that ngspice reads
    set names {}
    set taken [list 0 gnd {*}[lmap port $order {string tolower $port}]]
    foreach port $order {
        dict set names $port $port
    }
    set nets {}
    foreach device $devices {
        lappend nets {*}[lindex $device 0]
    }
    foreach capacitor $capacitors {
        lappend nets {*}[lrange $capacitor 0 1]
    }
    foreach net [lsort -unique $nets] {
        if {[dict exists $names $net]} {
            continue
        }
        set word [string trim [regsub -all {[^A-Za-z0-9_!\[\]]+} $net _] _]
        while {$word eq {} || [string tolower $word] in $taken} {
            append word _
        }
        dict set names $net $word
        lappend taken [string tolower $word]
    }

    # merge the capacitors of each pair of nets
    set pairs {}
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        set a [dict get $names $a]
        set b [dict get $names $b]
        if {$a eq $b || $farads <= 0} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {[dict exists $pairs $pair]} {
            set farads [expr {[dict get $pairs $pair] + $farads}]
        }
        dict set pairs $pair $farads
    }

    # devices, then capacitors
    set lines [list "* $cell, written by layout/extract_reference.tcl from the sky130hs GDS, capacitance only" \
        ".subckt $cell $order"]
    set wired $order
    set index 0
    foreach device $devices {
        lassign $device nodes model parameters
        set nodes [lmap node $nodes {dict get $names $node}]
        lappend wired {*}$nodes
        lappend lines [join [list X$index {*}$nodes $model {*}$parameters] " "]
        incr index
    }
    set index 0
    set loose {}
    foreach pair [lsort [dict keys $pairs]] {
        lappend lines [format "Cw%d %s %s %.6g" $index {*}$pair [dict get $pairs $pair]]
        incr index
        foreach net $pair {
            if {$net ni $wired} {
                lappend loose $net
            }
        }
    }

    # Tie metal that touches no device to ground through 1e15 ohm, because
    # ngspice needs a DC path from every node.
    set index 0
    foreach net [lsort -unique $loose] {
        lappend lines "Rfloat$index $net 0 1e15"
        incr index
    }
    lappend lines ".ends $cell"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [list $order [llength $devices] [dict size $pairs]]
}

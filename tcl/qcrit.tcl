# Qcrit injection bench

package require Tcl 8.6
package require dose::table 0.1
package require dose::spice 0.1
package require dose::cli 0.1
package require dose::bench 0.1
package require dose::latch 0.1
package provide dose::qcrit 0.1

namespace eval dose::qcrit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # pulse time constants in s, and the bisection range in C and its steps
    variable rise 10e-12
    variable fall 100e-12
    variable top 1e-12
    variable steps 20

    # GATE's fall and its edge, the strike, and the wait before Q is read, in ns
    variable close 0.5
    variable edge 0.05
    variable strike 1.5
    variable settle 2.0

    # A 5 ps step put Qcrit of dose_dlxtp_st_1 at QI with 1 stored within
    # 0.05 % of the figure at 1 ps, at tt, in less than half the time.
    variable step 5

    # load on Q in F, as in the write bench
    variable load 2e-15

    # a storage node must stand within this share of VDD from a rail
    variable margin 0.1

    variable summary "Qcrit of a latch's storage nodes by double-exponential injection and bisection"
    variable spec {
        {cell {} word "latch name, read from cells/CELL.tcl"}
        {netlist {} word "netlist with the cell's subcircuit (default SIGNOFF_NETLIST, else build/extracted/CELL.spice)"}
        {reference 0 {0 1} "1 runs the cell's hs reference from build/reference/REFERENCE.spice on its reference_storage nodes"}
        {corner {} {tt ss ff sf fs} "process corner (default SIGNOFF_CORNER, else tt)"}
        {temp {} double "temperature in C (default SIGNOFF_TEMP, else 25)"}
        {vdd {} supply "supply in V, 0.2 to 1.95 (default SIGNOFF_VDD, else 1.8)"}
        {folder {} word "run folder (default SIGNOFF_DIR, else build/qcrit/CELL-CORNER-TEMP-VDD)"}
        {config signoff/dose.toml word "configuration from which signoff extract writes the judged latch's netlist under signoff"}
    }
}

proc dose::qcrit::main {args} {
    variable root
    variable spec
    variable summary

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help qcrit $summary $spec]
        return 0
    }

    # check the options
    set options [dose::cli::options qcrit $spec $args]
    set cell [dict get $options cell]
    dose::cli::cell qcrit $root $cell
    set table [dose::table::load [file join $root cells $cell.tcl]]
    if {![llength [dict get $table latches]]} {
        dose::cli::usage qcrit "$cell is not a latch"
    }

    # take the point from signoff, else from the options
    set options [dose::cli::point qcrit $options {corner tt temp 25 vdd 1.8}]
    dict with options {}
    dose::cli::supply qcrit $vdd

    # pick the design: the cell, or its hs reference
    set name $cell
    set storage [dict get $table storage]
    set line storage
    if {$reference} {
        set name [dict get $table reference]
        set storage [dict get $table reference_storage]
        set line reference_storage
        if {$netlist eq {}} {
            set netlist [file join $root build reference $name.spice]
        }
    } elseif {$netlist eq {}} {
        set netlist [file join $root build extracted $cell.spice]
    }
    if {![llength $storage]} {
        error "qcrit: [dose::table::origin $table] has no $line line, so $name has no storage nodes to pulse"
    }
    if {$folder eq {}} {
        set folder [file join $root build qcrit $name-$corner-${temp}C-${vdd}V]
    }
    set folder [file normalize $folder]
    set latch [dict create name $name netlist [file normalize $netlist] \
        pins [dose::latch::pins $table] storage $storage]
    set point "$corner, $temp C, VDD $vdd V"
    Check $latch

    # bisect every storage node of the design
    if {$reference || [dict get $table upset] eq {}} {
        Announce "$name at $point, nodes [join $storage {, }], stored 0 and 1" [dict get $latch netlist] $folder
        set entries [dict get [measure [list $latch] $header $vdd $folder] $name]
        puts [join [lines $name $entries] \n]
        return 0
    }

    # the latch that this one is judged against
    set judged [dict get $table upset]
    set other [dose::table::load [file join $root cells $judged.tcl]]
    if {![llength [dict get $other latches]] || ![llength [dict get $other storage]]} {
        error "qcrit: $cell is judged against $judged, which is not a latch with storage nodes"
    }

    # Extract the judged latch into the run folder under signoff, whose
    # SIGNOFF_NETLIST holds this cell alone, else take its netlist from
    # beside this one
    if {$signoff} {
        set extracted [file join $folder extracted]
        file mkdir $extracted
        puts "running signoff extract $config $judged"
        if {[catch {exec signoff extract $config $judged --to $extracted --out [file join $folder extract] 2>@1} message]} {
            error "qcrit: signoff extract $config $judged failed: $message"
        }
        set other_netlist [file join $extracted $judged.spice]
    } else {
        set other_netlist [file join [file dirname [dict get $latch netlist]] $judged.spice]
    }
    set base [dict create name $judged netlist $other_netlist \
        pins [dose::latch::pins $other] storage [dict get $other storage]]
    upset $latch $base $header $vdd $folder $point
    return 0
}

# Find the judged latch's least Qcrit, then pulse every storage node of
# the latch with exactly that charge at both stored values, and print
# the count of upsets as the figure upsets
proc dose::qcrit::upset {latch judged header vdd folder point} {
    set name [dict get $latch name]
    set base [dict get $judged name]
    Announce "$base at $point, the latch that $name is judged against" [dict get $judged netlist] $folder
    set entries [dict get [measure [list $judged] $header $vdd $folder] $base]
    puts [join [lines $base $entries] \n]
    set charge [threshold $base [least $entries]]

    # pulse every storage node with that charge
    puts ""
    puts "pulses: $name at $point, [Text $charge] at nodes [join [dict get $latch storage] {, }], stored 0 and 1"
    puts "netlist: [dict get $latch netlist]"
    flush stdout
    set pulses [pulses $latch $charge $header $vdd [file join $folder pulses]]
    set count [upsets $pulses]
    puts [join [pulse_lines $pulses] \n]
    puts "upsets = $count"
    return $count
}

proc dose::qcrit::Announce {what netlist folder} {
    puts "qcrit: $what"
    puts "netlist: $netlist"
    puts "run folder: $folder"
    flush stdout
}

# Check a latch's netlist and give its ports and the netlist's spelling
# of each storage node, which SPICE matches without regard to case
proc dose::qcrit::Check {latch} {
    set name [dict get $latch name]
    set netlist [dict get $latch netlist]
    if {![file isfile $netlist]} {
        error "qcrit: netlist $netlist of $name does not exist"
    }
    if {[catch {dose::bench::subcircuit $netlist $name} found]} {
        error [string map {"bench: " "qcrit: "} $found]
    }
    lassign $found ports body
    set nets [Nets $ports $body]
    set nodes {}
    foreach node [dict get $latch storage] {
        set spelled [lsearch -inline -nocase -exact $nets $node]
        if {$spelled eq {}} {
            error "qcrit: storage node $node is not a net of $name in $netlist"
        }
        lappend nodes $spelled
    }
    return [list $ports $nodes]
}

# Every net of a subcircuit: its ports and the nodes of each element
proc dose::qcrit::Nets {ports body} {
    set nets $ports
    foreach fields $body {
        set first [lindex $fields 0]
        if {[string index $first 0] in {* .}} {
            continue
        }
        set values [lmap field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            set field
        }]
        switch -- [string tolower [string index $first 0]] {
            x {set values [lrange $values 0 end-1]}
            m - e - g {set values [lrange $values 0 3]}
            default {set values [lrange $values 0 1]}
        }
        lappend nets {*}$values
    }
    return [lsort -unique $nets]
}

# Nodes of the cell's ports, by role or as supplies
proc dose::qcrit::Connections {latch ports} {
    lassign [dict get $latch pins] output enable data
    return [lmap port $ports {
        if {[string equal -nocase $port $data]} {
            string cat data
        } elseif {[string equal -nocase $port $enable]} {
            string cat gate
        } elseif {[string equal -nocase $port $output]} {
            string cat out
        } elseif {[string toupper $port] in {VGND VNB}} {
            string cat 0
        } elseif {[string toupper $port] in {VPWR VPB}} {
            string cat VPWR
        } else {
            error "qcrit: port $port of [dict get $latch name] is neither D, GATE, Q nor a supply"
        }
    }]
}

# Control lines of one run at the charge in the vector mid. Every deck
# runs at no charge first, and each run sets the sign of the next pulse
# from the node's level 10 ps before the strike: a node at 1 is
# discharged and a node at 0 is charged. The level is not read at the
# strike itself, because FIND there takes in the first step of the pulse.
proc dose::qcrit::Body {node vdd} {
    variable step
    variable strike
    variable settle
    set stop [format %.6f [expr {$strike + $settle}]]
    set before [format %.6f [expr {$strike - 0.01}]]
    return [list \
        "alterparam inj_charge = \$&mid" reset \
        "tran ${step}p ${stop}n 0 ${step}p" \
        "meas tran q FIND v(out) AT=${stop}n" \
        "meas tran held FIND v(xcell.$node) AT=${before}n" \
        "if held > [expr {$vdd / 2.0}]" "alterparam inj_polarity = 1" else "alterparam inj_polarity = -1" end \
        "set level = \"\$&held\""]
}

# One deck for one storage node and stored value. With no charge it
# bisects Qcrit, else it runs that charge and no charge, measures the
# charge that the pulse carried, and counts the storage nodes (the
# latch's spelled list) left on the other side of VDD/2.
proc dose::qcrit::deck {latch ports header vdd node value {charge {}}} {
    variable rise
    variable fall
    variable top
    variable steps
    variable close
    variable edge
    variable strike
    variable settle
    variable load
    set name [dict get $latch name]
    set half [expr {$vdd / 2.0}]
    set condition [expr {$value ? "q < $half" : "q > $half"}]
    set level [expr {$value ? $vdd : 0}]
    set lines [list "* $name charge at $node with $value stored, VDD $vdd V" {*}$header \
        ".include [file normalize [dict get $latch netlist]]" \
        ".param inj_charge=0 inj_polarity=1 inj_rise=[format %g $rise] inj_fall=[format %g $fall]" \
        "Vsupply VPWR 0 DC $vdd" \
        "Vgate gate 0 PWL(0 $vdd ${close}n $vdd [format %.6f [expr {$close + $edge}]]n 0)" \
        "Vdata data 0 DC $level" \
        "Xcell [Connections $latch $ports] $name" \
        "Cload out 0 [format %g $load]" \
        "Iinject xcell.$node sense EXP(0 {inj_polarity*inj_charge/(inj_fall-inj_rise)} ${strike}n {inj_rise} ${strike}n {inj_fall})" \
        "Vsense sense 0 DC 0" \
        .control]
    set body [Body $node $vdd]
    if {$charge eq {}} {
        lappend lines {*}[dose::latch::bisection qcrit 0 $top $steps $body $condition above]
    } else {
        set stop [format %.6f [expr {$strike + $settle}]]
        set before [format %.6f [expr {$strike - 0.01}]]
        foreach {run amount} [list zero 0 pulse $charge] {
            lappend lines "let mid = $amount" {*}$body \
                "if $condition" "set $run = 1" else "set $run = 0" end
            if {$run eq "pulse"} {
                lappend lines "meas tran flow INTEG i(vsense) FROM=${strike}n TO=${stop}n" \
                    "echo \"injected = \$&flow\"" "let wrong = 0"

                # count the storage nodes left on the other side of VDD/2
                set index 0
                foreach other [dict get $latch spelled] {
                    lappend lines "meas tran was$index FIND v(xcell.$other) AT=${before}n" \
                        "meas tran now$index FIND v(xcell.$other) AT=${stop}n" \
                        "let wrong = wrong + abs((was$index gt $half) - (now$index gt $half))"
                    incr index
                }
                lappend lines "echo \"wrong = \$&wrong\""
            }
            lappend lines "destroy all"
        }
        lappend lines "echo \"zero = \$zero\"" "echo \"pulse = \$pulse\""
    }
    lappend lines "echo \"level = \$level\"" .endc .end
    return [join $lines \n]\n
}

# Jobs of some latches, each node and stored value in its own folder
proc dose::qcrit::Jobs {latches header vdd folder charge names} {
    set jobs {}
    set keys {}
    foreach latch $latches {
        lassign [Check $latch] ports nodes
        dict set latch spelled $nodes
        set name [dict get $latch name]
        foreach node [dict get $latch storage] spelled $nodes {
            foreach value {0 1} {
                lappend jobs [list [file join $folder $name $node-$value] \
                    [deck $latch $ports $header $vdd $spelled $value $charge] $names]
                lappend keys [list $name $node $value]
            }
        }
    }
    return [list $jobs $keys]
}

# Bisect Qcrit at every storage node and stored value of some latches. A
# latch is a dict of name, netlist, pins (output, enable and data) and
# storage. The result holds a list of entries for each latch by name.
proc dose::qcrit::measure {latches header vdd folder} {
    lassign [Jobs $latches $header $vdd $folder {} {qcrit qcrit_low qcrit_high level}] jobs keys
    set results [dose::spice::run $jobs [expr {min([llength $jobs], [dose::spice::workers])}]]
    set measured [dict create]
    foreach latch $latches {
        dict set measured [dict get $latch name] {}
    }
    foreach key $keys result $results job $jobs {
        lassign $key name node value
        set what "$name at $node with $value stored ([lindex $job 0])"
        dict lappend measured $name [outcome $result $vdd $node $value $what]
    }
    return $measured
}

# An entry from one bisection's printed values. Qcrit is the charge in C,
# "above" when the top of the range does not flip the latch, or "zero"
# when it flips without a pulse.
proc dose::qcrit::outcome {values vdd node value what} {
    set holds [Holds [dict get $values level] $vdd $what]
    foreach end {qcrit_low qcrit_high} {
        if {[dict get $values $end] ni {0 1}} {
            error "qcrit: $what: $end is [dict get $values $end], neither 0 nor 1"
        }
    }
    set qcrit [dict get $values qcrit]
    if {[dict get $values qcrit_low]} {
        set qcrit zero
    } elseif {![dict get $values qcrit_high]} {
        set qcrit above
    }
    return [dict create node $node value $value holds $holds qcrit $qcrit]
}

# The level a node holds before the strike, which must lie near a rail
proc dose::qcrit::Holds {level vdd what} {
    variable margin
    if {$level > $vdd * (1 - $margin)} {
        return 1
    }
    if {$level < $vdd * $margin} {
        return 0
    }
    error "qcrit: $what: the node stands at [format %.3f $level] V before the pulse, so it holds no level"
}

# Order of Qcrit: zero first, then charges, then above
proc dose::qcrit::Rank {qcrit} {
    switch -- $qcrit {
        zero {return -1.0}
        above {return Inf}
    }
    if {![dose::spice::finite $qcrit] || $qcrit <= 0} {
        error "qcrit: Qcrit $qcrit is neither a charge above 0, above nor zero"
    }
    return $qcrit
}

# The entry of least Qcrit; of equal ones, the first
proc dose::qcrit::least {entries} {
    if {![llength $entries]} {
        error "qcrit: no entries to take the least of"
    }
    set best {}
    foreach entry $entries {
        set rank [Rank [dict get $entry qcrit]]
        if {$best eq {} || $rank < $lowest} {
            set best $entry
            set lowest $rank
        }
    }
    return $best
}

# The charge that pulses a hardened latch: the judged latch's Qcrit,
# which must be a charge within the range
proc dose::qcrit::threshold {name entry} {
    set where "at [dict get $entry node] with [dict get $entry value] stored"
    switch -- [dict get $entry qcrit] {
        above {
            error "qcrit: $name has no Qcrit to pulse with: [Text above] at every node and stored value"
        }
        zero {
            error "qcrit: $name has no Qcrit to pulse with: it flips without a pulse $where"
        }
    }
    Rank [dict get $entry qcrit]
    return [dict get $entry qcrit]
}

# Qcrit as printed
proc dose::qcrit::Text {qcrit} {
    variable top
    switch -- $qcrit {
        zero {return "flips at 0"}
        above {return "above [format %g [expr {$top * 1e12}]] pC"}
    }
    return [format "%.3f fC" [expr {$qcrit * 1e15}]]
}

# The table of one latch and its least Qcrit
proc dose::qcrit::lines {name entries} {
    set lines [list "" "| node | stored | node holds | Qcrit |" "|---|---|---|---|"]
    foreach entry $entries {
        dict with entry {}
        lappend lines "| $node | $value | $holds | [Text $qcrit] |"
    }
    set entry [least $entries]
    dict with entry {}
    switch -- $qcrit {
        above {
            set text "[Text above] at every node and stored value"
        }
        zero {
            set text "none, because it flips without a pulse at $node with $value stored, so it does not hold $value"
        }
        default {
            set text "[Text $qcrit], at $node with $value stored"
        }
    }
    lappend lines "" "Qcrit of $name: $text"
    return $lines
}

# Run one charge at every storage node and stored value of a latch, and
# no charge before it
proc dose::qcrit::pulses {latch charge header vdd folder} {
    lassign [Jobs [list $latch] $header $vdd $folder $charge {zero pulse injected wrong level}] jobs keys
    set results [dose::spice::run $jobs [expr {min([llength $jobs], [dose::spice::workers])}]]
    set entries {}
    foreach key $keys result $results job $jobs {
        lassign $key name node value
        set what "$name at $node with $value stored ([lindex $job 0])"
        lappend entries [pulse_outcome $result $charge $vdd $node $value $what]
    }
    return $entries
}

# An entry of one pulse run. The charge that the pulse carried must be
# within 1 % of the one asked for, with the sign that the node's level
# gives.
proc dose::qcrit::pulse_outcome {values charge vdd node value what} {
    set holds [Holds [dict get $values level] $vdd $what]
    foreach run {zero pulse} {
        if {[dict get $values $run] ni {0 1}} {
            error "qcrit: $what: $run is [dict get $values $run], neither 0 nor 1"
        }
    }
    set carried [expr {$holds ? [dict get $values injected] : -[dict get $values injected]}]
    if {abs($carried - $charge) > 0.01 * $charge} {
        error "qcrit: $what: the pulse carried [format %.4g [expr {$carried * 1e15}]] fC toward\
            the other level, not [format %.4g [expr {$charge * 1e15}]] fC"
    }
    set wrong [dict get $values wrong]
    if {![string is integer -strict $wrong] || $wrong < 0} {
        error "qcrit: $what: the count of storage nodes left over is $wrong, not a whole number"
    }
    return [dict create node $node value $value holds $holds charge $charge carried $carried \
        zero [dict get $values zero] flipped [dict get $values pulse] left $wrong]
}

# Pulses that upset the latch: Q flipped, a storage node left on the
# other side of VDD/2, or a value that flips without a pulse. A DICE
# latch that keeps one wrong node holds Q, but a second pulse then
# flips it.
proc dose::qcrit::upsets {entries} {
    set count 0
    foreach entry $entries {
        if {[dict get $entry zero] || [dict get $entry flipped] || [dict get $entry left] > 0} {
            incr count
        }
    }
    return $count
}

# The table of the pulses
proc dose::qcrit::pulse_lines {entries} {
    set lines [list "" "| node | stored | node holds | pulse | carried | Q flipped | nodes left over |" \
        "|---|---|---|---|---|---|---|"]
    foreach entry $entries {
        dict with entry {}
        set pulse [expr {$holds ? "discharge" : "charge"}]
        if {$zero} {
            set result "yes, without a pulse"
        } else {
            set result [expr {$flipped ? "yes" : "no"}]
        }
        lappend lines "| $node | $value | $holds | $pulse | [Text $carried] | $result | $left |"
    }
    lappend lines ""
    return $lines
}

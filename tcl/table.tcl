# Device table reader

package require Tcl 8.6
package provide dose::table 0.1

namespace eval dose::table {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grid 0.005
    variable lmin 0.15
    variable wmin {nfet_01v8 0.36 pfet_01v8 0.42}
    variable bulks {nfet_01v8 VNB pfet_01v8 VPB}
    variable supplies {VGND VNB VPB VPWR}
    variable fields {name type drain gate source bulk w l}
    variable full_nfet 0.42
    variable special_length 0.18
    variable state {}
    variable reading {}
}

proc dose::table::load {path} {
    variable state
    variable reading

    if {![file isfile $path]} {
        error "table file $path does not exist"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set state [dict create cell {} reference {} pins {} functions {} \
        latches {} devices {} sites {} load {} lines {} seen {} \
        file [file normalize $path] widths {} imported {} sources {} \
        storage {} reference_storage {} upset {}]
    set child [Sandbox]
    lappend reading [file normalize $path]
    try {
        set chunk {}
        set start 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$chunk eq {}} {
                set start $number
            }
            append chunk $line \n
            if {![info complete $chunk]} {
                continue
            }
            dict set state line $start
            try {
                interp eval $child $chunk
            } on error {message} {
                if {[regexp {^invalid command name "(.*)"$} $message -> name]} {
                    set message "unknown command \"$name\""
                }
                error "$path line $start: $message"
            }
            set chunk {}
        }
        if {[string trim $chunk] ne {}} {
            error "$path line $start: unterminated command"
        }
    } finally {
        interp delete $child
        set reading [lrange $reading 0 end-1]
    }

    # check the table as a whole
    foreach {key label} {cell cell pins pins devices device} {
        if {[dict get $state $key] eq {}} {
            error "$path: no $label command"
        }
    }
    if {[dict get $state functions] eq {} && [dict get $state latches] eq {}} {
        error "$path: no function or latch command"
    }
    set pins [dict get $state pins]
    set signals [lrange $pins 0 end-4]
    dict for {output latch} [dict get $state latches] {
        set where "$path line [dict get $state lines latch $output]: latch $output"
        if {[dict exists $state functions $output]} {
            error "$where: output $output also has a function"
        }
        foreach {role pin} [list output $output enable [dict get $latch enable] data [dict get $latch data]] {
            if {$pin ni $signals} {
                error "$where: $role $pin is not a signal pin"
            }
        }
        if {[llength [lsort -unique [list $output {*}[dict values $latch]]]] != 3} {
            error "$where: output, enable and data must be three different pins"
        }
    }
    dict for {output expression} [dict get $state functions] {
        set where "$path line [dict get $state lines function $output]: function $output"
        if {$output ni $signals} {
            error "$where: output $output is not a signal pin"
        }
        CheckExpression $where $expression $signals
    }

    # check the storage nodes and the latch that upsets are judged against
    CheckStorage $path

    # check that each group has one type and length
    dict for {name w} [dict get $state widths] {
        try {
            Members $state $name
        } on error {message} {
            error "$path line [dict get $state lines width $name]: $message"
        }
    }

    return [dict create \
        cell [dict get $state cell] \
        reference [dict get $state reference] \
        pins $pins \
        functions [dict get $state functions] \
        latches [dict get $state latches] \
        devices [dict get $state devices] \
        sites [dict get $state sites] \
        load [dict get $state load] \
        widths [dict get $state widths] \
        imported [dict get $state imported] \
        storage [dict get $state storage] \
        reference_storage [dict get $state reference_storage] \
        upset [dict get $state upset] \
        file [file normalize $path]]
}

# Storage nodes must be nets of the devices and belong to a latch, the
# reference's need a reference, and an upset line needs storage nodes
proc dose::table::CheckStorage {path} {
    variable state
    variable supplies

    set nets {}
    foreach device [dict get $state devices] {
        foreach role {drain gate source} {
            lappend nets [dict get $device $role]
        }
    }
    foreach key {storage reference_storage upset} {
        if {[dict get $state $key] eq {}} {
            continue
        }
        set where "$path line [dict get $state lines $key]: $key"
        if {![llength [dict get $state latches]]} {
            error "$where: [dict get $state cell] is not a latch"
        }
        switch -- $key {
            storage {
                foreach net [dict get $state storage] {
                    if {$net in $supplies || $net ni $nets} {
                        error "$where: $net is not a net of the devices"
                    }
                }
            }
            reference_storage {
                if {[dict get $state reference] eq {}} {
                    error "$where: the table names no hs reference"
                }
            }
            upset {
                if {[dict get $state storage] eq {}} {
                    error "$where: the table has no storage nodes to pulse"
                }
                if {[dict get $state upset] eq [dict get $state cell]} {
                    error "$where: a latch cannot be judged against itself"
                }
            }
        }
    }
}

# Build a child interpreter that knows only the table commands
proc dose::table::Sandbox {} {
    set child [interp create -safe]
    set commands [interp eval $child {info commands}]
    interp eval $child [list namespace delete \
        {*}[interp eval $child {namespace children ::}]]
    foreach command $commands {
        if {$command ne "rename"} {
            catch {interp eval $child [list rename $command {}]}
        }
    }
    interp eval $child {rename rename {}}

    foreach command {cell reference pins function latch device sites load width widths \
            storage reference_storage upset} {
        interp alias $child $command {} [namespace current]::Command $command
    }
    return $child
}

proc dose::table::Command {command args} {
    variable state
    variable fields
    variable supplies

    set once {cell reference pins sites load storage reference_storage upset}
    set counts {cell 1 reference 1 function 2 latch 3 device 8 sites 1 load 1 width 2 widths 1 upset 1}
    if {$command in {device width widths} && [llength $args] > 0} {
        set prefix "$command [lindex $args 0]: "
    } else {
        set prefix "$command: "
    }

    # check the field count
    if {$command eq "pins"} {
        if {[llength $args] == 0} {
            error "${prefix}no pins given"
        }
    } elseif {$command in {storage reference_storage}} {
        if {[llength $args] == 0} {
            error "${prefix}no nodes given"
        }
    } elseif {[llength $args] != [dict get $counts $command]} {
        set expected [dict get $counts $command]
        set got [llength $args]
        set problem [expr {$got < $expected ? "missing field" : "extra field"}]
        if {$command eq "device"} {
            error "$prefix$problem, expected $expected ($fields), got $got"
        }
        error "$prefix$problem, expected $expected, got $got"
    }

    # refuse repeated commands
    if {$command in $once} {
        if {$command in [dict get $state seen]} {
            error "${prefix}given twice"
        }
        dict lappend state seen $command
    }

    switch -- $command {
        cell - reference {
            dict set state $command [lindex $args 0]
        }
        sites {
            set count [lindex $args 0]
            if {![string is integer -strict $count] || $count < 1} {
                error "${prefix}$count is not a positive whole number"
            }
            dict set state sites $count
        }
        load {
            # top of the output load grid in pF
            set value [lindex $args 0]
            if {![string is double -strict $value] || $value <= 0 || $value > 10} {
                error "${prefix}$value is not a load in pF above 0 and up to 10"
            }
            dict set state load $value
        }
        pins {
            set seen {}
            foreach pin $args {
                if {$pin in $seen} {
                    error "${prefix}duplicate pin $pin"
                }
                lappend seen $pin
            }
            if {[lrange $args end-3 end] ne $supplies || [llength $args] < 5} {
                error "${prefix}signal pins must be followed by exactly\
                    $supplies, got $args"
            }
            dict set state pins $args
        }
        function {
            lassign $args output expression
            if {[dict exists $state functions $output]} {
                error "${prefix}output $output given twice"
            }
            dict set state functions $output $expression
            dict set state lines function $output [dict get $state line]
        }
        latch {
            # OUTPUT follows DATA while ENABLE is high, and holds while it is low
            lassign $args output enable data
            if {[dict exists $state latches $output]} {
                error "${prefix}output $output given twice"
            }
            dict set state latches $output [dict create enable $enable data $data]
            dict set state lines latch $output [dict get $state line]
        }
        device {
            set device [CheckDevice $prefix $args]
            dict lappend state devices $device
        }
        width {
            lassign $args name w
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || [string match X* $name]} {
                error "${prefix}a group name is a whole word that does not start with X"
            }
            if {[dict exists $state widths $name]} {
                error "${prefix}given twice, first on line [dict get $state lines width $name]"
            }
            if {[dict exists $state imported $name]} {
                error "${prefix}also imported from [lindex [dict get $state imported $name] 0]"
            }
            CheckWidth $prefix $w
            dict set state widths $name $w
            dict set state lines width $name [dict get $state line]
        }
        widths {
            Import $prefix [lindex $args 0]
        }
        storage - reference_storage {
            set seen {}
            foreach net $args {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
                    error "${prefix}$net is not a net name"
                }
                set earlier [lsearch -inline -nocase -exact $seen $net]
                if {$earlier ne {}} {
                    error "${prefix}$earlier and $net are one net in SPICE"
                }
                lappend seen $net
            }
            dict set state $command $args
            dict set state lines $command [dict get $state line]
        }
        upset {
            # the latch whose least Qcrit pulses this one
            set cell [lindex $args 0]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
                error "${prefix}a cell name is a whole word"
            }
            if {$cell eq [dict get $state cell]} {
                error "${prefix}a latch cannot be judged against itself"
            }
            if {![file isfile [file join [file dirname [dict get $state file]] $cell.tcl]]} {
                error "${prefix}no table $cell.tcl beside this one"
            }
            dict set state upset $cell
            dict set state lines upset [dict get $state line]
        }
    }
    return
}

# Import the own width groups of a table in the same folder
proc dose::table::Import {prefix cell} {
    variable state
    variable reading

    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "${prefix}a cell name is a whole word"
    }
    set path [file join [file dirname [dict get $state file]] $cell.tcl]
    if {$path eq [dict get $state file]} {
        error "${prefix}a table cannot import its own widths"
    }
    if {$path in $reading} {
        error "${prefix}imports run in a loop through $cell"
    }
    if {![file isfile $path]} {
        error "${prefix}no table $path"
    }

    # The nested load resets the namespace state, so keep ours around it.
    set saved $state
    try {
        set other [load $path]
    } on error {message} {
        error "${prefix}$message"
    } finally {
        set state $saved
    }

    set groups [groups $other]
    if {![llength $groups]} {
        error "${prefix}$cell has no width groups"
    }
    foreach group $groups {
        set name [dict get $group name]
        if {[dict exists $state widths $name]} {
            error "${prefix}group $name is also defined on line [dict get $state lines width $name]"
        }
        if {[dict exists $state imported $name]} {
            error "${prefix}group $name is also imported from [lindex [dict get $state imported $name] 0]"
        }
    }
    foreach group $groups {
        set name [dict get $group name]
        dict set state imported $name [list $cell [dict get $group w]]
        dict set state sources $name [dict filter $group key type l]
    }
}

proc dose::table::CheckWidth {prefix w} {
    variable grid
    if {![string is double -strict $w] || $w <= 0} {
        error "${prefix}W $w is not a positive number"
    }
    if {![OnGrid $w]} {
        error "${prefix}W $w is off the $grid um grid"
    }
}

proc dose::table::CheckDevice {prefix values} {
    variable state
    variable fields
    variable grid
    variable lmin
    variable wmin
    variable bulks

    lassign $values name type drain gate source bulk w l
    if {![string match X* $name]} {
        error "${prefix}name must start with X for a subcircuit instance"
    }
    foreach device [dict get $state devices] {
        if {[dict get $device name] eq $name} {
            error "${prefix}duplicate device name"
        }
    }
    if {![dict exists $wmin $type]} {
        error "${prefix}unknown type $type, expected one of [dict keys $wmin]"
    }

    # resolve a group name to its width
    set group {}
    set label W
    set imported {}
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $w]} {
        set group $w
        set label "W $group ="
        if {[dict exists $state widths $group]} {
            set w [dict get $state widths $group]
        } elseif {[dict exists $state imported $group]} {
            lassign [dict get $state imported $group] cell w
            set imported [dict get $state sources $group]
        } else {
            error "${prefix}unknown width group $group"
        }
    }

    foreach {quantity value} [list $label $w L $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "${prefix}$quantity $value is not a positive number"
        }
        if {![OnGrid $value]} {
            error "${prefix}$quantity $value is off the $grid um grid"
        }
    }
    if {$l < $lmin - 1e-9} {
        error "${prefix}L $l is under the minimum of $lmin um"
    }

    # An imported group is sized for its own table's devices, so a device
    # of another type or length could fall under its minimum.
    if {$imported ne {}} {
        if {$type ne [dict get $imported type] || abs($l - [dict get $imported l]) > 1e-9} {
            error "${prefix}group $group of $cell is for [dict get $imported type]\
                at L [dict get $imported l], not $type at L $l"
        }
    }
    set minimum [dict get $wmin $type]
    if {$w < $minimum - 1e-9} {
        error "${prefix}$label $w is under the $type minimum of $minimum um"
    }
    set expected [dict get $bulks $type]
    if {$bulk ne $expected} {
        error "${prefix}bulk $bulk, expected $expected for $type"
    }

    set device {}
    foreach field $fields value [lreplace $values 6 6 $w] {
        dict set device $field $value
    }
    dict set device group $group
    return $device
}

proc dose::table::OnGrid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Accept pin names, ! & | ^ and parentheses only
proc dose::table::CheckExpression {where expression signals} {
    if {[string trim $expression] eq {}} {
        error "$where: empty expression"
    }
    set rest $expression
    while {[regexp {^\s*(\S)(.*)$} $rest -> first rest]} {
        if {[string first $first "!&|^()"] >= 0} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $first$rest -> name rest]} {
            error "$where: unexpected character \"$first\" in \"$expression\""
        }
        if {$name ni $signals} {
            error "$where: $name in \"$expression\" is not a signal pin"
        }
    }
}

proc dose::table::rules {path} {
    if {![file isfile $path]} {
        error "rule table $path does not exist"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set child [interp create -safe]
    try {
        interp eval $child $text
        if {![interp eval $child {array exists rule}]} {
            error "sets no rule() entries"
        }
        set values [interp eval $child {array get rule}]
    } on error {message} {
        error "rule table $path: $message"
    } finally {
        interp delete $child
    }
    return [dict create {*}[lsort -stride 2 $values]]
}

proc dose::table::fingers {type w rules} {
    variable grid
    variable wmin

    if {![dict exists $wmin $type]} {
        error "unknown type $type, expected one of [dict keys $wmin]"
    }
    if {![string is double -strict $w] || $w <= 0} {
        error "W $w is not a positive number"
    }
    set key band_[lindex [split $type _] 0]
    if {![dict exists $rules $key]} {
        error "rule $key is missing"
    }
    set band [dict get $rules $key]
    if {![string is double -strict $band] || $band <= 0} {
        error "rule $key = $band is not a positive number"
    }

    # Allow 1e-9 of rounding so that W equal to the band stays one finger.
    set count [expr {max(1, int(ceil($w / $band - 1e-9)))}]
    set finger [expr {$w / $count}]
    if {![OnGrid $finger]} {
        error "W $w in $count fingers gives [format %.6g $finger] um,\
            off the $grid um grid"
    }
    return $count
}

proc dose::table::model {type w l} {
    variable wmin
    variable full_nfet
    variable special_length

    if {![dict exists $wmin $type]} {
        error "unknown type $type, expected one of [dict keys $wmin]"
    }
    if {![string is double -strict $w]} {
        error "finger width $w is not a number"
    }
    set minimum [dict get $wmin $type]
    if {$w < $minimum - 1e-9} {
        error "finger width $w is under the $type minimum of $minimum um"
    }

    # The full nfet_01v8 bins start at 0.42 um. Narrower nfets inside the
    # standard-cell area marker are the kit's special_nfet_01v8.
    # Its models stop at L = 0.18 um.
    if {$type eq "nfet_01v8" && $w < $full_nfet - 1e-9} {
        if {$l > $special_length + 1e-9} {
            error "an nfet finger of $w um at L = $l um has no model:\
                sky130_fd_pr__special_nfet_01v8 covers L from 0.15 to $special_length um"
        }
        return sky130_fd_pr__special_nfet_01v8
    }
    return sky130_fd_pr__$type
}

# Check that the devices of one own group agree, and describe the group
proc dose::table::Members {table name} {
    set names {}
    set kinds {}
    foreach device [dict get $table devices] {
        if {[dict get $device group] eq $name} {
            lappend names [dict get $device name]
            lappend kinds [list [dict get $device type] [dict get $device l]]
        }
    }
    if {![llength $names]} {
        error "width $name: no device uses the group"
    }
    foreach device $names kind $kinds {
        if {[lindex $kind 0] ne [lindex $kinds 0 0]} {
            error "width $name: [lindex $names 0] is [lindex $kinds 0 0] but $device is [lindex $kind 0]"
        }
        if {abs([lindex $kind 1] - [lindex $kinds 0 1]) > 1e-9} {
            error "width $name: [lindex $names 0] has L [lindex $kinds 0 1] but $device has L [lindex $kind 1]"
        }
    }
    return [dict create name $name w [dict get $table widths $name] devices $names \
        type [lindex $kinds 0 0] l [lindex $kinds 0 1]]
}

# List the table's own width groups in file order
proc dose::table::groups {table} {
    set groups {}
    foreach name [dict keys [dict get $table widths]] {
        lappend groups [Members $table $name]
    }
    return $groups
}

# Give the least width a sizing move may reach. Narrow nfets inside the
# 81/4 marker are the special nfet, whose models stop at L = 0.18 um.
proc dose::table::floor {type l} {
    variable wmin
    variable full_nfet
    variable special_length

    if {![dict exists $wmin $type]} {
        error "unknown type $type, expected one of [dict keys $wmin]"
    }
    if {![string is double -strict $l] || $l <= 0} {
        error "L $l is not a positive number"
    }
    set floor [dict get $wmin $type]
    if {$type eq "nfet_01v8" && $l > $special_length + 1e-9} {
        set floor $full_nfet
    }
    return $floor
}

# Replace the values of named width lines, leaving every other character
proc dose::table::rewrite {text widths} {
    variable grid

    dict for {name w} $widths {
        if {![string is double -strict $w] || $w <= 0} {
            error "width $name: W $w is not a positive number"
        }
        if {![OnGrid $w]} {
            error "width $name: W $w is off the $grid um grid"
        }
    }

    set found {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*width\s+)(\S+)(\s+)(\S+)(.*)$} $line -> head name space value tail]
                && [dict exists $widths $name]} {
            set number [string trimright [format %.3f [dict get $widths $name]] 0]
            set line $head$name$space[string trimright $number .]$tail
            dict set found $name 1
        }
        lappend lines $line
    }
    foreach name [dict keys $widths] {
        if {![dict exists $found $name]} {
            error "width $name: no width line for the group"
        }
    }
    return [join $lines \n]
}

# Output pins of a table: those with a function, then those of a latch
proc dose::table::outputs {table} {
    set outputs [dict keys [dict get $table functions]]
    if {[dict exists $table latches]} {
        lappend outputs {*}[dict keys [dict get $table latches]]
    }
    return $outputs
}

# Give the table file relative to the project root
proc dose::table::origin {table} {
    variable root
    set path [file normalize [dict get $table file]]
    set parts [file split $path]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [join [lrange $parts [llength $base] end] /]
    }
    return $path
}

# Write generated text to a file with LF line ends, making its folder
proc dose::table::save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    return $path
}

# A gate's output, expression and inputs in pin order; anything else is
# refused in the name of the calling command
proc dose::table::gate {table command} {
    set functions [dict get $table functions]
    if {[dict size $functions] != 1 || [llength [dict get $table latches]]} {
        error "$command: [dict get $table cell] is not a gate with one output"
    }
    lassign $functions output expression
    set inputs [lmap pin [lrange [dict get $table pins] 0 end-4] {
        if {$pin eq $output} continue
        set pin
    }]
    return [list $output $expression $inputs]
}

# Every set of levels of some pins as a dict, counting up with the first
# pin as the top bit
proc dose::table::levels {pins} {
    set width [llength $pins]
    set states {}
    for {set count 0} {$count < (1 << $width)} {incr count} {
        set state {}
        for {set k 0} {$k < $width} {incr k} {
            dict set state [lindex $pins $k] [expr {($count >> ($width - 1 - $k)) & 1}]
        }
        lappend states $state
    }
    return $states
}

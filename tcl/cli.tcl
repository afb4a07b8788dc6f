# Command-line options

package require Tcl 8.6
package provide dose::cli 0.1

namespace eval dose::cli {
    variable lowest_supply 0.2
    variable highest_supply 1.95
}

# Parse "-name value" pairs against a spec of {name default kind help}.
# A kind is double, supply, integer (at least 1), word or a list of choices.
# Errors carry the code DOSE USAGE, which dose.tcl turns into exit status 2.
proc dose::cli::options {command spec arguments} {
    set values {}
    foreach entry $spec {
        lassign $entry name default
        dict set values $name $default
    }
    if {[llength $arguments] % 2} {
        usage $command "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $values $name]} {
            usage $command "unknown option $option, expected one of\
                [join [lmap entry $spec {string cat - [lindex $entry 0]}] {, }]"
        }
        set kind [lindex [lsearch -inline -index 0 $spec $name] 2]
        switch -- $kind {
            double {
                if {![string is double -strict $value]} {
                    usage $command "-$name $value is not a number"
                }
            }
            supply {
                supply $command $value -$name
            }
            integer {
                if {![string is integer -strict $value] || $value < 1} {
                    usage $command "-$name $value is not a positive integer"
                }
            }
            word {}
            default {
                if {$value ni $kind} {
                    usage $command "unknown -$name $value, expected one of [join $kind {, }]"
                }
            }
        }
        dict set values $name $value
    }
    return $values
}

# Refuse a supply outside the study's range: 0.2 V, its lowest point, to
# 1.95 V, the ff corner's supply
proc dose::cli::supply {command value {source supply}} {
    variable lowest_supply
    variable highest_supply
    if {![string is double -strict $value]} {
        usage $command "$source $value is not a number"
    }
    if {$value < $lowest_supply || $value > $highest_supply} {
        usage $command "$source $value V lies outside $lowest_supply to $highest_supply V"
    }
    return $value
}

# Join the words that a shell split inside braces, so that a value written
# as {tt:27 ss:125} on a command line arrives as one value without its braces
proc dose::cli::rejoin {words} {
    set result {}
    set open {}
    foreach word $words {
        if {$open ne {}} {
            append open " " $word
        } elseif {[string index $word 0] eq "\{"} {
            set open $word
        } else {
            lappend result $word
            continue
        }
        set depth [expr {[regexp -all {\{} $open] - [regexp -all {\}} $open]}]
        if {$depth == 0 && [string index $open end] eq "\}"} {
            lappend result [string range $open 1 end-1]
            set open {}
        } elseif {$depth <= 0} {
            lappend result $open
            set open {}
        }
    }
    if {$open ne {}} {
        return -code error -errorcode {DOSE USAGE} "dose: the value $open has no closing brace"
    }
    return $result
}

# The operating point of a bench: under signoff (SIGNOFF_HEADER set) the
# corner and temperature come from its environment, and the supply, netlist
# and run folder too unless an option gives them; else the options, with
# the defaults for those left empty. The result adds header, the deck's
# model lines, and signoff, 1 under signoff.
proc dose::cli::point {command values defaults} {
    global env
    set signoff [expr {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne {}}]
    if {$signoff} {
        if {[dict get $values corner] ne {} || [dict get $values temp] ne {}} {
            usage $command "under signoff the corner and temperature come from SIGNOFF_HEADER"
        }
        foreach {name variable} {corner SIGNOFF_CORNER temp SIGNOFF_TEMP} {
            dict set values $name [Environment $command $variable]
        }
        foreach {name variable} {vdd SIGNOFF_VDD netlist SIGNOFF_NETLIST folder SIGNOFF_DIR} {
            if {[dict get $values $name] eq {}} {
                dict set values $name [Environment $command $variable]
            }
        }
        dict set values header [list ".include $env(SIGNOFF_HEADER)"]
    } else {
        dict for {name default} $defaults {
            if {[dict get $values $name] eq {}} {
                dict set values $name $default
            }
        }
        package require dose::spice
        dict set values header [dose::spice::header [dict get $values corner] [dict get $values temp]]
    }
    dict set values signoff $signoff
    return $values
}

proc dose::cli::Environment {command name} {
    global env
    if {![info exists env($name)] || $env($name) eq {}} {
        error "$command: $name is not set, though SIGNOFF_HEADER is"
    }
    return $env($name)
}

proc dose::cli::usage {command message} {
    return -code error -errorcode {DOSE USAGE} "$command: $message"
}

# Help text from the same spec
proc dose::cli::help {command summary spec} {
    set lines [list "usage: tclsh dose.tcl $command \[options\]" $summary {}]
    foreach entry $spec {
        lassign $entry name default kind text
        if {$kind ni {double supply integer word}} {
            set kind [join $kind |]
        }
        if {$default eq {}} {
            set default required
        } else {
            set default "default $default"
        }
        lappend lines [format "  -%-10s %-22s %s (%s)" $name $kind $text $default]
    }
    return [join $lines \n]
}

# True when the arguments ask for help
proc dose::cli::asks_help {arguments} {
    foreach {option value} $arguments {
        if {$option in {-help -h}} {
            return 1
        }
    }
    return 0
}

# Check -cell against the device tables in the cells folder
proc dose::cli::cell {command root cell} {
    if {$cell eq {}} {
        usage $command "-cell is required"
    }
    set cells [lsort [lmap path [glob -nocomplain -directory [file join $root cells] *.tcl] {
        file rootname [file tail $path]
    }]]
    if {$cell ni $cells} {
        usage $command "unknown cell $cell, expected one of [join $cells {, }]"
    }
}

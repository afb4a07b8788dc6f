# Static timing report reader

package require Tcl 8.6
package provide dose::timing 0.1

namespace eval dose::timing {
    variable corners {tt ss ff}
    variable checks {setup hold}
    variable number {-?[0-9]+\.[0-9]+}
}

# Split OpenSTA report_checks text into paths, each a dict of start, end,
# latch, slack, limit, borrowed, margin and report. A latch's setup slack
# from OpenSTA is zero while D borrows within the open phase, so margin is
# measured to the closing edge instead: slack + max time borrow - actual
# time borrow.
proc dose::timing::paths {text} {
    # split at each Startpoint line
    set blocks {}
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "Startpoint: *" $line]} {
            if {[llength $lines]} {
                lappend blocks $lines
            }
            set lines [list $line]
        } elseif {[llength $lines]} {
            lappend lines $line
        } elseif {[string trim $line] ne {}} {
            error "timing: report line $number cannot be parsed: $line"
        }
    }
    if {[llength $lines]} {
        lappend blocks $lines
    }
    if {![llength $blocks]} {
        error "timing: the report holds no paths"
    }
    return [lmap lines $blocks {Path $lines}]
}

proc dose::timing::Path {lines} {
    variable number
    set start {}
    set end {}
    set kind {}
    set type {}
    set slack {}
    set limit {}
    set borrowed {}
    set arrived 0

    # read the labelled lines and the pins up to the data arrival time
    foreach line $lines {
        if {[regexp {^Endpoint: \S+ \((.*)\)$} $line -> kind]} {
            continue
        }
        if {[regexp {^Path Type: (\S+)$} $line -> type]} {
            continue
        }
        if {[regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)\\s*$" $line -> slack]} {
            continue
        }
        if {[regexp "^max time borrow\\s+($number)\\s*$" $line -> limit]} {
            continue
        }
        if {[regexp "^actual time borrow\\s+($number)\\s*$" $line -> borrowed]} {
            continue
        }
        if {[regexp {data arrival time\s*$} $line]} {
            set arrived 1
            continue
        }
        if {!$arrived && [regexp "^\\s*(?:$number\\s+)+\[\\^v\]\\s+(\\S+)\\s+\\(\[^)\]*\\)\\s*$" $line -> pin]} {
            if {$start eq {}} {
                set start $pin
            }
            set end $pin
        }
    }

    # require each part
    set title [lindex $lines 0]
    foreach {value name} [list $kind "Endpoint line" $type "Path Type line" \
            $slack "slack line" $end "pin before the data arrival time"] {
        if {$value eq {}} {
            error "timing: path \"$title\" has no $name"
        }
    }
    if {!$arrived} {
        error "timing: path \"$title\" has no data arrival time"
    }

    # measure a latch's setup to its closing edge
    set latch [string match "*level-sensitive latch*" $kind]
    set margin $slack
    if {$type eq "max" && $latch} {
        if {$limit eq {} || $borrowed eq {}} {
            error "timing: latch path \"$title\" has no time borrowing information"
        }
        set margin [Rounded [expr {$slack + $limit - $borrowed}]]
    }
    # drop the trailing blank lines
    while {[llength $lines] && [string trim [lindex $lines end]] eq {}} {
        set lines [lrange $lines 0 end-1]
    }
    return [dict create start $start end $end latch $latch slack $slack \
        limit $limit borrowed $borrowed margin $margin report [join $lines \n]]
}

# Round to the report's 1 ps, so that a sum near zero prints as 0.000
proc dose::timing::Rounded {value} {
    format %.3f [expr {round($value * 1000) / 1000.0}]
}

# Check that report_checks listed every path: no endpoint reached the
# count asked for, and the least slack is OpenSTA's worst
proc dose::timing::complete {paths count worst} {
    set counts {}
    foreach path $paths {
        dict incr counts [dict get $path end]
    }
    dict for {end found} $counts {
        if {$found >= $count} {
            error "timing: $end has $found paths, as many as report_checks was asked for"
        }
    }
    set least [tcl::mathfunc::min {*}[lmap path $paths {dict get $path slack}]]
    if {abs($least - $worst) > 1e-6} {
        error "timing: the least path slack $least differs from OpenSTA's worst slack $worst"
    }
}

# Pick the path of least margin, keeping the first of equal ones
proc dose::timing::critical {paths} {
    if {![llength $paths]} {
        error "timing: no paths to choose from"
    }
    set worst [lindex $paths 0]
    foreach path [lrange $paths 1 end] {
        if {[dict get $path margin] < [dict get $worst margin]} {
            set worst $path
        }
    }
    return $worst
}

# Format one corner's line of the script's output
proc dose::timing::summary {corner check path} {
    format "corner %s %s worst_slack %s ns path %s -> %s" $corner $check \
        [Rounded [dict get $path margin]] [dict get $path start] [dict get $path end]
}

# Read the script's output into corner -> check -> {slack path report},
# passing over its "# " progress lines
proc dose::timing::parse {text {expected {}}} {
    variable corners
    variable checks
    variable number
    if {$expected eq {}} {
        set expected $corners
    }
    set results {}
    set section {}
    set index 0

    # keep report lines, read corner lines, refuse the rest
    foreach line [split $text \n] {
        incr index
        if {$section ne {}} {
            if {$line eq "end report $section"} {
                dict set results {*}$section report [join $body \n]
                set section {}
            } else {
                lappend body $line
            }
            continue
        }
        if {[string trim $line] eq {} || [string match "# *" $line]} {
            continue
        }
        if {[regexp "^corner (\\S+) (\\S+) worst_slack (\\S+) ns path (\\S+) -> (\\S+)$" $line -> corner check slack start end]} {
            Known $corner $check $index $expected
            if {![regexp "^$number$" $slack]} {
                error "timing: line $index: slack \"$slack\" is not a number: $line"
            }
            if {[dict exists $results $corner $check slack]} {
                error "timing: line $index: a second $corner $check line: $line"
            }
            dict set results $corner $check slack $slack
            dict set results $corner $check path "$start -> $end"
            continue
        }
        if {[regexp {^report (\S+) (\S+)$} $line -> corner check]} {
            Known $corner $check $index $expected
            if {[dict exists $results $corner $check report]} {
                error "timing: line $index: a second $corner $check report"
            }
            set section [list $corner $check]
            set body {}
            continue
        }
        error "timing: line $index cannot be parsed: $line"
    }
    if {$section ne {}} {
        error "timing: the $section report has no end line"
    }

    # require every corner with both checks
    foreach corner $expected {
        foreach check $checks {
            if {![dict exists $results $corner $check slack]} {
                error "timing: no $corner $check line"
            }
            if {![dict exists $results $corner $check report]} {
                error "timing: no $corner $check report"
            }
        }
    }
    return $results
}

# Refuse a corner or check outside the expected ones
proc dose::timing::Known {corner check index expected} {
    variable checks
    if {$corner ni $expected} {
        error "timing: line $index names corner $corner, not one of $expected"
    }
    if {$check ni $checks} {
        error "timing: line $index names check $check, not one of $checks"
    }
}

# Pick the least slack of one check over the corners, as {corner slack
# path}, keeping the first of equal ones
proc dose::timing::worst {results check} {
    set worst {}
    dict for {corner entries} $results {
        if {![dict exists $entries $check slack]} {
            error "timing: corner $corner has no $check slack"
        }
        set slack [dict get $entries $check slack]
        if {$worst eq {} || $slack < [lindex $worst 1]} {
            set worst [list $corner $slack [dict get $entries $check path]]
        }
    }
    if {$worst eq {}} {
        error "timing: no corners to choose from"
    }
    return $worst
}

# Return a corner's slack, or fail naming its path when it is negative
proc dose::timing::require {results corner check} {
    if {![dict exists $results $corner $check slack]} {
        error "timing: no $corner $check slack"
    }
    set slack [dict get $results $corner $check slack]
    if {$slack < 0} {
        error "timing: $corner $check worst slack $slack ns is negative, on [dict get $results $corner $check path]"
    }
    return $slack
}

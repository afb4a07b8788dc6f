# Transfer curve helpers

package require Tcl 8.6
package require dose::spice 0.1
package provide dose::vtc 0.1

namespace eval dose::vtc {}

# Read a two-column ngspice wrdata file into {xs ys}
proc dose::vtc::read {path} {
    if {![file isfile $path]} {
        error "sweep file $path does not exist"
    }
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    set xs {}
    set ys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected 2 columns, got [llength $fields]"
        }
        foreach value $fields {
            if {![dose::spice::finite $value]} {
                error "$path line $number: \"$value\" is not a number"
            }
        }
        lappend xs [expr {double([lindex $fields 0])}]
        lappend ys [expr {double([lindex $fields 1])}]
    }
    if {![llength $xs]} {
        error "sweep file $path is empty"
    }
    return [list $xs $ys]
}

# Find x where y first reaches level, or {} if it never does
proc dose::vtc::crossing {xs ys level} {
    if {[llength $xs] != [llength $ys]} {
        error "crossing: [llength $xs] x values but [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        error "crossing: needs at least 2 points, got [llength $xs]"
    }

    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    if {$y0 == $level} {
        return $x0
    }
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        if {$y1 == $level} {
            return $x1
        }
        if {($y0 - $level) * ($y1 - $level) < 0} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return {}
}

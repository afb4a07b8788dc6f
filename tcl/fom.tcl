# Figures of merit

package require Tcl 8.6
package provide dose::fom 0.1

namespace eval dose::fom {
    # weights of nSNM, nPWR, nDLY and nPDP
    variable weights {
        fom1 {snm 0.4 power 0.3 delay 0.3 pdp 0.0}
        fom2 {snm 0.4 power 0.5 delay 0.1 pdp 0.0}
        fom3 {snm 0.4 power 0.1 delay 0.5 pdp 0.0}
        fom4 {snm 0.4 power 0.0 delay 0.0 pdp 0.6}
    }
    variable names {fom1 fom2 fom3 fom4}
}

# A design is a dict: switching (1 or 0), reason (why it does not switch),
# and for a switching design snm in V, power in W and delay in s. Check one
# and give back its PDP in J, or {} for a design that does not switch.
proc dose::fom::Check {name design} {
    foreach key {switching reason} {
        if {![dict exists $design $key]} {
            error "fom: design $name has no $key"
        }
    }
    set switching [dict get $design switching]
    if {$switching ni {0 1}} {
        error "fom: design $name has switching \"$switching\", expected 0 or 1"
    }
    if {!$switching} {
        if {[string trim [dict get $design reason]] eq {}} {
            error "fom: design $name does not switch and gives no reason"
        }
        return {}
    }
    foreach key {snm power delay} {
        if {![dict exists $design $key]} {
            error "fom: switching design $name has no $key"
        }
        set value [dict get $design $key]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "fom: switching design $name has $key \"$value\", expected a number above 0"
        }
    }
    return [expr {[dict get $design power] * [dict get $design delay]}]
}

# Best value of each parameter over the switching designs: the largest SNM
# and the least power, delay and PDP. Empty when no design switches.
proc dose::fom::base {designs} {
    set base {}
    dict for {name design} $designs {
        set pdp [Check $name $design]
        if {$pdp eq {}} {
            continue
        }
        set values [dict create snm [dict get $design snm] power [dict get $design power] \
            delay [dict get $design delay] pdp $pdp]
        if {![dict size $base]} {
            set base $values
            continue
        }
        dict set base snm [expr {max([dict get $base snm], [dict get $values snm])}]
        foreach key {power delay pdp} {
            dict set base $key [expr {min([dict get $base $key], [dict get $values $key])}]
        }
    }
    return $base
}

# Normalised values and figures of merit of one switching design on a base,
# where 1.0 is best and larger is worse
proc dose::fom::normalise {name design base} {
    variable weights
    set pdp [Check $name $design]
    if {$pdp eq {}} {
        error "fom: design $name does not switch, so it has no figures of merit"
    }
    foreach key {snm power delay pdp} {
        if {![dict exists $base $key] || !([dict get $base $key] > 0)} {
            error "fom: the base has no $key above 0"
        }
    }
    set values [dict create \
        snm [expr {[dict get $base snm] / [dict get $design snm]}] \
        power [expr {[dict get $design power] / [dict get $base power]}] \
        delay [expr {[dict get $design delay] / [dict get $base delay]}] \
        pdp [expr {$pdp / [dict get $base pdp]}]]
    set result [dict create nsnm [dict get $values snm] npwr [dict get $values power] \
        ndly [dict get $values delay] npdp [dict get $values pdp]]
    dict for {fom weight} $weights {
        set sum 0.0
        dict for {key share} $weight {
            set sum [expr {$sum + $share * [dict get $values $key]}]
        }
        dict set result $fom $sum
    }
    return $result
}

# Figures of merit of every design of a family at one operating point. The
# base is the family's own unless one is given (size fixes its base at the
# start of a run). A design that does not switch keeps its reason and gets
# no figures, and a point at which none switches has no base.
proc dose::fom::figures {designs {base {}}} {
    if {![dict size $designs]} {
        error "fom: the family has no designs"
    }
    if {$base eq {}} {
        set base [base $designs]
    } else {
        dict for {name design} $designs {
            Check $name $design
        }
    }
    set result {}
    dict for {name design} $designs {
        if {[dict get $design switching] && [dict size $base]} {
            dict set result $name [normalise $name $design $base]
        } else {
            dict set result $name {}
        }
    }
    return [dict create base $base designs $result]
}

# The worst (largest) value of each figure of merit of each design over
# operating points, given as a list of label and figures pairs. A point at
# which a design has no figures is worst of all, and the first such point
# is named. Every point must hold the same designs.
proc dose::fom::worst {points} {
    variable names
    if {![llength $points] || [llength $points] % 2} {
        error "fom: expected label and figures pairs, got [llength $points] items"
    }
    set result {}
    set family {}
    foreach {label figures} $points {
        if {![dict exists $figures designs]} {
            error "fom: point $label has no designs"
        }
        set designs [dict get $figures designs]
        set here [lsort [dict keys $designs]]
        if {$family eq {}} {
            set family $here
        } elseif {$here ne $family} {
            error "fom: point $label holds [join $here {, }], expected [join $family {, }]"
        }
        dict for {name values} $designs {
            foreach fom $names {
                set value {}
                if {[dict size $values]} {
                    set value [dict get $values $fom]
                }
                if {![dict exists $result $name $fom]} {
                    dict set result $name $fom [list $value $label]
                    continue
                }
                set held [lindex [dict get $result $name $fom] 0]
                if {$held eq {}} {
                    continue
                }
                if {$value eq {} || $value > $held} {
                    dict set result $name $fom [list $value $label]
                }
            }
        }
    }
    return $result
}

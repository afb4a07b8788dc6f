# Sizing loop

package require Tcl 8.6
package require dose::cli 0.1
package require dose::table 0.1
package require dose::spice 0.1
package require dose::bench 0.1
package require dose::fanout 0.1
package require dose::family 0.1
package require dose::fom 0.1
package require dose::report 0.1
package require dose::mismatch 0.1
package require csv
package provide dose::size 0.1

namespace eval dose::size {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable summary "coordinate descent of a gate's width groups on its extracted layout, scored by a figure of merit"
    variable spec [list \
        {cell {} word "cell name, read from cells/CELL.tcl; a _2 cell is refused"} \
        {fom fom1 {fom1 fom2 fom3 fom4} "figure of merit to lower"} \
        {corners tt:27 word "scored points as CORNER:TEMP, e.g. {tt:27 ss:125}"} \
        {vdd 1.8 supply "supply of the scored points in V, 0.2 to 1.95"} \
        {passes 48 integer "most passes in all, 8 for each of the six step sizes by default"} \
        {samples 30 integer "mismatch samples of the start and of the result"} \
        {seed 1 integer "ngspice seed of the mismatch benches"} \
        {limits signoff/dose.limits.toml word "locked specification whose rows of the cell bind the loop"} \
        {write 1 {0 1} "write the widths back into cells/CELL.tcl and the run into doc/sizing/CELL.md"} \
        {folder build/size word "run folder; each candidate gets CELL/NNNN under it"}]

    # step sizes in um
    variable first_step 0.16
    variable last_step 0.005
    variable grid 0.005

    # margin of a row's line over its floor, in sigmas
    variable sigmas 3.0

    # fault patch whose spec half the cut variant of dose_stinv_1 shows
    variable cut_patch tests/faults/cut_nfb.patch
    variable cut_floor_row dose_stinv_1_hysteresis
}

# Snap a width to the grid, as a short decimal
proc dose::size::snap {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [expr {double([format %.3f [expr {$steps * $grid}]])}]
}

# Descent state and rules

# Read a locked limits file: its corners and spec rows, each a dict. Only
# the subset of TOML that the file uses is taken: [[corner]] and [[spec]]
# tables of strings, numbers, booleans and one-line inline tables.
proc dose::size::limits {path} {
    if {![file isfile $path]} {
        error "size: limits file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    set specs {}
    set current {}
    set kind {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(corner|spec)\]\]$} $line -> table]} {
            if {$kind ne {}} {
                lappend [expr {$kind eq "corner" ? "corners" : "specs"}] $current
            }
            set kind $table
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "size: $path line $number: cannot read \"$line\""
        }
        set value [TomlValue $value "$path line $number"]
        if {$kind eq {}} {
            continue
        }
        if {[dict exists $current $key]} {
            error "size: $path line $number: $key given twice in one table"
        }
        dict set current $key $value
    }
    if {$kind ne {}} {
        lappend [expr {$kind eq "corner" ? "corners" : "specs"}] $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "size: $path: a corner has no $key"
            }
        }
    }
    return [dict create corners $corners specs $specs]
}

proc dose::size::TomlValue {text where} {
    set text [string trim [regsub {\s+#[^"]*$} $text {}]]
    if {[regexp {^"([^"]*)"$} $text -> word]} {
        return $word
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set result {}
        foreach pair [split $inside ,] {
            if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                error "size: $where: cannot read \"$pair\" in an inline table"
            }
            dict set result $key [TomlValue $value $where]
        }
        return $result
    }
    if {[regexp {^\[.*\]$} $text]} {
        return [lmap item [split [string range $text 1 end-1] ,] {
            if {[string trim $item] eq {}} continue
            TomlValue $item $where
        }]
    }
    error "size: $where: cannot read the value \"$text\""
}

# The nominal rows of a cell as constraints: one row point for each row
# and corner, {row corner process temp vdd figure floor}. Stretch rows
# bind nothing, and rows over mismatch samples are the command's to judge
# (dose::size::judge). A row of any other form is refused, because the
# loop could not hold it.
proc dose::size::rows {limits cell} {
    set points {}
    foreach spec [dict get $limits specs] {
        if {![dict exists $spec cell] || [dict get $spec cell] ne $cell} {
            continue
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            continue
        }
        if {[dict exists $spec samples]} {
            continue
        }
        set name [dict get $spec name]
        if {![regexp "^[string map {. \\.} $cell]\\.(hysteresis|snm)_pct\$" [dict get $spec figure] -> figure]} {
            error "size: row $name has the figure [dict get $spec figure], which the loop does not bench"
        }
        if {![dict exists $spec min] || [dict exists $spec max]} {
            error "size: row $name is not a lone minimum, which the loop cannot hold"
        }
        set at {}
        if {[dict exists $spec at]} {
            set at [dict get $spec at]
        }
        foreach key [dict keys $at] {
            if {$key ne "vdd"} {
                error "size: row $name is set at $key, which the loop does not bench"
            }
        }
        foreach corner [dict get $limits corners] {
            if {[dict exists $spec corners] && [dict get $corner name] ni [dict get $spec corners]} {
                continue
            }
            set vdd [dict get $corner vdd]
            if {[dict exists $at vdd]} {
                set vdd [dict get $at vdd]
            }
            lappend points [dict create row $name corner [dict get $corner name] \
                process [dict get $corner process] temp [dict get $corner temp] vdd $vdd \
                figure $figure floor [dict get $spec min]]
        }
    }
    if {![llength $points]} {
        error "size: the limits hold no row of $cell"
    }
    return $points
}

# Key of a row point, and of the bench point that gives it
proc dose::size::key {point} {
    return [dict get $point row]/[dict get $point corner]
}

proc dose::size::bench_key {point} {
    return [dict get $point corner]@[format %g [dict get $point vdd]]
}

# Sigma scale of a candidate: the square root of the start's W x L over
# the candidate's, on the group whose W x L shrank most
proc dose::size::scale {groups start widths} {
    set worst {}
    foreach group $groups {
        set name [dict get $group name]
        set l [dict get $group l]
        set ratio [expr {([dict get $start $name] * $l) / ([dict get $widths $name] * $l)}]
        if {$worst eq {} || $ratio > $worst} {
            set worst $ratio
        }
    }
    return [expr {sqrt($worst)}]
}

# Line of a row: its floor plus the margin in sigmas at a sigma scale,
# plus the nominal value less the sample mean. A least-lobe figure's mean
# lies under its nominal value, because each sample's worst vector can
# be another vector, so a nominal value on the line puts the mean three
# sigmas over the floor.
proc dose::size::line {floor sigma scale offset} {
    variable sigmas
    return [expr {$floor + $sigmas * $sigma * $scale + $offset}]
}

# Whether a candidate holds every row. Rows map a key to {floor sigma
# offset}. Each row's nominal must reach its line, or, on a row whose
# line the current design misses, the candidate must keep the current
# margin, nominal less line, so that a narrower device pays for its larger
# sigma. Gives {1 {}} or {0 reason}.
proc dose::size::holds {rows current candidate} {
    foreach key [dict keys $rows] {
        if {[llength [dict get $rows $key]] != 3} {
            error "size: row $key is \"[dict get $rows $key]\", not a floor, a sigma and an offset"
        }
        lassign [dict get $rows $key] floor sigma offset
        set value [dict get $candidate values $key]
        set mine [line $floor $sigma [dict get $candidate scale] $offset]
        if {$value ne {} && $value >= $mine} {
            continue
        }
        set held [dict get $current values $key]
        set theirs [line $floor $sigma [dict get $current scale] $offset]
        if {$held ne {} && $held < $theirs && $value ne {} && $value - $mine >= $held - $theirs - 1e-9} {
            continue
        }
        if {$value eq {}} {
            return [list 0 "row $key: not measured, because a vector does not switch"]
        }
        if {$held ne {} && $held < $theirs} {
            return [list 0 [format "row %s: margin %.2f under the current design's %.2f (%.2f against its line %.2f)" \
                $key [expr {$value - $mine}] [expr {$held - $theirs}] $value $mine]]
        }
        return [list 0 [format "row %s: %.2f under its line %.2f" $key $value $mine]]
    }
    return [list 1 {}]
}

# The best of some scored candidates, lowest score first, and the first
# of equal ones. Each is a dict with a score.
proc dose::size::best {candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq {} || [dict get $candidate score] < [dict get $best score]} {
            set best $candidate
        }
    }
    return $best
}

# Coordinate descent. The settings dict holds groups (dicts of name, l and
# floor), start (widths), score and values of the start, rows (key to
# {floor sigma}), first and last step and passes. Run is called with a
# list of tasks {kind widths label}, kind score or rows, and gives back
# one result each: {status ok score S} or {status ok values V}, or
# {status rejected reason R}. Log is called with each line of the run log.
proc dose::size::descend {settings run log} {
    dict with settings {}
    set current [dict create widths $start score $score values $values scale 1.0]
    set step $first
    set pass 0
    set evaluations 0
    set accepted {}
    set converged 0
    set history {}

    while {$pass < $passes} {
        incr pass
        {*}$log [format "pass %d, step %.3f um, score %.6f" $pass $step [dict get $current score]]

        # single moves, each group up and down
        set singles {}
        foreach group $groups {
            set name [dict get $group name]
            foreach sign {1 -1} {
                set width [snap [expr {[dict get $current widths $name] + $sign * $step}]]
                set label [format "%s %s%.3f" $name [expr {$sign > 0 ? "+" : "-"}] $step]
                if {$width < [dict get $group floor] - 1e-9} {
                    {*}$log "  rejected $label: [format %.3f $width] um is under the floor of [dict get $group floor] um"
                    continue
                }
                set widths [dict get $current widths]
                dict set widths $name $width
                lappend singles [dict create label $label widths $widths group $name]
            }
        }
        set results [{*}$run [lmap single $singles {list score [dict get $single widths] [dict get $single label]}]]
        incr evaluations [llength $singles]

        # improving moves, and the best of each group
        set improving {}
        set moves {}
        foreach single $singles result $results {
            set label [dict get $single label]
            if {[dict get $result status] ne "ok"} {
                {*}$log "  rejected $label: [dict get $result reason]"
                continue
            }
            set value [dict get $result score]
            {*}$log [format "  %s: score %.6f" $label $value]
            if {$value < [dict get $current score]} {
                set single [dict merge $single [dict create score $value result $result]]
                lappend improving $single
                set group [dict get $single group]
                if {![dict exists $moves $group] || $value < [dict get $moves $group score]} {
                    dict set moves $group $single
                }
            }
        }

        # the combined move, scored with the row benches of every improving move
        set tasks {}
        set combined {}
        if {[dict size $moves] >= 2} {
            set widths [dict get $current widths]
            set labels {}
            dict for {group move} $moves {
                dict set widths $group [dict get $move widths $group]
                lappend labels [dict get $move label]
            }
            set combined [dict create label "combined [join $labels {, }]" widths $widths group {}]
            lappend tasks [list score $widths [dict get $combined label]]
        }
        foreach single $improving {
            lappend tasks [list rows [dict get $single widths] [dict get $single label]]
        }
        if {$combined ne {}} {
            lappend tasks [list rows [dict get $combined widths] [dict get $combined label]]
        }
        set results {}
        if {[llength $tasks]} {
            set results [{*}$run $tasks]
        }
        set order $improving
        if {$combined ne {}} {
            incr evaluations
            set results [lassign $results result]
            set combined_rows [lindex $results end]
            set results [lrange $results 0 end-1]
            if {[dict get $result status] ne "ok"} {
                {*}$log "  rejected [dict get $combined label]: [dict get $result reason]"
            } else {
                set value [dict get $result score]
                {*}$log [format "  %s: score %.6f" [dict get $combined label] $value]
                if {$value < [dict get $current score]} {
                    lappend order [dict merge $combined [dict create score $value result $result]]
                    lappend results $combined_rows
                }
            }
        }

        # keep the candidates that hold every row
        set passing {}
        foreach candidate $order result $results {
            set label [dict get $candidate label]
            if {[dict get $result status] ne "ok"} {
                {*}$log "  rejected $label: [dict get $result reason]"
                continue
            }
            set candidate [dict merge $candidate [dict create values [dict get $result values] \
                scale [scale $groups $start [dict get $candidate widths]]]]
            lassign [holds $rows $current $candidate] ok reason
            if {!$ok} {
                {*}$log "  rejected $label: $reason"
                continue
            }
            lappend passing $candidate
        }

        # accept the best that passes
        set chosen [best $passing]
        if {$chosen ne {}} {
            {*}$log [format "  accepted %s: score %.6f" [dict get $chosen label] [dict get $chosen score]]
            set current [dict create widths [dict get $chosen widths] score [dict get $chosen score] \
                values [dict get $chosen values] scale [dict get $chosen scale]]
            dict incr accepted [format %.3f $step]
            lappend history [list $pass $step [dict get $chosen label] [dict get $chosen score]]
            continue
        }
        {*}$log "  no gain at step [format %.3f $step] um"
        if {$step <= $last + 1e-9} {
            set converged 1
            break
        }
        set step [snap [expr {$step / 2.0}]]
    }
    if {!$converged} {
        {*}$log [format "not converged: the cap of %d passes was reached at step %.3f um" $passes $step]
    }
    return [dict create widths [dict get $current widths] score [dict get $current score] \
        values [dict get $current values] scale [dict get $current scale] converged $converged \
        step $step passes $pass evaluations $evaluations accepted $accepted history $history]
}

# Candidates

# Copy the sources that draw a cell into a candidate folder, with the
# candidate's widths in its table, and a one-cell sign-off configuration
proc dose::size::prepare {folder cell widths} {
    variable root
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder signoff]
    foreach path [glob -directory [file join $root cells] *.tcl] {
        file copy $path [file join $folder cells]
    }
    foreach name {layout tcl} {
        file copy [file join $root $name] [file join $folder $name]
    }
    set path [file join $folder cells $cell.tcl]
    dose::table::save $path [dose::table::rewrite [dose::spice::Slurp $path] $widths]
    dose::table::save [file join $folder signoff size.toml] [join [list \
        "# One-cell sign-off configuration of a sizing candidate, written by tclsh dose.tcl size" \
        {kind = "cells"} {kit = "sky130"} {} {[[corner]]} {name = "tt"} {process = "tt"} \
        {vdd = 1.80} {temp = 25} {} {[library]} "cells = \[\"$cell\"\]" \
        {layout = "build/gds/{cell}.gds"} {schematic = "build/views/cdl/{cell}.cdl"} \
        {lef = ["build/views/lef/{cell}.lef"]}] \n]\n
}

# Draw, write the CDL and extract a prepared candidate. Gives {} or the
# reason for its rejection. The cut variant fails LVS, which signoff
# extract checks, so it is extracted with the same Magic commands by the
# project's own reference extractor.
proc dose::size::build {folder cell {extractor signoff}} {
    global env
    set netlist [file join $folder build extracted $cell.spice]
    if {[file isfile $netlist]} {
        return {}
    }
    set here [pwd]
    cd $folder
    try {
        set magicrc [file join $env(PDK_ROOT) [dose::spice::kit] libs.tech magic [dose::spice::kit].magicrc]
        if {[catch {exec [info nameofexecutable] tcl/views.tcl build/views $cell 2>@1} message]} {
            return "the CDL writer failed: [Tail $message]"
        }
        set saved [array get env DOSE_*]
        set env(DOSE_OUT) build/views
        set env(DOSE_GDS) build/gds
        set env(DOSE_CELLS) $cell
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc layout/draw.tcl </dev/null >& draw.log}]
        foreach name {DOSE_OUT DOSE_GDS DOSE_CELLS} {
            unset env($name)
        }
        array set env $saved
        set log [dose::spice::Slurp draw.log]
        if {[regexp {needs (\d+) sites \(([0-9.]+) um\), more than the (\d+) sites} $log -> sites width limit]} {
            return "more sites than the table allows: $sites sites ($width um) against $limit"
        }
        if {$status || ![file isfile build/gds/$cell.gds]} {
            return "drawing failed: [Tail [lsearch -all -inline -regexp [split $log \n] {draw:}]]"
        }
        if {$extractor eq "signoff"} {
            set status [catch {exec signoff extract signoff/size.toml $cell --to build/extracted 2>@1} message]
        } else {
            set env(DOSE_REFERENCE_GDS) build/gds/$cell.gds
            set env(DOSE_REFERENCE_CELLS) $cell
            set env(DOSE_REFERENCE_OUT) build/extracted
            set status [catch {exec magic -dnull -noconsole -rcfile $magicrc layout/extract_reference.tcl \
                </dev/null 2>@1} message]
            foreach name {DOSE_REFERENCE_GDS DOSE_REFERENCE_CELLS DOSE_REFERENCE_OUT} {
                unset env($name)
            }
        }
        if {$status || ![file isfile build/extracted/$cell.spice]} {
            return "extraction failed: [Tail $message]"
        }
    } finally {
        cd $here
    }
    return {}
}

# The last lines of a message, on one line
proc dose::size::Tail {text {count 3}} {
    set lines [lmap line [split [string trim $text] \n] {
        if {[string trim $line] eq {}} continue
        string trim $line
    }]
    return [join [lrange $lines end-[expr {$count - 1}] end] " / "]
}

# Score one netlist at every scored point: the VTC bench and the FO4 bench
# at the point's fixed period give its figures, and the figure of merit on
# the point's fixed base. The worst point is the score. A point at which
# it does not switch, or any failed simulation, rejects it.
proc dose::size::score {cell netlist table context folder} {
    set points {}
    set stages [dose::fanout::stages $table]
    set vectors [dose::bench::vectors $table]
    foreach point [dict get $context points] {
        dict with point {}
        set header [dose::spice::header $corner $temp]
        set here [file join $folder score $label]
        if {[catch {
            set vtc [dose::bench::figures $cell $netlist $vectors $header $vdd [file join $here vtc]]
            set design [dict create netlist $netlist ports [dose::bench::ports $netlist $cell] stages $stages]
            set fanout [dict get [dose::fanout::Round [dict create $cell $design] [list $cell] $header \
                $vdd $period $dose::fanout::cycles [file join $here fanout]] $cell]
        } message]} {
            return [dict create status rejected reason "simulation failed at $label: [Tail $message]"]
        }
        set record [dict create vtc $vtc fanout $fanout]
        set design [dose::report::design $record 0]
        if {![dict get $design switching]} {
            return [dict create status rejected reason "does not switch at $label: [dict get $design reason]"]
        }
        set figures [dose::fom::normalise $cell $design $base]
        set value [dict get $figures [dict get $context fom]]
        dict set points $label [dict create fom $value snm [dict get $vtc snm] \
            hysteresis [dict get $vtc hysteresis] power [dict get $fanout power] \
            delay [dict get $fanout delay] stage [dict get $fanout stage]]
    }
    return [dict create status ok score [worst $points] points $points]
}

# The largest figure of merit over the points of one candidate
proc dose::size::worst {points} {
    if {![dict size $points]} {
        error "size: no point to take the worst of"
    }
    set result {}
    dict for {label figures} $points {
        set value [dict get $figures fom]
        if {![dose::spice::finite $value]} {
            error "size: the figure of merit at $label is \"$value\", not a number"
        }
        if {$result eq {} || $value > $result} {
            set result $value
        }
    }
    return $result
}

# Nominal row figures of one netlist, in % of VDD, at every bench point
proc dose::size::nominal {cell netlist table context folder} {
    set vectors [dose::bench::vectors $table]
    set values {}
    set ramps {}
    dict for {key point} [dict get $context benches] {
        dict with point {}
        set header [dose::spice::header $process $temp]
        if {[catch {
            dose::bench::figures $cell $netlist $vectors $header $vdd [file join $folder rows $key]
        } vtc]} {
            return [dict create status rejected reason "row bench failed at $key: [Tail $vtc]"]
        }
        dict set ramps $key [dict get $vtc ramp]
        foreach row [dict get $context rows] {
            if {[bench_key $row] ne $key} {
                continue
            }
            set figure [dict get $vtc [dict get $row figure]]
            if {$figure ne {}} {
                set figure [expr {100.0 * $figure / $vdd}]
            }
            dict set values [key $row] $figure
        }
    }
    return [dict create status ok values $values ramps $ramps]
}

# Mismatch figures of one netlist at one bench point, in % of VDD
proc dose::size::samples {cell netlist table context key ramp folder} {
    set point [dict get $context benches $key]
    dict with point {}
    set vectors [dose::bench::vectors $table]
    if {[catch {
        dose::mismatch::figures $cell $netlist $vectors $process $temp $vdd $ramp \
            [dict get $context samples] [dict get $context seed] [file join $folder mismatch $key]
    } result]} {
        return [dict create status rejected reason "mismatch bench failed at $key: [Tail $result]"]
    }
    set figures {}
    foreach figure {hysteresis snm} {
        dict set figures $figure [dict map {name value} [dict get $result $figure] {
            expr {$value eq {} ? {} : 100.0 * $value / $vdd}
        }]
    }
    return [dict create status ok figures $figures missing [dict get $result missing]]
}

# Run the kinds of one candidate in this process, writing KIND.result for
# each: build, score, rows, mismatch:KEY or cut
proc dose::size::task {contextfile folder kinds} {
    set context [dose::spice::Slurp $contextfile]
    set cell [dict get $context cell]
    set folder [file normalize $folder]
    set netlist [file join $folder build extracted $cell.spice]
    set started [clock milliseconds]
    set reason [build $folder $cell]
    set drawn [expr {([clock milliseconds] - $started) / 1000.0}]
    set table {}
    if {$reason eq {}} {
        set table [dose::table::load [file join $folder cells $cell.tcl]]
    }
    foreach kind $kinds {
        set started [clock milliseconds]
        if {$reason ne {}} {
            set result [dict create status rejected reason $reason]
        } else {
            switch -glob -- $kind {
                build {
                    set result [dict create status ok]
                }
                score {
                    set result [score $cell $netlist $table $context $folder]
                    if {[dict get $result status] eq "ok"} {
                        dict set result area [dose::family::area \
                            [file join $folder build views lef $cell.lef] $cell]
                    }
                }
                rows {
                    set result [nominal $cell $netlist $table $context $folder]
                }
                mismatch:* {
                    set key [string range $kind 9 end]
                    set rows [dose::spice::Slurp [file join $folder rows.result]]
                    if {![dict exists $rows ramps $key]} {
                        set result [dict create status rejected reason "no nominal ramp at $key to bench the samples on"]
                    } else {
                        set result [samples $cell $netlist $table $context $key [dict get $rows ramps $key] $folder]
                    }
                }
                cut {
                    set result [cut $cell $folder $context]
                }
                default {
                    error "size: unknown task kind $kind"
                }
            }
        }
        dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0 + $drawn}]
        set drawn 0.0
        dose::table::save [file join $folder [string map {: -} $kind].result] $result\n
    }
}

# Hysteresis of the cut-XN2 variant of a candidate of dose_stinv_1 at each
# signed-off corner at its supply: the fault patch drawn into a copy
proc dose::size::cut {cell folder context} {
    variable root
    variable cut_patch
    set copy [file join $folder cut]
    file delete -force $copy
    file mkdir $copy
    foreach name {cells layout tcl signoff} {
        file copy [file join $folder $name] [file join $copy $name]
    }
    if {[catch {exec patch -s -p1 -d $copy -i [file join $root $cut_patch] 2>@1} message]} {
        return [dict create status rejected reason "the cut patch does not apply: [Tail $message]"]
    }
    set reason [build $copy $cell magic]
    if {$reason ne {}} {
        return [dict create status rejected reason "cut variant: $reason"]
    }
    set netlist [file join $copy build extracted $cell.spice]
    set table [dose::table::load [file join $copy cells $cell.tcl]]
    set vectors [dose::bench::vectors $table]
    set values {}
    foreach corner [dict get $context corners] {
        dict with corner {}
        set header [dose::spice::header $process $temp]
        if {[catch {
            dose::bench::figures $cell $netlist $vectors $header $vdd [file join $copy bench $name]
        } vtc]} {
            return [dict create status rejected reason "cut variant bench failed at $name: [Tail $vtc]"]
        }
        set value {}
        if {[dict get $vtc hysteresis] ne {}} {
            set value [expr {100.0 * [dict get $vtc hysteresis] / $vdd}]
        }
        dict set values $name $value
    }
    return [dict create status ok values $values]
}

# The rows of a cell that signoff judges over mismatch samples
proc dose::size::sampled {limits cell} {
    set names {}
    foreach spec [dict get $limits specs] {
        if {[dict exists $spec cell] && [dict get $spec cell] eq $cell && [dict exists $spec samples]} {
            lappend names [dict get $spec name]
        }
    }
    return $names
}

# Judge the sampled rows of a built candidate by signoff sim on a one-cell
# configuration, with the command's own draws and statistic. Gives each
# row's status and worst figure as signoff printed them, and at each point
# the two figures that it wrote, mean less and plus the margin.
proc dose::size::judge {folder cell limits_path names samples} {
    variable root
    set folder [file normalize $folder]
    dose::table::save [file join $folder signoff judge.toml] [join [list \
        "# One-cell configuration that judges a sizing candidate's mismatch rows, written by tclsh dose.tcl size" \
        "include = \"[file normalize [file join $root $limits_path]]\"" {} {[library]} "cells = \[\"$cell\"\]" \
        {layout = "build/gds/{cell}.gds"} {schematic = "build/views/cdl/{cell}.cdl"} \
        {lef = ["build/views/lef/{cell}.lef"]} {} {[[bench]]} "name = \"$cell\"" "cell = \"$cell\"" \
        "command = \"tclsh [file join $root dose.tcl] bench -cell $cell\""] \n]\n
    set out [file join $folder build judge]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec signoff sim signoff/judge.toml $cell --samples $samples \
            -j [dose::spice::workers] --out build/judge 2>@1} output]
    } finally {
        cd $here
    }
    dose::table::save [file join $folder judge.log] $output\n
    set reason [failed $status $output]
    if {$reason ne {}} {
        error "size: signoff sim failed on [file tail $folder]: $reason"
    }
    return [verdicts $output [dose::spice::Slurp [file join $out spec values.csv]] $names]
}

# Why a signoff sim run failed, or {}. It exits non-zero when a row is
# missed, which is a figure to read and not a failure.
proc dose::size::failed {status output} {
    if {!$status} {
        return {}
    }
    if {[regexp -line {^row \S+, missed: } $output]} {
        return {}
    }
    return [Tail $output]
}

# Read signoff sim's row lines and values.csv for the named rows
proc dose::size::verdicts {output values names} {
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^row (\S+), (\w+): (\S+) % of VDD \(at least ([^)]+)\) at ([^;]+)} $line -> name status worst floor at]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![dose::spice::finite $worst]} {
            error "size: signoff printed \"$worst\" for row $name, not a number"
        }
        dict set result $name [dict create status $status worst $worst floor $floor at [string trim $at] points {}]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "size: signoff sim printed no line for row $name"
        }
    }
    if {[string trim $values] eq {}} {
        error "size: signoff sim wrote no values.csv"
    }
    set pairs {}
    set number 0
    foreach line [lrange [split [string trim $values] \n] 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "size: values.csv row $number has [llength $fields] fields, expected 5: $line"
        }
        lassign $fields name where value
        if {$name ni $names} {
            continue
        }
        if {![dose::spice::finite $value]} {
            error "size: values.csv row $number: \"$value\" is not a number"
        }
        dict lappend pairs $name|$where $value
    }
    dict for {key figures} $pairs {
        lassign [split $key |] name where
        if {[llength $figures] != 2} {
            error "size: values.csv holds [llength $figures] figures of $name at $where, expected mean less and plus the margin"
        }
        lassign [lsort -real $figures] low high
        dict set result $name points $where [dict create low $low high $high]
    }
    foreach name $names {
        if {![dict size [dict get $result $name points]]} {
            error "size: values.csv holds no figure of row $name"
        }
    }
    return $result
}

# Lines of the judged rows, and a miss for each that is not met
proc dose::size::Verdicts {verdicts label} {
    set lines [list "$label rows over mismatch samples, judged by signoff sim, in % of VDD:"]
    set misses {}
    dict for {name verdict} $verdicts {
        dict for {where pair} [dict get $verdict points] {
            lappend lines [format "  %-30s %-30s mean less three sigmas %7.2f, mean %6.2f, sigma %5.2f" $name $where \
                [dict get $pair low] [Mean $pair] [Sigma $pair]]
        }
        lappend lines "  $name: [dict get $verdict status], [dict get $verdict worst] at [dict get $verdict at]"
        if {[dict get $verdict status] ne "met"} {
            lappend misses [format "the %s misses %s: mean less three sigmas %s %% at %s against at least %s %%" \
                $label $name [dict get $verdict worst] [dict get $verdict at] [dict get $verdict floor]]
        }
    }
    return [list $lines $misses]
}

# Mean and sigma from the two figures of a 3sigma row point
proc dose::size::Mean {pair} {
    return [expr {([dict get $pair low] + [dict get $pair high]) / 2.0}]
}

proc dose::size::Sigma {pair} {
    variable sigmas
    return [expr {([dict get $pair high] - [dict get $pair low]) / (2.0 * $sigmas)}]
}

# Parent side

# Run candidate processes on a pool of workers. A job is {folder kinds};
# each process runs on one core, with its ngspice runs one after another.
proc dose::size::pool {context jobs} {
    variable root
    variable active
    global env

    set workers [dose::spice::workers]
    set pending $jobs
    set active 0
    set saved [array get env DOSE_WORKERS]
    set env(DOSE_WORKERS) 1
    try {
        while {[llength $pending] || $active} {
            while {[llength $pending] && $active < $workers} {
                set pending [lassign $pending job]
                lassign $job folder kinds
                file mkdir $folder
                set log [file join $folder [string map {: -} [join $kinds +]].log]
                set command [list [info nameofexecutable] [file join $root tcl candidate.tcl] \
                    $context $folder {*}$kinds]
                set pipe [open |[concat $command [list 2>@1]] r]
                fconfigure $pipe -blocking 0
                set output($pipe) {}
                fileevent $pipe readable [list [namespace current]::Reap $pipe $log]
                incr active
            }
            vwait [namespace current]::active
        }
    } finally {
        unset env(DOSE_WORKERS)
        array set env $saved
    }
}

proc dose::size::Reap {pipe log} {
    variable active
    variable output
    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    dose::table::save $log $output($pipe)
    unset output($pipe)
    incr active -1
}

# The result of one kind of a candidate, or a rejection naming its log
proc dose::size::result {folder kinds kind} {
    set path [file join $folder [string map {: -} $kind].result]
    set text [dose::spice::Slurp $path]
    if {$text eq {} || [catch {dict size $text}] || ![dict exists $text status]} {
        set log [file join $folder [string map {: -} [join $kinds +]].log]
        return [dict create status rejected reason "the candidate process wrote no $kind result: [Tail [dose::spice::Slurp $log]]"]
    }
    return $text
}

# Run descent tasks: each set of widths gets one folder for the run, and
# the kinds asked of it in one round run in one process
proc dose::size::Runner {tasks} {
    variable run
    set jobs {}
    set order {}
    foreach task $tasks {
        lassign $task kind widths label
        set folder [Candidate $widths]
        set result [file join $folder [string map {: -} $kind].result]
        file delete $result
        dict lappend jobs $folder $kind
        lappend order [list $folder $kind]
    }
    pool [dict get $run context] [lmap {folder kinds} $jobs {list $folder $kinds}]
    set results {}
    foreach entry $order {
        lassign $entry folder kind
        set result [result $folder [dict get $jobs $folder] $kind]
        Log "    [file tail $folder] $kind: [Describe $result]"
        if {$kind eq "score" && [dict exists $result seconds]} {
            dict lappend run timings [dict get $result seconds]
        }
        lappend results $result
    }
    return $results
}

proc dose::size::Describe {result} {
    if {[dict get $result status] ne "ok"} {
        return "rejected, [dict get $result reason]"
    }
    set text ok
    if {[dict exists $result score]} {
        append text [format ", score %.6f" [dict get $result score]]
    }
    if {[dict exists $result seconds]} {
        append text [format ", %.1f s" [dict get $result seconds]]
    }
    return $text
}

# The folder of a set of widths, prepared on first use
proc dose::size::Candidate {widths} {
    variable run
    set key [lmap {name value} $widths {format "%s=%.3f" $name $value}]
    if {[dict exists $run folders $key]} {
        return [dict get $run folders $key]
    }
    set number [dict size [dict get $run folders]]
    set folder [file join [dict get $run folder] [format %04d $number]]
    prepare $folder [dict get $run cell] $widths
    dict set run folders $key $folder
    dose::table::save [file join $folder widths.txt] "$key\n"
    return $folder
}

proc dose::size::Log {line} {
    variable run
    puts $line
    flush stdout
    set channel [open [file join [dict get $run folder] run.log] a]
    puts $channel $line
    close $channel
}

proc dose::size::main {args} {
    variable root
    variable spec
    variable summary
    variable run
    variable first_step
    variable last_step

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help size $summary $spec]
        return 0
    }
    set options [dose::cli::options size $spec $args]
    dict with options {}
    dose::cli::cell size $root $cell
    if {[regexp {_[2-9]$} $cell]} {
        dose::cli::usage size "$cell is a _2 cell, which a self-loaded FO4 bench would shrink to the _1 drive; size the _1 cell, whose widths its table takes"
    }
    if {[catch {dose::report::points $corners {} {} {}} points]} {
        dose::cli::usage size [string map {"report: " ""} $points]
    }
    set started [clock milliseconds]

    # the table, its groups and the locked rows
    set table [dose::table::load [file join $root cells $cell.tcl]]
    dose::table::gate $table size
    set groups {}
    foreach group [dose::table::groups $table] {
        dict set group floor [dose::table::floor [dict get $group type] [dict get $group l]]
        if {[dict get $group w] < [dict get $group floor] - 1e-9} {
            error "size: group [dict get $group name] starts at [dict get $group w] um, under its floor of [dict get $group floor] um"
        }
        lappend groups $group
    }
    if {![llength $groups]} {
        error "size: $cell has no width groups in its table"
    }
    set start [dict create {*}[concat {*}[lmap group $groups {list [dict get $group name] [dict get $group w]}]]]
    set limits_path $limits
    set limits [limits [file join $root $limits]]
    set rowpoints [rows $limits $cell]
    set benches {}
    foreach row $rowpoints {
        dict set benches [bench_key $row] [dict create process [dict get $row process] \
            temp [dict get $row temp] vdd [dict get $row vdd]]
    }

    # the run folder
    set folder [file normalize [file join $root $folder $cell]]
    file delete -force $folder
    file mkdir $folder
    set run [dict create cell $cell folder $folder folders {} timings {} context [file join $folder context.tcl]]
    Log "size: $cell, [string map {fom FoM} $fom] at [join [lmap point $points {join $point :}] {, }], VDD $vdd V"
    Log "groups: [join [lmap group $groups {format "%s %.3f um (floor %.3f, %s)" [dict get $group name] [dict get $group w] [dict get $group floor] [join [dict get $group devices] { }]}] {; }]"

    # build the start
    dose::table::save [dict get $run context] [dict create cell $cell]\n
    set origin [Candidate $start]
    pool [dict get $run context] [list [list $origin build]]
    set built [result $origin build build]
    if {[dict get $built status] ne "ok"} {
        error "size: the start of $cell does not build: [dict get $built reason]"
    }

    # fix each point's period and base from the family and the start
    set references [file join $root build reference]
    set netlists [file join $root build extracted]
    set designs [Family $cell $netlists $references [list $cell [file join $origin build extracted $cell.spice] \
        [file join $origin build views lef $cell.lef]]]
    set scored {}
    foreach point $points {
        lassign $point corner temp
        set label $corner:$temp
        set measured [dose::report::point $designs $corner $temp $vdd [file join $folder family $label]]
        set figures [dict get $measured figures]
        if {![dict size [dict get $figures designs $cell]]} {
            error "size: the start of $cell does not switch at $label: [dict get $measured designs $cell design reason]"
        }
        lappend scored [dict create label $label corner $corner temp $temp vdd $vdd \
            period [dict get $measured period] base [dict get $figures base]]
        Log [format "%s: period %g s, base SNM %.1f mV, power %.4g W, delay %.4g s, start %s %.6f" \
            $label [dict get $measured period] [expr {1000 * [dict get $figures base snm]}] \
            [dict get $figures base power] [dict get $figures base delay] $fom \
            [dict get $figures designs $cell $fom]]
    }
    set context [dict create cell $cell fom $fom points $scored benches $benches rows $rowpoints \
        corners [dict get $limits corners] samples $samples seed $seed]
    dose::table::save [dict get $run context] $context\n

    # score the start and bench its rows, nominal and on mismatch samples
    pool [dict get $run context] [list [list $origin {score rows}]]
    set first [result $origin {score rows} score]
    set nominal [result $origin {score rows} rows]
    foreach item [list $first $nominal] {
        if {[dict get $item status] ne "ok"} {
            error "size: the start of $cell: [dict get $item reason]"
        }
    }
    Log [format "start: score %.6f, evaluated in %.1f s on one core" [dict get $first score] [dict get $first seconds]]
    set before [Samples $origin [dict keys $benches]]
    set lines {}
    foreach row $rowpoints {
        set key [key $row]
        set statistics [dict get $before [bench_key $row] figures [dict get $row figure]]
        set value [dict get $nominal values $key]
        if {$value eq {}} {
            error "size: the start of $cell has no nominal [dict get $row figure] at [bench_key $row], so row $key has no line"
        }
        dict set lines $key [list [dict get $row floor] [dict get $statistics sigma] \
            [expr {$value - [dict get $statistics mean]}]]
    }
    set misses {}
    foreach line [Rows $rowpoints [dict get $nominal values] $before 1.0 start] {
        Log $line
        if {[string match "miss:*" $line]} {
            lappend misses [string range $line 6 end]
        }
    }
    set names [sampled $limits $cell]
    set judged_before {}
    if {[llength $names]} {
        Log "start: signoff sim, $samples samples"
        set judged_before [judge $origin $cell $limits_path $names $samples]
        foreach line [lindex [Verdicts $judged_before start] 0] {
            Log $line
        }
    }

    # descend
    set settings [dict create groups $groups start $start score [dict get $first score] \
        values [dict get $nominal values] rows $lines first $first_step last $last_step passes $passes]
    set outcome [descend $settings [namespace current]::Runner [namespace current]::Log]
    set widths [dict get $outcome widths]
    set final [Candidate $widths]
    Log "result: [join [lmap {name value} $widths {format "%s %.3f um" $name $value}] {, }]"

    # bench the result on samples of its own
    # The accepted candidate was scored and benched in its pass.
    set after $before
    if {$final ne $origin} {
        set after [Samples $final [dict keys $benches]]
    }
    set last [result $final {score rows} score]
    set rows_after [result $final {score rows} rows]
    foreach line [Rows $rowpoints [dict get $rows_after values] $after 1.0 result] {
        Log $line
        if {[string match "miss:*" $line]} {
            lappend misses [string range $line 6 end]
        }
    }
    set judged_after $judged_before
    if {[llength $names] && $final ne $origin} {
        Log "result: signoff sim, $samples samples"
        set judged_after [judge $final $cell $limits_path $names $samples]
    }
    if {[llength $names]} {
        lassign [Verdicts $judged_after result] lines judged_misses
        foreach line $lines {
            Log $line
        }
        lappend misses {*}$judged_misses
    }

    # score start and result on one common base
    set common [Common $cell $designs $origin $final $scored $folder]
    set worst [dose::fom::worst [concat {*}[lmap {label measured} $common {list $label [dict get $measured figures]}]]]
    set verdict [compare $worst $cell $fom]
    if {$verdict ne {}} {
        lappend misses $verdict
    }
    if {![dict get $outcome converged]} {
        lappend misses [format "not converged: the cap of %d passes was reached at step %.3f um" \
            [dict get $outcome passes] [dict get $outcome step]]
    }

    # show the cut-XN2 variant of the inverter
    set cut {}
    if {$cell eq "dose_stinv_1"} {
        # A result on its start's widths shares its folder, so it runs once.
        pool [dict get $run context] [lsort -unique [list [list $origin cut] [list $final cut]]]
        set cut [dict create start [result $origin cut cut] result [result $final cut cut]]
        set verdict [Cut $cut $limits]
        foreach line [dict get $verdict lines] {
            Log $line
        }
        if {[dict get $verdict miss] ne {}} {
            lappend misses [dict get $verdict miss]
        }
    }

    # write back
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach miss $misses {
        Log "miss: $miss"
    }
    set document [Document [dict create cell $cell fom $fom points $points vdd $vdd args $args \
        passes $passes samples $samples timings [dict get $run timings] \
        groups $groups start $start outcome $outcome first $first last $last common $common worst $worst \
        rowpoints $rowpoints nominal $nominal before $before rows_after $rows_after after $after \
        judged_before $judged_before judged_after $judged_after \
        cut $cut misses $misses seconds $seconds folder $folder]]
    dose::table::save [file join $folder report.md] $document
    if {$write} {
        set path [file join $root cells $cell.tcl]
        dose::table::save $path [dose::table::rewrite [dose::spice::Slurp $path] $widths]
        dose::table::save [file join $root doc sizing $cell.md] $document
        Log "wrote cells/$cell.tcl and doc/sizing/$cell.md"
    }
    Log [format "size: %s in %.0f s, %d evaluations, %s" $cell $seconds \
        [expr {[dict get $outcome evaluations] + 1}] \
        [expr {[dict get $outcome converged] ? "converged" : "not converged"}]]
    return 0
}

# Mismatch benches of one candidate at every bench point, in parallel
proc dose::size::Samples {folder keys} {
    variable run
    pool [dict get $run context] [lmap key $keys {list $folder [list mismatch:$key]}]
    set result {}
    foreach key $keys {
        set item [result $folder [list mismatch:$key] mismatch:$key]
        if {[dict get $item status] ne "ok"} {
            error "size: [file tail $folder]: [dict get $item reason]"
        }
        dict set result $key $item
    }
    return $result
}

# Mean and longest time of the scored evaluations, each on one core
proc dose::size::Timing {timings} {
    if {![llength $timings]} {
        return "none"
    }
    set mean [expr {[tcl::mathop::+ {*}$timings] / [llength $timings]}]
    return [format "%d scored, %.1f s on average and %.1f s at most, each on one core" \
        [llength $timings] $mean [tcl::mathfunc::max {*}$timings]]
}

proc dose::size::Percent {value} {
    if {$value eq {}} {
        return none
    }
    return [format %.2f $value]
}

# Nominal less sample mean of a row, or 0 where no nominal value was measured
proc dose::size::Offset {value mean} {
    if {$value eq {}} {
        return 0.0
    }
    return [expr {$value - $mean}]
}

# Row table lines of one design: nominal, mean, sigma and line of each
# row, and a miss: line for each row whose nominal is under its line
proc dose::size::Rows {rowpoints values samples scale label} {
    set lines [list "$label rows, in % of VDD:" \
        [format "  %-28s %-3s %6s %8s %6s %6s %6s" row at floor nominal mean sigma line]]
    set misses {}
    foreach row $rowpoints {
        set key [key $row]
        set value [dict get $values $key]
        set statistics [dict get $samples [bench_key $row] figures [dict get $row figure]]
        set sigma [dict get $statistics sigma]
        set mean [dict get $statistics mean]
        set mark [line [dict get $row floor] $sigma $scale [Offset $value $mean]]
        lappend lines [format "  %-28s %-3s %6s %8s %6.2f %6.2f %6.2f" [dict get $row row] [dict get $row corner] \
            [dict get $row floor] [Percent $value] $mean $sigma $mark]
        if {$value eq {} || $value < $mark} {
            set shortfall all
            if {$value ne {}} {
                set shortfall [format %.3f [expr {$mark - $value}]]
            }
            lappend misses [format "miss: the %s misses %s at %s: nominal %s, sigma %.2f, line %.2f, short by %s" \
                $label [dict get $row row] [dict get $row corner] [Percent $value] $sigma $mark $shortfall]
        }
    }
    return [concat $lines $misses]
}

# The family of a cell, with the cell's own netlist and LEF given
proc dose::size::Family {cell netlists references own} {
    lassign $own name netlist lef
    set designs [lmap design [dose::family::members $cell $netlists $references] {
        if {[dict get $design name] eq $name} {
            dict set design netlist $netlist
            dict set design lef $lef
        }
        set design
    }]
    return [dose::family::describe size $designs]
}

# Measure the family, the start and the result at every point, the start
# and result under their own subcircuit names
proc dose::size::Common {cell designs origin final points folder} {
    set family {}
    foreach design $designs {
        if {[dict get $design name] ne $cell} {
            lappend family $design
            continue
        }
        foreach {suffix source} [list start $origin sized $final] {
            set name ${cell}_$suffix
            set path [file join $folder common $name.spice]
            set text [dose::spice::Slurp [file join $source build extracted $cell.spice]]
            if {![regsub -line "^\\.subckt $cell " $text ".subckt $name " text]} {
                error "size: [file tail $source] has no subcircuit $cell"
            }
            dose::table::save $path $text
            set copy $design
            dict set copy name $name
            dict set copy netlist $path
            dict set copy area [dose::family::area [file join $source build views lef $cell.lef] $cell]
            lappend family $copy
        }
    }
    set result {}
    foreach point $points {
        dict with point {}
        dict set result $label [dose::report::point $family $corner $temp $vdd [file join $folder common $label]]
    }
    return $result
}

# A miss when the sized result scores worse than its start on the common
# base at its worst point, else {}
proc dose::size::compare {worst cell fom} {
    lassign [dict get $worst ${cell}_start $fom] before at_before
    lassign [dict get $worst ${cell}_sized $fom] after at_after
    if {$after eq {}} {
        return "the sized result does not switch at $at_after on the common base"
    }
    if {$before ne {} && $after > $before} {
        return [format "the sized result scores worse than its start on the common base: %s %.4f at %s against %.4f at %s" \
            [string map {fom FoM} $fom] $after $at_after $before $at_before]
    }
    return {}
}

# Lines of the cut variant at each corner, and a miss when no corner of
# the result falls under the hysteresis floor any longer
proc dose::size::Cut {cut limits} {
    variable cut_floor_row
    set floor {}
    foreach spec [dict get $limits specs] {
        if {[dict get $spec name] eq $cut_floor_row} {
            set floor [dict get $spec min]
        }
    }
    if {$floor eq {}} {
        error "size: the limits hold no row $cut_floor_row"
    }
    set lines [list "cut-XN2 variant of dose_stinv_1, hysteresis in % of VDD (floor $floor):"]
    set miss {}
    foreach label {start result} {
        set item [dict get $cut $label]
        if {[dict get $item status] ne "ok"} {
            error "size: cut variant of the $label: [dict get $item reason]"
        }
        set values [dict get $item values]
        lappend lines "  $label: [join [lmap {corner value} $values {string cat $corner " " [Percent $value]}] {, }]"
        if {$label eq "result"} {
            set caught 0
            dict for {corner value} $values {
                if {$value eq {} || $value < $floor} {
                    set caught 1
                }
            }
            if {!$caught} {
                set miss "the cut_nfb fault's spec half is no longer caught: the cut variant of the result holds\
                    [join [lmap {corner value} $values {string cat [Percent $value] " % at " $corner}] {, }], over the floor of $floor %"
            }
        }
    }
    return [dict create lines $lines miss $miss]
}

# The size report, as markdown
proc dose::size::Document {facts} {
    variable root
    variable sigmas
    dict with facts {}
    set commit none
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
    set dirty {}
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne {}} {
        set dirty ", with uncommitted changes"
    }
    set command "tclsh dose.tcl size [join [lmap {option value} $args {
        if {[llength $value] > 1} {set value "{$value}"}
        string cat $option " " $value
    }] { }]"
    set converged [dict get $outcome converged]
    set labels [lmap point $points {join $point :}]
    set name [string map {fom FoM} $fom]

    lappend lines "<!-- Written by tclsh dose.tcl size (tcl/size.tcl); rerun the command below to rewrite it. -->" \
        "# Sizing of $cell" "" \
        "The run lowers the worst $name of $cell over [join $labels {, }] at VDD $vdd V, one width group at a time, on its extracted layout. Each score uses the base that the family and the start gave at the start of the run." "" \
        "| item | value |" "|---|---|" \
        "| command | `$command` |" \
        "| commit | $commit$dirty |" \
        "| workers | [dose::spice::workers] processes, one core each |" \
        "| wall time | [format %.0f $seconds] s |" \
        "| evaluations | [expr {[dict get $outcome evaluations] + 1}], the start included |" \
        "| passes | [dict get $outcome passes] of at most $passes |" \
        "| converged | [expr {$converged ? "yes, a pass at 0.005 um brought no gain" : [format "no, the cap was reached at step %.3f um" [dict get $outcome step]]}] |" \
        "| one evaluation of the start | [format %.1f [dict get $first seconds]] s on one core |" \
        "| evaluations in the descent | [Timing $timings] |" \
        [format "| score | %.4f at the start, %.4f at the result |" [dict get $first score] [dict get $last score]] ""

    lappend lines "## Widths" "" "| group | devices | floor | start | result |" "|---|---|---|---|---|"
    foreach group $groups {
        set group_name [dict get $group name]
        lappend lines [format "| %s | %s | %.3f um | %.3f um | %.3f um |" $group_name [join [dict get $group devices] {, }] \
            [dict get $group floor] [dict get $start $group_name] [dict get $outcome widths $group_name]]
    }
    lappend lines "" "## Accepted moves" "" "| step | accepted moves |" "|---|---|"
    foreach step {0.160 0.080 0.040 0.020 0.010 0.005} {
        set count 0
        if {[dict exists $outcome accepted $step]} {
            set count [dict get $outcome accepted $step]
        }
        lappend lines "| $step um | $count |"
    }
    lappend lines "" "| pass | step | move | score |" "|---|---|---|---|"
    foreach entry [dict get $outcome history] {
        lassign $entry pass step label value
        lappend lines [format "| %d | %.3f um | %s | %.6f |" $pass $step $label $value]
    }

    lappend lines "" "## Rows" "" \
        "Each nominal row is held at its line: the floor, plus [format %g $sigmas] sigmas of $samples instances of the start in the loop's own mismatch deck, plus the start's nominal value less its sample mean. The sigma is scaled by the root of the W x L ratio of the group that shrank most. On a row that the current design misses, a candidate must keep the current margin, nominal less line. The result's line takes the mean and sigma of $samples instances of its own. These sigmas only steer the descent. Figures are in % of VDD." "" \
        "| row | corner | floor | start | start mean | start sigma | start line | result | result mean | result sigma | result line | result holds its line |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rowpoints {
        set key [key $row]
        set bench [bench_key $row]
        set figure [dict get $row figure]
        set start_value [dict get $nominal values $key]
        set start_mean [dict get $before $bench figures $figure mean]
        set sigma [dict get $before $bench figures $figure sigma]
        set value [dict get $rows_after values $key]
        set after_mean [dict get $after $bench figures $figure mean]
        set after_sigma [dict get $after $bench figures $figure sigma]
        set start_mark [line [dict get $row floor] $sigma 1.0 [Offset $start_value $start_mean]]
        set mark [line [dict get $row floor] $after_sigma 1.0 [Offset $value $after_mean]]
        set holds [expr {$value ne {} && $value >= $mark ? "yes" : "no"}]
        lappend lines [format "| %s | %s | %s | %s | %.2f | %.2f | %.2f | %s | %.2f | %.2f | %.2f | %s |" [dict get $row row] \
            [dict get $row corner] [dict get $row floor] [Percent $start_value] $start_mean $sigma $start_mark \
            [Percent $value] $after_mean $after_sigma $mark $holds]
    }

    if {[dict size $judged_after]} {
        lappend lines "" "## Rows over mismatch samples" "" \
            "`signoff sim` judges these rows on a one-cell configuration with `--samples $samples`, with its own draws and statistic, for the start and for the result. Mean and sigma come from the two figures that it writes at each point, the mean less and plus three sigmas. Figures are in % of VDD." "" \
            "| row | point | start mean | start sigma | start mean less three sigmas | result mean | result sigma | result mean less three sigmas | row at the result |" \
            "|---|---|---|---|---|---|---|---|---|"
        dict for {name verdict} $judged_after {
            dict for {where pair} [dict get $verdict points] {
                set start_pair [dict get $judged_before $name points $where]
                lappend lines [format "| %s | %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %s |" $name $where \
                    [Mean $start_pair] [Sigma $start_pair] [dict get $start_pair low] \
                    [Mean $pair] [Sigma $pair] [dict get $pair low] [dict get $verdict status]]
            }
        }
    }

    lappend lines "" "## Start against result" "" \
        "Both are measured again here with the hs reference, on one base per point: the best of the three designs."
    dict for {label measured} $common {
        lappend lines "" {*}[lmap line [dose::report::table $measured] {regsub {^## } $line {### }}]
    }
    lappend lines "" {*}[lmap line [dose::report::worst [concat {*}[lmap {label measured} $common {list $label $measured}]]] {
        regsub {^## } $line {### }
    }]

    if {$cut ne {}} {
        lappend lines "" "## Cut-XN2 variant" "" \
            "The fault cut_nfb leaves XN2's source open. Its spec half is caught while the cut cell's hysteresis falls under the floor at some corner." "" \
            "| design | [join [dict keys [dict get $cut start values]] { | }] |" \
            "|---|[string repeat ---| [dict size [dict get $cut start values]]]"
        foreach label {start result} {
            lappend lines "| $label | [join [lmap value [dict values [dict get $cut $label values]] {Percent $value}] { | }] |"
        }
    }

    lappend lines "" "## Misses" ""
    if {![llength $misses]} {
        lappend lines "None."
    } else {
        foreach miss $misses {
            lappend lines "- $miss"
        }
    }
    return [join $lines \n]\n
}

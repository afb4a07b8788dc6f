# VTC bench

package require Tcl 8.6
package require dose::table 0.1
package require dose::spice 0.1
package require dose::cli 0.1
package require dose::vtc 0.1
package provide dose::bench 0.1

namespace eval dose::bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable points 4000

    # A mismatch sample below 0.5 V takes half the time points. There the
    # curves have no sharp jump, and 2000 points agreed with 4000 within
    # 0.4 mV on dose_stinv_1, dose_stnand2_1 and dose_maj3_1 at ss, 0.4 V.
    variable low_points 2000
    variable settle 0.001
    variable longest 1000
    variable summary "hysteresis and SNM of a Schmitt cell from slow up and down ramps of every input vector"
    variable spec {
        {cell {} word "cell name, read from cells/CELL.tcl"}
        {netlist {} word "netlist with the cell's subcircuit (default SIGNOFF_NETLIST, else build/extracted/CELL.spice)"}
        {corner {} {tt ss ff sf fs} "process corner (default SIGNOFF_CORNER, else tt)"}
        {temp {} double "temperature in C (default SIGNOFF_TEMP, else 25)"}
        {vdd {} supply "supply in V, 0.2 to 1.95 (default SIGNOFF_VDD, else 1.8)"}
        {ramp {} double "first ramp in s (default 1 s below 0.5 V, else 1 ms)"}
        {folder {} word "run folder (default SIGNOFF_DIR, else build/bench/CELL-CORNER-TEMP-VDD)"}
        {reference {} word "netlist with the hs reference's subcircuit (default build/reference/REFERENCE.spice)"}
        {ramps bench/ramps.txt word "table of the fixed ramp of each cell and point, for mismatch samples"}
    }
}

proc dose::bench::main {args} {
    variable root
    variable spec
    variable summary
    global env

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help bench $summary $spec]
        return 0
    }

    # check the options
    set options [dose::cli::options bench $spec $args]
    set cell [dict get $options cell]
    dose::cli::cell bench $root $cell

    # take the point from signoff, else from the options
    set options [dose::cli::point bench $options [list corner tt temp 25 vdd 1.8 \
        netlist [file join $root build extracted $cell.spice]]]
    dict with options {}
    set sample {}
    if {[info exists env(SIGNOFF_SEED)]} {
        set sample $env(SIGNOFF_SEED)
    }
    if {$sample ne {} && !$signoff} {
        error "bench: SIGNOFF_SEED is $sample but SIGNOFF_HEADER is not set, so the sample would run without its draw of mismatch"
    }
    dose::cli::supply bench $vdd
    if {$sample ne {} && $ramp ne {}} {
        dose::cli::usage bench "a mismatch sample runs at the fixed ramp of [file tail $ramps], not at -ramp $ramp"
    }
    if {$ramp eq {}} {
        set ramp [expr {$vdd < 0.5 ? 1.0 : 0.001}]
    }
    if {$ramp <= 0} {
        dose::cli::usage bench "-ramp $ramp must be more than 0"
    }
    if {$folder eq {}} {
        set folder [file join $root build bench $cell-$corner-${temp}C-${vdd}V]
    }
    set folder [file normalize $folder]
    set netlist [file normalize $netlist]

    # find the point's fixed ramp
    set ramps [file normalize [file join $root $ramps]]
    set fixed [fixed [read_ramps $ramps] $cell $corner $temp $vdd]
    set table [dose::table::load [file join $root cells $cell.tcl]]
    set vectors [vectors $table]
    set ports [ports $netlist $cell]

    # run a mismatch sample: the cell alone, one instance through every vector
    if {$sample ne {}} {
        if {$fixed eq {}} {
            error "bench: $ramps has no fixed ramp for $cell at $corner, $temp C, VDD $vdd V, so the sample cannot run"
        }
        Announce "$cell at $corner, $temp C, VDD $vdd V, sample $sample, [llength $vectors] vectors on one instance" \
            $netlist $folder
        puts "fixed ramp: $fixed s"
        set own [sample $cell $netlist $vectors $header $vdd $folder $fixed]
        puts [join [report $vectors [dict get $own results] $vdd [dict get $own ramp]] \n]
        return 0
    }

    # find the hs reference
    set hs [dict get $table reference]
    if {$reference eq {}} {
        set reference [file join $root build reference $hs.spice]
    }
    set reference [file normalize $reference]
    if {![file isfile $reference]} {
        error "bench: reference netlist $reference does not exist; run make references to extract it"
    }
    set hs_ports [ports $reference $hs]
    if {[lsort $hs_ports] ne [lsort $ports]} {
        error "bench: $hs has the ports [join $hs_ports { }], but $cell has [join $ports { }]"
    }
    Announce "$cell at $corner, $temp C, VDD $vdd V, [llength $vectors] vectors" $netlist $folder

    # bench the cell
    set own [figures $cell $netlist $vectors $header $vdd $folder $ramp]
    puts [join [report $vectors [dict get $own results] $vdd [dict get $own ramp]] \n]
    stale $ramps $fixed [dict get $own ramp]

    # bench the hs reference on the same vectors
    set hs_folder [file join $folder reference]
    puts "reference: $hs at $corner, $temp C, VDD $vdd V, [llength $vectors] vectors"
    puts "netlist: $reference"
    puts "run folder: $hs_folder"
    flush stdout
    set theirs [figures $hs $reference $vectors $header $vdd $hs_folder $ramp]
    puts [join [report $vectors [dict get $theirs results] $vdd [dict get $theirs ramp] reference_] \n]

    # take the gain from the two printed SNM figures, so that the three lines agree
    set own_pct [format %.2f [expr {100 * [dict get $own snm] / $vdd}]]
    set hs_pct [format %.2f [expr {100 * [dict get $theirs snm] / $vdd}]]
    puts [format "snm_gain_pct = %.2f" [expr {$own_pct - $hs_pct}]]
    return 0
}

proc dose::bench::Announce {what netlist folder} {
    puts "bench: $what"
    puts "netlist: $netlist"
    puts "run folder: $folder"
    flush stdout
}

# Fail when the ladder settled on a longer ramp than the fixed one, which
# the point's mismatch samples would then run too fast
proc dose::bench::stale {path fixed settled} {
    if {$fixed eq {}} {
        puts "fixed ramp: none in [file tail $path] for this point"
        return
    }
    if {$settled > $fixed * (1.0 + 1e-9)} {
        error "bench: the ladder settled on a ramp of $settled s, longer than the fixed ramp of $fixed s in $path, which the mismatch samples of this point take; raise it there"
    }
    puts "fixed ramp: $fixed s, not shorter than the settled ramp"
}

# Read the ramp table: a line each of cell, corner, temperature in C,
# VDD in V and ramp in s
proc dose::bench::read_ramps {path} {
    if {![file isfile $path]} {
        error "bench: ramp table $path does not exist"
    }
    set text [dose::spice::Slurp $path]
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            error "bench: $path line $number: expected cell, corner, temperature, VDD and ramp, got \"$line\""
        }
        lassign $fields cell corner temp vdd ramp
        foreach {name value} [list temperature $temp VDD $vdd ramp $ramp] {
            if {![string is double -strict $value]} {
                error "bench: $path line $number: $name \"$value\" is not a number"
            }
        }
        if {!($ramp > 0)} {
            error "bench: $path line $number: ramp $ramp must be above 0"
        }
        if {[fixed $entries $cell $corner $temp $vdd] ne {}} {
            error "bench: $path line $number: $cell at $corner, $temp C, VDD $vdd V is listed twice"
        }
        lappend entries [list $cell $corner $temp $vdd $ramp]
    }
    if {![llength $entries]} {
        error "bench: ramp table $path holds no ramp"
    }
    return $entries
}

# The fixed ramp of a cell at a point, or {}
proc dose::bench::fixed {entries cell corner temp vdd} {
    foreach entry $entries {
        lassign $entry name at degrees volts ramp
        if {$name eq $cell && $at eq $corner && abs($degrees - $temp) < 1e-6 && abs($volts - $vdd) < 1e-6} {
            return $ramp
        }
    }
    return {}
}

# One mismatch sample: one instance of the cell driven through every
# vector in turn at one ramp, in one ngspice run. The header carries the
# draw, so the deck sets no seed.
proc dose::bench::sample {name netlist vectors header vdd folder ramp} {
    variable points
    variable low_points
    package require dose::mismatch 0.1
    set folder [file normalize $folder]
    set count [expr {$vdd < 0.5 ? $low_points : $points}]
    set runs [lindex [dose::mismatch::simulate $name $netlist $vectors $header $vdd $ramp 1 {} $folder $count] 0]
    return [Summarise $vectors $runs $vdd $ramp $folder]
}

# Ramp every vector of one design up and down until the ramp is
# quasi-static, write its vtc folder and return its figures
proc dose::bench::figures {name netlist vectors header vdd folder {ramp {}}} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "bench: supply $vdd must be a number above 0"
    }
    if {$ramp eq {}} {
        set ramp [expr {$vdd < 0.5 ? 1.0 : 0.001}]
    }
    if {![string is double -strict $ramp] || $ramp <= 0} {
        error "bench: first ramp $ramp must be a number above 0"
    }
    if {![llength $vectors]} {
        error "bench: $name has no vectors to ramp"
    }
    set netlist [file normalize $netlist]
    set folder [file normalize $folder]
    set ports [ports $netlist $name]
    file mkdir $folder

    # lengthen the ramp until it is quasi-static, then measure every vector
    lassign [ladder $name $ports $vectors $header $netlist $vdd $ramp $folder] settled runs
    return [Summarise $vectors $runs $vdd $settled $folder]
}

# Measure every vector's curves, write the vtc folder and return the figures
proc dose::bench::Summarise {vectors runs vdd settled folder} {
    set results {}
    foreach vector $vectors {
        set vector_name [lindex $vector 0]
        dict set results $vector_name [measure [dict get $runs $vector_name] [lindex $vector 3] $vdd]
    }
    write [file join $folder vtc] $vectors $runs $results $vdd $settled

    # take the worst pair and the smallest SNM
    set summary [worst $vectors $results]
    lassign [dict get $summary snm] snm snm_vector reason
    set missing [dict get $summary missing]
    set switching [expr {[llength $missing] == 0}]
    set rising {}
    set falling {}
    set hysteresis {}
    if {$switching} {
        set rising [lindex [dict get $summary rising] 0]
        set falling [lindex [dict get $summary falling] 0]
        set hysteresis [expr {$rising - $falling}]
    }
    return [dict create snm $snm snm_vector $snm_vector reason $reason \
        rising $rising falling $falling hysteresis $hysteresis missing $missing \
        ramp $settled switching $switching results $results runs $runs]
}

# Evaluate a table's expression with 0 or 1 for each pin
proc dose::bench::evaluate {expression values} {
    set text {}
    set rest $expression
    while {[regexp -indices {[A-Za-z_][A-Za-z0-9_]*} $rest span]} {
        lassign $span first last
        set name [string range $rest $first $last]
        if {![dict exists $values $name]} {
            error "evaluate: no value for $name in \"$expression\""
        }
        append text [string range $rest 0 [expr {$first - 1}]] [dict get $values $name]
        set rest [string range $rest [expr {$last + 1}] end]
    }
    append text $rest
    return [expr "($text) & 1"]
}

# Every set of inputs that switches the output when it moves together
# with the other inputs held at one level. A vector is {name switching
# held sense}, where held is a dict of pin and level.
proc dose::bench::vectors {table} {
    lassign [dose::table::gate $table bench] output expression inputs
    set count [llength $inputs]

    # subsets by size, then in pin order, with the first pin as the top bit
    set subsets {}
    for {set size 1} {$size <= $count} {incr size} {
        for {set mask [expr {(1 << $count) - 1}]} {$mask > 0} {incr mask -1} {
            set subset {}
            for {set k 0} {$k < $count} {incr k} {
                if {$mask & (1 << ($count - 1 - $k))} {
                    lappend subset [lindex $inputs $k]
                }
            }
            if {[llength $subset] == $size} {
                lappend subsets $subset
            }
        }
    }

    # keep the held levels that let the set decide
    set vectors {}
    foreach subset $subsets {
        set others [lmap pin $inputs {
            if {$pin in $subset} continue
            set pin
        }]
        foreach held [dose::table::levels $others] {
            set outputs {}
            foreach level {0 1} {
                set values $held
                foreach pin $subset {
                    dict set values $pin $level
                }
                lappend outputs [evaluate $expression $values]
            }
            lassign $outputs low high
            if {$low == $high} {
                continue
            }
            set name [join $subset {}]
            if {[llength $others]} {
                append name _ [join [lmap {pin level} $held {string cat $pin $level}] {}]
            }
            set sense [expr {$high ? "noninverting" : "inverting"}]
            lappend vectors [list $name $subset $held $sense]
        }
    }
    return $vectors
}

# Read the port order of a cell's subcircuit from a netlist
proc dose::bench::ports {netlist cell} {
    lassign [subcircuit $netlist $cell] ports
    return $ports
}

# The ports of a cell's subcircuit and the fields of each line inside it,
# with continuation lines joined
proc dose::bench::subcircuit {netlist cell} {
    if {![file isfile $netlist]} {
        error "bench: netlist $netlist does not exist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set ports {}
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$inside} {
            if {$first eq ".ends"} {
                return [list $ports $body]
            }
            if {[llength $fields]} {
                lappend body $fields
            }
        } elseif {$first eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set ports [lmap field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} break
                set field
            }]
        }
    }
    if {$inside} {
        error "bench: subcircuit $cell in $netlist has no .ends"
    }
    error "bench: netlist $netlist has no subcircuit $cell"
}

# A deck with one circuit a vector, each ramped up and down by its own source
proc dose::bench::deck {cell ports vectors header netlist vdd ramp} {
    variable points
    set stop [expr {2.0 * $ramp}]
    set step [expr {$stop / $points}]

    set lines [list "* $cell VTC, ramp $ramp s up and $ramp s down, VDD $vdd V" {*}$header]
    lappend lines ".include $netlist" "Vsupply VPWR 0 DC $vdd"

    # Gear integration, because trapezoidal steps as long as these ring
    # by about 10 mV on each side of a rail
    lappend lines ".options method=gear"
    set probes {}
    set index 0
    foreach vector $vectors {
        lassign $vector name switching held
        incr index
        set nodes [lmap port $ports {
            if {$port in $switching} {
                string cat in$index
            } elseif {[dict exists $held $port]} {
                expr {[dict get $held $port] ? "VPWR" : "0"}
            } elseif {$port in {VGND VNB}} {
                string cat 0
            } elseif {$port in {VPWR VPB}} {
                string cat VPWR
            } else {
                string cat out$index
            }
        }]
        if {[llength [lsearch -all $nodes out$index]] != 1} {
            error "bench: $cell ports [join $ports { }] do not leave exactly one output"
        }
        lappend lines "* vector $name" \
            "Vin$index in$index 0 PWL(0 0 $ramp $vdd $stop 0)" \
            "Xvector$index $nodes $cell"
        lappend probes v(in$index) v(out$index)
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" \
        "wrdata vtc.dat [join $probes { }]" \
        "let points = length(time)" "print points" .endc .end
    return [join $lines \n]\n
}

# Read vtc.dat and split each vector at the top of its ramp
proc dose::bench::load {path vectors ramp count} {
    if {![file isfile $path]} {
        error "bench: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    set expected [list time]
    set index 0
    foreach vector $vectors {
        incr index
        lappend expected v(in$index) v(out$index)
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $expected} {
        error "bench: $path starts with \"[lindex $lines 0]\", expected the columns [join $expected { }]"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $count} {
        error "bench: $path has [llength $rows] rows, but ngspice reported $count"
    }

    # collect the samples
    set width [llength $expected]
    set samples [dict create]
    set number 1
    set last -Inf
    foreach row $rows {
        incr number
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != $width} {
            error "bench: $path line $number: expected $width columns, got [llength $fields]"
        }
        foreach value $fields {
            if {![dose::spice::finite $value]} {
                error "bench: $path line $number: \"$value\" is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "bench: $path line $number: time $time runs backwards"
        }
        set last $time
        set k 1
        foreach vector $vectors {
            set name [lindex $vector 0]
            set input [lindex $fields $k]
            set output [lindex $fields [expr {$k + 1}]]
            incr k 2
            if {$time <= $ramp} {
                dict lappend samples $name.rising [list $input $output]
            }
            if {$time >= $ramp} {
                dict lappend samples $name.falling [list $input $output]
            }
        }
    }
    if {abs($last - 2.0 * $ramp) > 1e-6 * $ramp} {
        error "bench: $path ends at $last s, expected [expr {2.0 * $ramp}] s"
    }

    # turn each direction into {inputs outputs}
    set curves {}
    foreach vector $vectors {
        set name [lindex $vector 0]
        foreach direction {rising falling} {
            if {![dict exists $samples $name.$direction]} {
                error "bench: $path has no $direction samples"
            }
            set pairs [dict get $samples $name.$direction]
            dict set curves $name $direction [list \
                [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]]
        }
    }
    return $curves
}

# Input at which the output crosses VDD/2 in each direction, or {}
proc dose::bench::thresholds {curves vdd} {
    set result {}
    foreach direction {rising falling} {
        lassign [dict get $curves $direction] inputs outputs
        dict set result $direction [dose::vtc::crossing $inputs $outputs [expr {$vdd / 2.0}]]
    }
    return $result
}

# Largest threshold move of each vector between two runs. A threshold
# found in one run and not in the other counts as an infinite move.
proc dose::bench::moved {first second vdd} {
    set result {}
    dict for {name curves} $first {
        set before [thresholds $curves $vdd]
        set after [thresholds [dict get $second $name] $vdd]
        set move 0.0
        foreach direction {rising falling} {
            set a [dict get $before $direction]
            set b [dict get $after $direction]
            if {$a eq {} && $b eq {}} {
                continue
            }
            if {$a eq {} || $b eq {}} {
                set move Inf
                continue
            }
            set move [expr {max($move, abs($a - $b))}]
        }
        dict set result $name $move
    }
    return $result
}

# A ramp is quasi-static when a ten times longer one moves no threshold by 1 mV or more
proc dose::bench::settled {move} {
    variable settle
    return [expr {$move < $settle}]
}

# Simulate some vectors at each ramp, one ngspice process a ramp
proc dose::bench::simulate {cell ports vectors header netlist vdd ramps folder} {
    set jobs {}
    foreach ramp $ramps {
        set deck [deck $cell $ports $vectors $header $netlist $vdd $ramp]
        lappend jobs [list [file join $folder ramp-$ramp] $deck points]
    }
    set counts [dose::spice::run $jobs [expr {min([llength $jobs], [dose::spice::workers])}]]
    set result {}
    foreach ramp $ramps count $counts {
        set path [file join $folder ramp-$ramp vtc.dat]
        lappend result [load $path $vectors $ramp [expr {round([dict get $count points])}]]
    }
    return $result
}

# Run the first two ramps on every vector, then lengthen the ramp on the
# vector that moved most until it settles, and measure every vector there
proc dose::bench::ladder {cell ports vectors header netlist vdd first folder} {
    variable longest
    variable settle

    set ramp [Ramp $first]
    set next [Ramp [expr {10 * $ramp}]]
    if {$next > $longest} {
        error "bench: the first ramp $ramp s leaves no longer one within $longest s"
    }
    puts "ramps $ramp and $next s: [llength $vectors] vectors"
    flush stdout
    lassign [simulate $cell $ports $vectors $header $netlist $vdd [list $ramp $next] $folder] \
        short long
    set moves [moved $short $long $vdd]
    set worst [lindex [lsort -real -decreasing -stride 2 -index 1 $moves] 0]
    set move [dict get $moves $worst]
    puts [format "largest move from %s to %s s: %s (vector %s)" $ramp $next [Millivolts $move] $worst]
    if {[settled $move]} {
        return [list $ramp $short]
    }

    # follow the vector that moved most
    set single [list [lsearch -inline -index 0 $vectors $worst]]
    set runs $long
    set ramp $next
    while {1} {
        set next [Ramp [expr {10 * $ramp}]]
        if {$next > $longest} {
            error [format "bench: not quasi-static, vector %s still moves %s from %s to %s s" \
                $worst [Millivolts $move] [expr {$ramp / 10}] $ramp]
        }
        puts "ramp $next s: vector $worst"
        flush stdout
        set longer [lindex [simulate $cell $ports $single $header $netlist $vdd [list $next] $folder] 0]
        set move [dict get [moved [dict create $worst [dict get $runs $worst]] $longer $vdd] $worst]
        puts [format "move from %s to %s s: %s" $ramp $next [Millivolts $move]]
        if {[settled $move]} {
            break
        }
        set runs $longer
        set ramp $next
    }

    # measure every vector at the settled ramp, unless that was the second rung
    if {[dict size $runs] < [llength $vectors]} {
        puts "ramp $ramp s: [llength $vectors] vectors"
        flush stdout
        set runs [lindex [simulate $cell $ports $vectors $header $netlist $vdd [list $ramp] $folder] 0]
    }
    return [list $ramp $runs]
}

# Ramps print as 0.001, 0.01 and so on, and name their folders
proc dose::bench::Ramp {value} {
    return [format %g $value]
}

proc dose::bench::Millivolts {value} {
    if {$value == Inf} {
        return "a threshold found at one ramp only"
    }
    return [format "%.2f mV" [expr {1000 * $value}]]
}

# Thresholds and SNM of one vector. A direction that never crosses VDD/2
# leaves no threshold and an SNM of 0.
proc dose::bench::measure {curves sense vdd} {
    set result [thresholds $curves $vdd]
    foreach direction {rising falling} {
        if {[dict get $result $direction] eq {}} {
            lassign [dict get $curves $direction] inputs outputs
            dict set result snm 0.0
            dict set result reason [format "not switching, the output stays between %.3f and %.3f V on the %s ramp" \
                [tcl::mathfunc::min {*}$outputs] [tcl::mathfunc::max {*}$outputs] $direction]
            return $result
        }
    }
    lassign [snm [dict get $curves rising] [dict get $curves falling] $sense] value reason
    dict set result snm $value
    dict set result reason $reason
    return $result
}

# Maximum-square SNM of a loop of two copies of the gate. An inverting
# pair crosses the branches: the low-input lobe lies between the rising
# VTC and the mirror of the falling one. A non-inverting pair moves both
# gates on one branch, so each lobe lies between a VTC and its own mirror.
proc dose::bench::snm {rising falling sense} {
    lassign $rising rx ry
    lassign $falling fx fy
    lassign [Ascending $fx $fy] fx fy
    switch -- $sense {
        inverting {
            set lobes [list \
                low [Lobe $rx $ry $fy $fx 1 max 1] \
                high [Lobe $fx $fy $ry $rx 1 min -1]]
        }
        noninverting {
            set lobes [list \
                low [Lobe $rx $ry $ry $rx -1 min 1] \
                high [Lobe $fx $fy $fy $fx -1 max -1]]
        }
        default {
            error "snm: unknown sense $sense"
        }
    }
    set smallest {}
    dict for {name lobe} $lobes {
        lassign $lobe side reason
        if {$smallest eq {} || $side < [lindex $smallest 0]} {
            set smallest [list $side [expr {$reason eq {} ? {} : "$name lobe: $reason"}]]
        }
    }
    return $smallest
}

proc dose::bench::Ascending {xs ys} {
    if {[lindex $xs 0] > [lindex $xs end]} {
        return [list [lreverse $xs] [lreverse $ys]]
    }
    return [list $xs $ys]
}

# Side of the largest square between curve A and curve B, both given
# as x and y lists. Each line y = slope * x + c meets each curve once,
# and the square's diagonal lies on such a line, so its side is the x
# distance between the two meeting points. The lobe starts where that
# distance, taken with the given sign, first turns positive from the
# outer end of c (min or max), and ends at the next crossing.
proc dose::bench::Lobe {ax ay bx by slope outer sign} {
    lassign [Diagonal $ax $ay $slope] acs axs
    lassign [Diagonal $bx $by $slope] bcs bxs
    set low [expr {max([lindex $acs 0], [lindex $bcs 0])}]
    set high [expr {min([lindex $acs end], [lindex $bcs end])}]
    if {$low >= $high} {
        return [list 0.0 "the curves share no diagonal"]
    }
    set grid [lsort -real -unique [concat $low $high [lmap c [concat $acs $bcs] {
        if {$c < $low || $c > $high} continue
        set c
    }]]]
    set along [lmap a [Resample $acs $axs $grid] b [Resample $bcs $bxs $grid] {
        expr {$sign * ($a - $b)}
    }]
    if {$outer eq "max"} {
        set along [lreverse $along]
    }

    set inside 0
    set best 0.0
    foreach side $along {
        if {!$inside} {
            if {$side > 0} {
                set inside 1
                set best $side
            }
        } elseif {$side <= 0} {
            return [list $best {}]
        } else {
            set best [expr {max($best, $side)}]
        }
    }
    if {!$inside} {
        return [list 0.0 "the curves never open a lobe"]
    }
    return [list 0.0 "the curves cross fewer than three times, so the pair is not bistable"]
}

# A curve as c = y - slope * x against x, ascending in c. Samples that do
# not move c on are dropped, because the output overshoots a rail by some
# 20 mV for a few nanoseconds after a jump, at one input, and turns back.
proc dose::bench::Diagonal {xs ys slope} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "snm: a curve needs at least 2 points and as many x as y values"
    }
    set cs [lmap x $xs y $ys {expr {$y - $slope * $x}}]
    if {[lindex $cs 0] > [lindex $cs end]} {
        set cs [lreverse $cs]
        set xs [lreverse $xs]
    }
    set keptc [list [lindex $cs 0]]
    set keptx [list [lindex $xs 0]]
    foreach c [lrange $cs 1 end] x [lrange $xs 1 end] {
        if {$c > [lindex $keptc end]} {
            lappend keptc $c
            lappend keptx $x
        }
    }
    if {[llength $keptc] < 2} {
        error "snm: a curve has a single point on its diagonals"
    }
    return [list $keptc $keptx]
}

# Linear interpolation of xs over ascending cs at ascending grid points
proc dose::bench::Resample {cs xs grid} {
    set result {}
    set k 0
    set count [llength $cs]
    foreach c $grid {
        while {$k < $count - 2 && [lindex $cs [expr {$k + 1}]] < $c} {
            incr k
        }
        set c0 [lindex $cs $k]
        set c1 [lindex $cs [expr {$k + 1}]]
        set x0 [lindex $xs $k]
        set x1 [lindex $xs [expr {$k + 1}]]
        lappend result [expr {$x0 + ($x1 - $x0) * ($c - $c0) / ($c1 - $c0)}]
    }
    return $result
}

# Worst pair and smallest SNM over the vectors
proc dose::bench::worst {vectors results} {
    set summary [dict create rising {} falling {} snm {} missing {}]
    foreach vector $vectors {
        set name [lindex $vector 0]
        set result [dict get $results $name]
        foreach {direction sign} {rising 1 falling -1} {
            set value [dict get $result $direction]
            if {$value eq {}} {
                dict lappend summary missing "$name $direction"
                continue
            }
            set held [dict get $summary $direction]
            if {$held eq {} || $sign * ($value - [lindex $held 0]) < 0} {
                dict set summary $direction [list $value $name]
            }
        }
        set held [dict get $summary snm]
        if {$held eq {} || [dict get $result snm] < [lindex $held 0]} {
            dict set summary snm [list [dict get $result snm] $name [dict get $result reason]]
        }
    }
    return $summary
}

# Vector table, then the figures, each name with the prefix
proc dose::bench::report {vectors results vdd ramp {prefix {}}} {
    set lines [list [format "%-10s %-13s %10s %10s %8s" vector sense "rising V" "falling V" "SNM mV"]]
    foreach vector $vectors {
        lassign $vector name switching held sense
        set result [dict get $results $name]
        set cells {}
        foreach direction {rising falling} {
            set value [dict get $result $direction]
            lappend cells [Volts $value 4]
        }
        set line [format "%-10s %-13s %10s %10s %8.1f" $name $sense {*}$cells \
            [expr {1000 * [dict get $result snm]}]]
        if {[dict get $result reason] ne {}} {
            append line "  " [dict get $result reason]
        }
        lappend lines $line
    }

    set summary [worst $vectors $results]
    lassign [dict get $summary snm] snm snm_vector
    lappend lines "smallest SNM: vector $snm_vector"
    if {[llength [dict get $summary missing]]} {
        lappend lines "hysteresis: none, because not every vector switches\
            ([join [dict get $summary missing] {, }])"
    } else {
        lassign [dict get $summary rising] rising rising_vector
        lassign [dict get $summary falling] falling falling_vector
        set hysteresis [expr {$rising - $falling}]
        lappend lines "worst pair: rising $rising_vector, falling $falling_vector" \
            [format "%srising_v = %.4f" $prefix $rising] \
            [format "%sfalling_v = %.4f" $prefix $falling] \
            [format "%shysteresis_mv = %.1f" $prefix [expr {1000 * $hysteresis}]] \
            [format "%shysteresis_pct = %.2f" $prefix [expr {100 * $hysteresis / $vdd}]]
    }
    lappend lines \
        [format "%ssnm_mv = %.1f" $prefix [expr {1000 * $snm}]] \
        [format "%ssnm_pct = %.2f" $prefix [expr {100 * $snm / $vdd}]] \
        "${prefix}ramp_s = $ramp"
    return $lines
}

# Raw curves of the settled ramp and the Tcl figures, for a second reader
proc dose::bench::write {folder vectors runs results vdd ramp} {
    file delete -force $folder
    file mkdir $folder
    foreach vector $vectors {
        set name [lindex $vector 0]
        foreach direction {rising falling} {
            lassign [dict get $runs $name $direction] inputs outputs
            set channel [open [file join $folder $name.$direction.dat] w]
            foreach input $inputs output $outputs {
                puts $channel "$input $output"
            }
            close $channel
        }
    }
    set channel [open [file join $folder vectors.txt] w]
    puts $channel "# Written by tclsh dose.tcl bench: vector, sense, rising and falling thresholds in V, SNM in mV"
    puts $channel "vdd $vdd"
    puts $channel "ramp $ramp"
    foreach vector $vectors {
        lassign $vector name switching held sense
        set result [dict get $results $name]
        set fields [list $name $sense]
        foreach direction {rising falling} {
            set value [dict get $result $direction]
            lappend fields [Volts $value 6]
        }
        lappend fields [format %.4f [expr {1000 * [dict get $result snm]}]]
        puts $channel [join $fields " "]
    }
    close $channel
}

proc dose::bench::Volts {value digits} {
    if {$value eq {}} {
        return none
    }
    return [format %.${digits}f $value]
}

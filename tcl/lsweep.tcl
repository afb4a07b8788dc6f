# Vth against channel length

package require Tcl 8.6
package require dose::cli 0.1
package require dose::spice 0.1
package provide dose::lsweep 0.1

namespace eval dose::lsweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable devices {nfet_01v8 pfet_01v8}
    variable lengths {0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0}
    variable current 100e-9
    variable tie 0.010
    variable grid 0.005
    variable step 0.001
    variable spec [list \
        {dev     nfet_01v8 {nfet_01v8 pfet_01v8} "device whose length in the pair is the result"} \
        [list corner tt $dose::spice::corners "process corner"] \
        {temp    27        double                "temperature in C"} \
        {vdd     1.8       supply                "supply in V, also |Vds|, 0.2 to 1.95"} \
        {vnoise  0.05      double                "noise on the gate in V"} \
        {w       1.0       double                "width in um"} \
        {samples 100       integer               "mismatch samples at each L"} \
        {seed    1         integer               "ngspice random seed"} \
        {folder  build/lsweep word               "folder of the stored sweeps and of the runs"}]

    # the parts of a stored sweep's key, in the order of its file
    variable key_parts {device corner temp vdd w lengths samples seed models}
}

proc dose::lsweep::main {args} {
    variable spec
    variable devices
    variable lengths

    if {[dose::cli::asks_help $args]} {
        puts [dose::cli::help lsweep "Sweeps L for both devices and prints mean and sigma of Vth,\
            the failure margins at Vnoise, each device's own balanced L and the\
            gate's pair of lengths." $spec]
        return 0
    }
    set options [dose::cli::options lsweep $spec $args]
    dict with options {}
    if {$vnoise < 0 || $vnoise >= $vdd / 2.0} {
        dose::cli::usage lsweep "-vnoise $vnoise must lie from 0 to under VDD/2"
    }
    if {$w < 0.42 - 1e-9} {
        dose::cli::usage lsweep "-w $w is under the model minimum of 0.42 um"
    }
    if {$samples < 2} {
        dose::cli::usage lsweep "-samples $samples gives no sigma, use 2 or more"
    }

    # take each device's stored sweep where its key matches, and sweep the rest
    set folder [file normalize $folder]
    set label [join [list $corner ${temp}C ${vdd}V w$w n$samples s$seed] -]
    set run [file join $folder $label run-p[pid]]
    puts "lsweep [join $devices { and }] at $corner, $temp C, VDD $vdd V, Vnoise $vnoise V,\
        W $w um, $samples samples, seed $seed"
    set sweeps {}
    set missing {}
    foreach device $devices {
        set key [key $device $corner $temp $vdd $w $samples $seed]
        set path [file join $folder $label $device.sweep]
        lassign [stored $path $key] status detail
        switch -- $status {
            reused {
                puts "sweep of $device reused from $path"
                dict set sweeps $device $detail
                continue
            }
            differs {
                puts "stored sweep of $device in $path differs in [join $detail {, }], so it is swept again"
            }
            garbled {
                puts "stored sweep of $device in $path is garbled ($detail), so it is swept again"
            }
        }
        lappend missing $device $key $path
    }
    if {[llength $missing]} {
        set swept [lmap {device key path} $missing {set device}]
        puts "running [expr {[llength $swept] * ([llength $lengths] + 1)}] ngspice processes in $run"
        set fresh [measure $swept $corner $temp $vdd $w $samples $seed $run]
        foreach {device key path} $missing {
            store $path $key [dict get $fresh $device]
            dict set sweeps $device [dict get $fresh $device]
        }
    }

    # each device's table
    set points {}
    foreach device $devices {
        set rows [margins $device [dict get $sweeps $device] $vdd $vnoise]
        puts "\n$device"
        puts [table $rows]
        dict set points $device [lmap row $rows {list [dict get $row l] [dict get $row vth]}]
    }

    # the own balances and the gate's pair, with a measurement at each
    # length the bisection tries
    puts ""
    set probe [list [namespace current]::Probe $corner $temp $vdd $w [file join $run pair]]
    set outcome [pair $points [expr {$vdd / 2.0}] $probe]
    puts [join [report $outcome $vdd $vnoise] \n]
    puts "result: $dev L = [dict get $outcome devices $dev l] um in the gate's pair"
    return 0
}

# One deck per device and length for the mismatch samples, and one nominal
# deck per device that holds every length and asks BSIM for its own vth.
# The result maps each device to its rows.
proc dose::lsweep::measure {devices corner temp vdd w samples seed folder} {
    variable lengths

    set jobs {}
    foreach dev $devices {
        set names {}
        foreach index [Indices [llength $lengths]] {
            lappend names vth_$index bsim_$index
        }
        lappend jobs [list [file join $folder $dev nominal] \
            [deck $dev $corner $temp $vdd $w $lengths 1 0 0] $names]
        foreach l $lengths {
            set names [lmap index [Indices $samples] {string cat vth_ $index}]
            lappend jobs [list [file join $folder $dev l$l] \
                [deck $dev $corner $temp $vdd $w [lrepeat $samples $l] 0 1 $seed] $names]
        }
    }
    set results [dose::spice::run $jobs]

    # mean from the nominal device, sigma from the samples
    set sweeps {}
    foreach dev $devices {
        set results [lassign $results nominal]
        set rows {}
        foreach l $lengths index [Indices [llength $lengths]] values [lrange $results 0 [llength $lengths]-1] {
            lappend rows [dict create l $l \
                vth [dict get $nominal vth_$index] \
                bsim [dict get $nominal bsim_$index] \
                sigma [sigma [dict values $values]]]
        }
        set results [lrange $results [llength $lengths] end]
        dict set sweeps $dev $rows
    }
    return $sweeps
}

# The key of one device's sweep: everything its rows depend on, numbers in
# one form, and the kit's model file with its size and time
proc dose::lsweep::key {dev corner temp vdd w samples seed} {
    variable lengths
    set library [dose::spice::library]
    set models $library
    if {[file isfile $library]} {
        lappend models [file size $library] [file mtime $library]
    }
    return [dict create device $dev corner $corner temp [expr {double($temp)}] \
        vdd [expr {double($vdd)}] w [expr {double($w)}] lengths $lengths \
        samples $samples seed $seed models $models]
}

# Write one device's sweep with its key, through a new file that replaces
# the old one whole, so that a run never reads half a store
proc dose::lsweep::store {path key rows} {
    variable key_parts
    set lines [list "# lsweep: one device's sweep, written by tcl/lsweep.tcl and reused by a run with the same key"]
    foreach part $key_parts {
        lappend lines "key $part [dict get $key $part]"
    }
    foreach row $rows {
        lappend lines "row [dict get $row l] [dict get $row vth] [dict get $row bsim] [dict get $row sigma]"
    }
    lappend lines "end [llength $rows] rows"
    file mkdir [file dirname $path]
    set temporary $path.p[pid]
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

# Read a stored sweep against a key: {none {}} without a file, {reused ROWS},
# {differs PARTS} or {garbled REASON}
proc dose::lsweep::stored {path key} {
    variable key_parts
    if {![file exists $path]} {
        return {none {}}
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        return [list garbled $message]
    }
    set found {}
    set rows {}
    set ended 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$ended} {
            return [list garbled "line $number follows the end line"]
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^key (\S+) (.*)$} $line -> part value] && $part in $key_parts} {
            if {[dict exists $found $part]} {
                return [list garbled "line $number: key $part given twice"]
            }
            dict set found $part $value
        } elseif {[regexp {^row (\S+) (\S+) (\S+) (\S+)$} $line -> l vth bsim sigma]} {
            foreach value [list $l $vth $bsim $sigma] {
                if {![dose::spice::finite $value]} {
                    return [list garbled "line $number: $value is not a number"]
                }
            }
            lappend rows [dict create l $l vth $vth bsim $bsim sigma $sigma]
        } elseif {[regexp {^end (\d+) rows$} $line -> count]} {
            if {$count != [llength $rows]} {
                return [list garbled "the end line counts $count rows, the file holds [llength $rows]"]
            }
            set ended 1
        } else {
            return [list garbled "line $number: \"$line\""]
        }
    }
    if {!$ended} {
        return [list garbled "no end line, so the store is incomplete"]
    }
    set differs {}
    foreach part $key_parts {
        if {![dict exists $found $part]} {
            return [list garbled "no key $part"]
        }
        if {[dict get $found $part] ne [dict get $key $part]} {
            lappend differs $part
        }
    }
    if {[llength $differs]} {
        return [list differs $differs]
    }
    if {[lmap row $rows {dict get $row l}] ne [dict get $key lengths]} {
        return [list garbled "its rows are not at the lengths of its key"]
    }
    return [list reused $rows]
}

# Vth of one nominal device at one length, in its own ngspice process
proc dose::lsweep::Probe {corner temp vdd w folder dev l} {
    set job [list [file join $folder $dev-l$l] [deck $dev $corner $temp $vdd $w [list $l] 0 0 0] vth_0]
    set vth [dict get [lindex [dose::spice::run [list $job]] 0] vth_0]
    puts [format "measured %s at L = %s um: |Vth| %.4f V" $dev $l $vth]
    return $vth
}

proc dose::lsweep::deck {dev corner temp vdd w lengths bsim mismatch seed} {
    variable current
    variable step

    set model sky130_fd_pr__$dev
    set top [expr {max(2.0, $vdd)}]
    set lines [list "* lsweep $dev, $corner, $temp C, VDD $vdd V"]
    lappend lines {*}[dose::spice::header $corner $temp $mismatch]
    if {$mismatch} {
        lappend lines ".option seed=$seed"
    }

    # The gate source gives |Vgs| directly for both types, and each drain
    # has its own sense source.
    lappend lines "vsupply supply 0 $vdd"
    if {$dev eq "nfet_01v8"} {
        lappend lines "vgate gate 0 0"
    } else {
        lappend lines "vgate supply gate 0"
    }
    foreach l $lengths index [Indices [llength $lengths]] {
        if {$dev eq "nfet_01v8"} {
            lappend lines "vsense$index supply drain$index 0" \
                "x$index drain$index gate 0 0 $model w=$w l=$l"
        } else {
            lappend lines "vsense$index drain$index 0 0" \
                "x$index drain$index gate supply supply $model w=$w l=$l"
        }
    }

    # sweep the gate and find each device's current
    lappend lines .control "dc vgate 0 $top $step"
    foreach l $lengths index [Indices [llength $lengths]] {
        set target [format %.6g [expr {$current * $w / $l}]]
        lappend lines "meas dc vth_$index when i(vsense$index)=$target"
    }
    if {$bsim} {
        lappend lines "alter vgate dc=[expr {$vdd / 2.0}]" op
        foreach index [Indices [llength $lengths]] {
            lappend lines "let bsim_$index = @m.x$index.m$model\[vth\]" "print bsim_$index"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc dose::lsweep::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two or more samples, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Low- and high-input margins in sigmas. A low input leaves an nfet off and
# turns a pfet on, so the two margins swap between the types.
proc dose::lsweep::margins {dev rows vdd vnoise} {
    set result {}
    foreach row $rows {
        dict with row {
            if {$sigma <= 0} {
                error "sigma of Vth at L = $l um is $sigma, not positive"
            }
            set off [expr {($vth - $vnoise) / $sigma}]
            set on [expr {($vdd - $vnoise - $vth) / $sigma}]
            if {$dev eq "nfet_01v8"} {
                set low $off
                set high $on
            } else {
                set low $on
                set high $off
            }
        }
        dict set row low $low
        dict set row high $high
        dict set row p_low [tail $low]
        dict set row p_high [tail $high]
        lappend result $row
    }
    return $result
}

# Natural log of the upper normal tail Q(x), which stays finite where Q
# itself would underflow (x past about 38)
proc dose::lsweep::tail {x} {
    if {![dose::spice::finite $x]} {
        error "margin $x is not a number"
    }
    set x [expr {double($x)}]
    if {$x < 0} {
        return [expr {log(1.0 - exp([tail [expr {-$x}]]))}]
    }
    set density [expr {-$x * $x / 2.0 - 0.5 * log(2.0 * acos(-1.0))}]
    if {$x < 2.0} {
        # Series for the normal integral from 0 to x, all terms positive
        set term $x
        set sum $x
        for {set k 1} {$k < 200} {incr k} {
            set term [expr {$term * $x * $x / (2 * $k + 1)}]
            set sum [expr {$sum + $term}]
        }
        return [expr {log(0.5 - exp($density) * $sum)}]
    }

    # continued fraction x + 1/(x + 2/(x + 3/(x + ...))), from the bottom
    set fraction $x
    for {set k 200} {$k >= 1} {incr k -1} {
        set fraction [expr {$x + $k / $fraction}]
    }
    return [expr {$density - log($fraction)}]
}

# Print a probability from its natural log, below the double range too
proc dose::lsweep::probability {logq} {
    set decades [expr {$logq / log(10.0)}]
    set exponent [expr {int(floor($decades))}]
    set mantissa [expr {10.0 ** ($decades - $exponent)}]
    if {[format %.2f $mantissa] eq "10.00"} {
        set mantissa 1.0
        incr exponent
    }
    if {$exponent >= -2} {
        return [format %.3g [expr {exp($logq)}]]
    }
    return [format %.2fe%d $mantissa $exponent]
}

# The balanced L is the first crossing of VDD/2, interpolated and rounded
# to the grid. Without a crossing, every L within the tie band of the
# closest counts as closest, and the shortest of them is taken.
proc dose::lsweep::balance {points target {band {}}} {
    variable tie
    if {$band eq {}} {
        set band $tie
    }
    if {[llength $points] < 2} {
        error "balance needs two or more lengths, got [llength $points]"
    }
    foreach point $points {
        lassign $point l vth
        if {![string is double -strict $l] || ![string is double -strict $vth]} {
            error "point \"$point\" is not a pair of numbers"
        }
    }
    set points [lsort -real -index 0 $points]

    set previous {}
    foreach point $points {
        lassign $point l vth
        set distance [expr {$vth - $target}]
        if {$distance == 0} {
            return [dict create balanced 1 l [Snap $l] vth $vth]
        }
        if {$previous ne {}} {
            lassign $previous l0 distance0
            if {$distance0 * $distance < 0} {
                set crossing [expr {$l0 + ($l - $l0) * $distance0 / ($distance0 - $distance)}]
                return [dict create balanced 1 l [Snap $crossing] vth $target]
            }
        }
        set previous [list $l $distance]
    }

    set closest [tcl::mathfunc::min {*}[lmap point $points {
        expr {abs([lindex $point 1] - $target)}
    }]]
    foreach point $points {
        lassign $point l vth
        if {abs($vth - $target) <= $closest + $band + 1e-12} {
            return [dict create balanced 0 l $l vth $vth]
        }
    }
}

proc dose::lsweep::result {dev outcome} {
    dict with outcome {}
    if {$balanced} {
        return "own balance: $dev balanced at L = $l um"
    }
    return "own balance: $dev unbalanced, closest L = $l um (Vth [format %.3f $vth] V)"
}

# The gate's pair. The device whose Vth at its own closest L lies farther
# from VDD/2 limits the gate and keeps that L. The other device takes the
# shortest L that comes as close to VDD/2, which balances the gate's two
# margins. Where both lie equally far, both keep their own L.
proc dose::lsweep::pair {points target probe} {
    variable devices

    foreach dev $devices {
        if {![dict exists $points $dev]} {
            error "no sweep of $dev"
        }
        set own($dev) [balance [dict get $points $dev] $target]
        set distance($dev) [expr {abs([dict get $own($dev) vth] - $target)}]
    }
    lassign $devices first second
    if {abs($distance($first) - $distance($second)) <= 1e-12} {
        set limiting {}
    } elseif {$distance($first) > $distance($second)} {
        set limiting $first
    } else {
        set limiting $second
    }

    set outcome [dict create limiting $limiting own {} devices {}]
    foreach dev $devices {
        dict set outcome own $dev $own($dev)
        if {$limiting in [list {} $dev]} {
            dict set outcome devices $dev [dict create l [dict get $own($dev) l] \
                vth [dict get $own($dev) vth] reached 1 tries {}]
        } else {
            dict set outcome devices $dev \
                [reach $dev [dict get $points $dev] $target $distance($limiting) $probe]
        }
    }
    return $outcome
}

# Shortest grid L whose |Vth| lies within the limiting distance of VDD/2,
# bisected between the first sweep point that does and the one before it,
# with one measurement at each L tried. A device that never comes that
# close keeps its own closest L.
proc dose::lsweep::reach {dev points target distance probe} {
    variable grid

    set points [lsort -real -index 0 $points]
    set first -1
    foreach point $points index [Indices [llength $points]] {
        if {[Reaches [lindex $point 1] $target $distance]} {
            set first $index
            break
        }
    }
    if {$first < 0} {
        set own [balance $points $target]
        return [dict create l [dict get $own l] vth [dict get $own vth] reached 0 tries {}]
    }
    lassign [lindex $points $first] l vth
    if {$first == 0} {
        return [dict create l $l vth $vth reached 1 tries {}]
    }

    # bisect on the grid
    set low [expr {round([lindex $points $first-1 0] / $grid)}]
    set high [expr {round($l / $grid)}]
    set tries {}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set length [Snap [expr {$middle * $grid}]]
        set value [{*}$probe $dev $length]
        if {![dose::spice::finite $value]} {
            error "$dev at L = $length um: Vth \"$value\" is not a number"
        }
        lappend tries [list $length $value]
        if {[Reaches $value $target $distance]} {
            set high $middle
            set l $length
            set vth $value
        } else {
            set low $middle
        }
    }
    return [dict create l $l vth $vth reached 1 tries $tries]
}

proc dose::lsweep::Reaches {vth target distance} {
    expr {abs($vth - $target) <= $distance + 1e-12}
}

# Margins of a gate in V: a low input fails when the nfet conducts or the
# pfet does not, a high input when the pfet conducts or the nfet does not
proc dose::lsweep::gate_margins {nfet pfet vdd vnoise} {
    set low [expr {min($nfet - $vnoise, $vdd - $vnoise - $pfet)}]
    set high [expr {min($vdd - $vnoise - $nfet, $pfet - $vnoise)}]
    return [dict create low $low high $high worst [expr {min($low, $high)}]]
}

proc dose::lsweep::report {outcome vdd vnoise} {
    variable devices
    lassign $devices nfet pfet

    set lines [lmap dev $devices {result $dev [dict get $outcome own $dev]}]
    lappend lines "own pair: [join [lmap dev $devices {
        string cat $dev " " [dict get $outcome own $dev l] " um"
    }] {, }]"
    set limiting [dict get $outcome limiting]
    if {$limiting eq {}} {
        lappend lines "limiting: neither, both lie equally far from VDD/2"
    } else {
        set vth [dict get $outcome devices $limiting vth]
        lappend lines [format "limiting: %s at %s um, |Vth| %.3f V, %.1f mV from VDD/2" \
            $limiting [dict get $outcome devices $limiting l] $vth \
            [expr {1000 * abs($vth - $vdd / 2.0)}]]
    }
    foreach dev $devices {
        if {![dict get $outcome devices $dev reached]} {
            lappend lines "$dev comes that close at no length and keeps its own closest L"
        }
    }
    lappend lines "gate pair: [join [lmap dev $devices {
        format "%s %s um (|Vth| %.3f V)" $dev [dict get $outcome devices $dev l] \
            [dict get $outcome devices $dev vth]
    }] {, }]"
    set margins [gate_margins [dict get $outcome devices $nfet vth] \
        [dict get $outcome devices $pfet vth] $vdd $vnoise]
    lappend lines [format "gate margins: low input %.3f V, high input %.3f V, worst %.3f V" \
        {*}[dict values $margins]]
    return $lines
}

proc dose::lsweep::table {rows} {
    set lines [list \
        "| L (um) | Vth (V) | sigma (mV) | 2 x Vth (V) | low-input margin | high-input margin | P fail, low | P fail, high | BSIM vth (V) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %.4f | %.2f | %.3f | %.1f | %.1f | %s | %s | %.4f |" \
                $l $vth [expr {$sigma * 1000}] [expr {2 * $vth}] $low $high \
                [probability $p_low] [probability $p_high] $bsim]
        }
    }
    return [join $lines \n]
}

proc dose::lsweep::Snap {l} {
    variable grid
    set text [format %.3f [expr {round($l / $grid) * $grid}]]
    return [string trimright [string trimright $text 0] .]
}

proc dose::lsweep::Indices {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# ngspice runner

package require Tcl 8.6
package provide dose::spice 0.1

namespace eval dose::spice {
    variable corners {tt ss ff sf fs}
    variable pdk sky130A
}

# Model and temperature lines for a deck. ngspice reads every section of a
# .lib file to find the one asked for, which took about 6 s at the start of
# each run on the kit's sky130.lib.spice, so a deck takes the lines of its
# one section instead, each .include with its full path.
proc dose::spice::header {corner temp {mismatch 0}} {
    variable corners

    if {$corner ni $corners} {
        error "unknown corner $corner, expected one of [join $corners {, }]"
    }
    if {![string is double -strict $temp]} {
        error "temperature $temp is not a number"
    }
    set library [library]
    set name $corner
    if {$mismatch} {
        append name _mm
    }
    return [list "* section $name of $library" {*}[section $library $name] ".temp $temp"]
}

# The kit's model library
proc dose::spice::library {} {
    variable pdk
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) [kit] libs.tech combined sky130.lib.spice]
}

# The kit's name under PDK_ROOT: PDK, else sky130A
proc dose::spice::kit {} {
    variable pdk
    global env
    if {[info exists env(PDK)] && $env(PDK) ne {}} {
        return $env(PDK)
    }
    return $pdk
}

# The lines of one section of a model library, without comments and blank
# lines, each .include made absolute from the library's folder. A missing
# section or include, a section without its .endl and a .lib line inside
# a section are refused.
proc dose::spice::section {library name} {
    variable sections
    if {[info exists sections($library,$name)]} {
        return $sections($library,$name)
    }
    if {![file isfile $library]} {
        error "model library not found: $library"
    }
    set channel [open $library r]
    set text [read $channel]
    close $channel

    set folder [file dirname [file normalize $library]]
    set lines {}
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> label] && $label eq $name} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl(\s+(\S+))?$} $line -> - label]} {
            if {$label ni [list {} $name]} {
                error "section $name of $library ends with \"$line\""
            }
            set closed 1
            break
        }
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.lib\s} $line]} {
            error "section $name of $library holds \"$line\", which a deck cannot take inline"
        }
        if {[regexp -nocase {^\.include\s+(.+)$} $line -> path]} {
            set path [string trim $path "\"' "]
            set path [file normalize [file join $folder $path]]
            if {![file isfile $path]} {
                error "section $name of $library includes $path, which does not exist"
            }
            set line ".include $path"
        }
        lappend lines $line
    }
    if {!$inside} {
        error "model library $library has no section $name"
    }
    if {!$closed} {
        error "section $name of $library has no .endl"
    }
    set sections($library,$name) $lines
    return $lines
}

# Accept finite decimal numbers only, so nan, inf and hex are refused
proc dose::spice::finite {value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

# Integral of a waveform from one time to another, by trapezoids
proc dose::spice::integral {times values from to} {
    if {[lindex $times end] < $to - 1e-15 || [lindex $times 0] > $from} {
        error "the waveform does not cover $from s to $to s"
    }
    set total 0.0
    set before {}
    set old {}
    foreach time $times value $values {
        if {$before ne {}} {
            set low [expr {max($before, $from)}]
            set high [expr {min($time, $to)}]
            if {$high > $low} {
                set slope [expr {($value - $old) / ($time - $before)}]
                set first [expr {$old + $slope * ($low - $before)}]
                set second [expr {$old + $slope * ($high - $before)}]
                set total [expr {$total + 0.5 * ($first + $second) * ($high - $low)}]
            }
        }
        set before $time
        set old $value
    }
    return $total
}

# Read "name = number" lines and check that every expected name is there
proc dose::spice::parse {text names} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![finite $value]} {
            error "$name = $value is not a number"
        }
        dict set values $name $value
    }
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        set shown [lrange $missing 0 4]
        if {[llength $missing] > 5} {
            lappend shown "and [expr {[llength $missing] - 5}] more"
        }
        error "missing [join $shown {, }]"
    }
    return $values
}

# Write a deck and its .spiceinit into its own folder
proc dose::spice::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit "set num_threads=1\n"] {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
    }
}

# Worker count: DOSE_WORKERS, else every core
proc dose::spice::workers {} {
    global env
    if {[info exists env(DOSE_WORKERS)]} {
        set count $env(DOSE_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            error "DOSE_WORKERS = $count is not a positive integer"
        }
        return $count
    }
    return [exec nproc]
}

# Run decks, each in its own folder, on a pool of single-thread ngspice
# processes. A job is {folder deck names}; the result is one dict of
# measurements a job, in order. Any failure stops with the job's folder named.
# A done command, if given, is called with a job's index and measurements as
# soon as it succeeds, while the next jobs run.
proc dose::spice::run {jobs {workers {}} {done {}}} {
    variable pending
    variable running
    variable outcome
    variable finished

    if {$workers eq {}} {
        set workers [workers]
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on the PATH"
    }
    set pending {}
    set index 0
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "a job is {folder deck names}, got [llength $job] fields"
        }
        lassign $job folder deck names
        prepare $folder $deck
        lappend pending [list $index $folder $names]
        incr index
    }

    # start up to the worker count, then one more as each ends
    set running 0
    set outcome [dict create]
    set finished {}
    set failures {}
    while {1} {
        while {[llength $pending] && $running < $workers} {
            set pending [lassign $pending job]
            Start {*}$job
        }

        # hand each finished job to the done command while the others run
        while {[llength $finished]} {
            set finished [lassign $finished number]
            lassign [dict get $outcome $number] status value
            if {$status eq "ok" && $done ne {} && [catch {{*}$done $number $value} message]} {
                dict set outcome $number [list fail $message]
            }
        }
        if {![llength $pending] && !$running} {
            break
        }
        vwait [namespace current]::running
    }

    set results {}
    for {set k 0} {$k < $index} {incr k} {
        lassign [dict get $outcome $k] status value
        if {$status ne "ok"} {
            lappend failures $value
        }
        lappend results $value
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

proc dose::spice::Start {index folder names} {
    variable running
    variable output
    global env

    # Keep ngspice to one thread, and start it in its own folder so that it
    # reads that folder's .spiceinit and writes its files there.
    set saved [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list {*}[auto_execok ngspice] -b deck.sp 2>@1] r]
    } finally {
        cd $here
        unset env(OMP_NUM_THREADS)
        array set env $saved
    }
    fconfigure $pipe -blocking 0
    set output($pipe) {}
    fileevent $pipe readable [list [namespace current]::Finish $pipe $index $folder $names]
    incr running
}

proc dose::spice::Finish {pipe index folder names} {
    variable running
    variable outcome
    variable output
    variable finished

    append output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    set text $output($pipe)
    unset output($pipe)
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel

    # ngspice 45 can give up 1e-23 s short of a transient's stop time and
    # then exit with status 1, though the waveform is whole; that alone is
    # let through, and any other abort or error still fails the job
    set deck [Slurp [file join $folder deck.sp]]
    if {$status && [regexp {Timestep too small} $text] && [aborted $text $deck] eq {}
            && [Errors $text {incomplete or empty netlist}] eq {}} {
        set status 0
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "ngspice exited with status [lindex $code 2]"
        } else {
            set reason "ngspice failed: $message"
        }
        dict set outcome $index [list fail "$folder: $reason[Errors $text]"]
    } elseif {[set line [aborted $text $deck]] ne {}} {
        dict set outcome $index [list fail "$folder: a simulation was aborted: $line"]
    } elseif {[catch {parse $text $names} values]} {
        dict set outcome $index [list fail "$folder: $values[Errors $text]"]
    } else {
        dict set outcome $index [list ok $values]
    }
    lappend finished $index
    incr running -1
}

# The line of a log that says ngspice gave up on a simulation, or {}. An
# abort within 1e-15 s of one of the deck's stop times is not counted, and
# neither are the two lines that follow it.
proc dose::spice::aborted {text deck} {
    set stops [lmap {match stop} [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} $deck] {
        Seconds $stop
    }]
    set ends 0
    foreach line [split $text \n] {
        if {[regexp {Timestep too small; time = (\S+),} $line -> time] && [string is double -strict $time]} {
            set close 0
            foreach stop $stops {
                if {$stop ne {} && abs($time - $stop) <= 1e-15} {
                    set close 1
                }
            }
            if {$close} {
                incr ends
                continue
            }
            return [string trim $line]
        }
        if {[regexp {Timestep too small} $line]} {
            return [string trim $line]
        }
        if {[regexp {simulation\(s\) aborted|incomplete or empty netlist} $line]} {
            if {$ends} {
                continue
            }
            return [string trim $line]
        }
    }
    return {}
}

# A SPICE time with an optional scale letter in seconds, or {}
proc dose::spice::Seconds {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(f|p|n|u|m)?s?$} $text -> number scale]} {
        return {}
    }
    if {![string is double -strict $number]} {
        return {}
    }
    set factor [dict get {{} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $scale]]
    return [expr {$number * $factor}]
}

proc dose::spice::Slurp {path} {
    if {![file isfile $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The first error lines of a log, for the message, leaving out those that
# match an exception
proc dose::spice::Errors {text {except {}}} {
    set lines [lsearch -all -inline -regexp [split $text \n] {(?i)error|failed|could not}]
    if {$except ne {}} {
        set lines [lsearch -all -inline -not -regexp $lines $except]
    }
    if {![llength $lines]} {
        return {}
    }
    return "\n  [join [lrange $lines 0 2] "\n  "]"
}

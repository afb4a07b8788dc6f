# Test suite runner

# usage: tclsh tests/all.tcl ?-times FILE? ?-only NAME.test? ?FOLDER?
# Another folder of .test files can be given, which the runner tests use.
# With -times, each file's wall time is also written to FILE, slowest first.
# With -only, one file runs, and listed misses of other files are not asked for.
set here [file dirname [file normalize [info script]]]
set times_path {}
set only {}
set arguments $argv
while {[lindex $arguments 0] in {-times -only}} {
    set option [lindex $arguments 0]
    if {[llength $arguments] < 2} {
        puts "all.tcl: $option needs a value"
        puts "0 passed, 1 failed"
        exit 1
    }
    if {$option eq "-times"} {
        set times_path [file normalize [lindex $arguments 1]]
    } else {
        set only [lindex $arguments 1]
    }
    set arguments [lrange $arguments 2 end]
}
if {[llength $arguments] > 1} {
    puts "all.tcl: expected at most one folder, got [join $arguments { }]"
    puts "0 passed, 1 failed"
    exit 1
}
if {[llength $arguments] == 1} {
    set here [file normalize [lindex $arguments 0]]
}
set misses_path [file join $here misses]

# read the listed misses
set misses {}
if {![file isfile $misses_path]} {
    puts "$misses_path does not exist"
    puts "0 passed, 1 failed"
    exit 1
}
set channel [open $misses_path r]
set number 0
while {[gets $channel line] >= 0} {
    incr number
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "$misses_path line $number: expected TESTNAME and a reason, got \"$line\""
        puts "0 passed, 1 failed"
        exit 1
    }
    if {[dict exists $misses $name]} {
        puts "$misses_path line $number: $name is listed twice"
        puts "0 passed, 1 failed"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

set passed 0
set failed 0
set broken 0
set seen {}

# Count a failure, which fails the run unless the test is a listed miss. A
# skipped test comes with its constraint and counts too, because a check
# that cannot run has not shown anything.
proc fail {name detail {constraint {}}} {
    global misses failed broken
    incr failed
    if {[dict exists $misses $name]} {
        set note {}
        if {$constraint ne {}} {
            set note " (skipped, constraint $constraint)"
        }
        puts "  listed miss $name: [dict get $misses $name]$note"
        return
    }
    incr broken
    if {$constraint ne {}} {
        puts "  SKIPPED $name (constraint $constraint)"
    } else {
        puts "  FAILED $name"
    }
    foreach line $detail {
        puts "    $line"
    }
}

# Give the suites a private scratch folder, because tcltest would otherwise
# write its temporary files into the working tree.
set base /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set base $env(TMPDIR)
}
set scratch [file join $base dose-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

# run each file in its own process, timing each
set files [lsort [glob -nocomplain -directory $here *.test]]
if {$only ne {}} {
    set files [lsearch -all -inline -exact $files [file join $here $only]]
    if {![llength $files]} {
        puts "all.tcl: no test file $only in $here"
        puts "0 passed, 1 failed"
        exit 1
    }
}
set times {}
foreach file $files {
    set label [file tail $file]
    puts "$label"
    flush stdout
    set started [clock milliseconds]
    set command [list [info nameofexecutable] $file \
        -verbose {pass skip body error} -tmpdir $scratch]
    set pipe [open |[concat $command [list 2>@1]] r]
    set total {}
    set detail {}
    set current {}
    set output {}
    while {[gets $pipe line] >= 0} {
        lappend output $line
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set seen $name 1
            incr passed
            if {[dict exists $misses $name]} {
                incr broken
                puts "  LISTED MISS NOW PASSES $name"
            } else {
                puts "  passed $name"
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            dict set seen $name 1
            fail $name {} $why
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set seen $name 1
            fail $name $detail
            set current {}
            set detail {}
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set current $name
            set detail {}
        } elseif {$current ne {}} {
            lappend detail $line
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> all]} {
            set total $all
        }
    }

    # A file that crashes or whose counts do not add up is one failure.
    set status [catch {close $pipe} message]
    if {$status || $total eq {}} {
        fail $label [concat [lrange $output end-9 end] [list $message]]
    }
    set seen_in_file [llength [lsearch -all -regexp $output {^(\+\+\+\+ \S+ (PASSED|SKIPPED)|==== \S+ FAILED$)}]]
    if {$total ne {} && $seen_in_file != $total} {
        fail $label [list "tcltest counted $total tests, the runner saw $seen_in_file"]
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    lappend times [list $label $seconds]
    puts "  $label took $seconds s"
    flush stdout
}

if {$times_path ne {}} {
    file mkdir [file dirname $times_path]
    set channel [open $times_path w]
    foreach entry [lsort -real -decreasing -index 1 $times] {
        puts $channel [format "%8.1f s  %s" [lindex $entry 1] [lindex $entry 0]]
    }
    close $channel
}

file delete -force $scratch

# Fail listed misses that never ran. A skipped one was already counted as
# its listed failure, so it is not reported again here.
dict for {name reason} $misses {
    if {![dict exists $seen $name] && $only eq {}} {
        incr failed
        incr broken
        puts "listed miss $name did not run"
    }
}

set listed [expr {$failed - $broken}]
if {$listed > 0} {
    puts "$listed of the failures are listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$broken > 0}]

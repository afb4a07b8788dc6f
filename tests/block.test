# Routed TMR block tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases block]
set folder [file join [temporaryDirectory] block_bench]

# DOSE_BLOCK_NETLIST replaces the routed netlist, e.g. with a saved snapshot
set netlist [file join $root build block results sky130hs tmr4 base 6_final.v]
if {[info exists env(DOSE_BLOCK_NETLIST)]} {
    set netlist $env(DOSE_BLOCK_NETLIST)
}

# Run a tool; the bench ends itself with $finish after its last step
proc run {label args} {
    try {
        return [exec {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
        error "block: $label exited with status $status\n$output"
    }
}

# Compile the bench first: the routed netlist has no `timescale and takes
# the bench's. -gspecify keeps the cells' specify delays, which Icarus
# drops by default.
proc simulate {design name} {
    if {![file isfile $design]} {
        error "block: tmr4 netlist $design does not exist, run make block"
    }
    file mkdir $::folder
    set program [file join $::folder $name.vvp]
    set models [lsort [glob -directory [file join $::root verilog] *.v]]
    puts "compiling tmr4_bench against $design"
    run iverilog iverilog -g2012 -gspecify -s tmr4_bench -o $program \
        [file join $::cases tmr4_bench.v] $design {*}$models
    puts "running vvp on $name.vvp"
    set lines [split [run vvp vvp -n $program] \n]
    puts "  [lindex [lsearch -all -inline -regexp $lines {^(PASS|FAIL) }] end]"
    return $lines
}

# Run the bench on the routed netlist once. A failed run is kept and raised
# in every test that reads it, so a missing netlist fails them all.
proc routed {} {
    if {![info exists ::routed_run]} {
        set code [catch {simulate $::netlist routed} result]
        set ::routed_run [list $code $result]
    }
    lassign $::routed_run code result
    if {$code} {
        error $result
    }
    return $result
}

# clean words
test block-writes {each written word reads back on Q with ERR low after GATE closes and D moves} -body {
    lsearch -all -inline [routed] {write *}
} -result {{write 1111: Q=1111, ERR=0, ok} {write 0000: Q=0000, ERR=0, ok} {write 0101: Q=0101, ERR=0, ok} {write 1010: Q=1010, ERR=0, ok}}

# one latch upset per step
test block-bit0 {each latch of bit 0 forced either way leaves Q alone, raises ERR, and ERR falls on release} -body {
    lsearch -all -inline [routed] {bit 0 latch *}
} -result {{bit 0 latch 0 forced to 0: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 0 latch 1 forced to 0: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 0 latch 2 forced to 0: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 0 latch 0 forced to 1: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 0 latch 1 forced to 1: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 0 latch 2 forced to 1: Q=1010, ERR=1; released Q=1010, ERR=0, ok}}

test block-bit1 {each latch of bit 1 forced either way leaves Q alone, raises ERR, and ERR falls on release} -body {
    lsearch -all -inline [routed] {bit 1 latch *}
} -result {{bit 1 latch 0 forced to 1: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 1 latch 1 forced to 1: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 1 latch 2 forced to 1: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 1 latch 0 forced to 0: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 1 latch 1 forced to 0: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 1 latch 2 forced to 0: Q=1010, ERR=1; released Q=1010, ERR=0, ok}}

test block-bit2 {each latch of bit 2 forced either way leaves Q alone, raises ERR, and ERR falls on release} -body {
    lsearch -all -inline [routed] {bit 2 latch *}
} -result {{bit 2 latch 0 forced to 0: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 2 latch 1 forced to 0: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 2 latch 2 forced to 0: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 2 latch 0 forced to 1: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 2 latch 1 forced to 1: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 2 latch 2 forced to 1: Q=1010, ERR=1; released Q=1010, ERR=0, ok}}

test block-bit3 {each latch of bit 3 forced either way leaves Q alone, raises ERR, and ERR falls on release} -body {
    lsearch -all -inline [routed] {bit 3 latch *}
} -result {{bit 3 latch 0 forced to 1: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 3 latch 1 forced to 1: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 3 latch 2 forced to 1: Q=0101, ERR=1; released Q=0101, ERR=0, ok} {bit 3 latch 0 forced to 0: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 3 latch 1 forced to 0: Q=1010, ERR=1; released Q=1010, ERR=0, ok} {bit 3 latch 2 forced to 0: Q=1010, ERR=1; released Q=1010, ERR=0, ok}}

# two latches of a bit upset together
test block-two-latches {two upset latches of a bit outvote the third and show on Q} -body {
    lsearch -all -inline [routed] {bit * latches *}
} -result {{bit 0 latches 0 and 1 forced to 1: Q=1011, ERR=1; released Q=1010, ERR=0, ok} {bit 1 latches 1 and 2 forced to 0: Q=1000, ERR=1; released Q=1010, ERR=0, ok} {bit 2 latches 0 and 2 forced to 1: Q=1110, ERR=1; released Q=1010, ERR=0, ok} {bit 3 latches 0 and 1 forced to 0: Q=0010, ERR=1; released Q=1010, ERR=0, ok}}

test block-summary {the bench passes every step on the routed netlist} -body {
    lsearch -all -inline -regexp [routed] {^(PASS|FAIL) }
} -result {{PASS 32 steps}}

# broken inputs
test block-missing {a missing netlist is named with the make target that builds it} -body {
    simulate [file join $folder absent 6_final.v] absent
} -returnCodes error -match glob -result {block: tmr4 netlist */block_bench/absent/6_final.v does not exist, run make block}

test block-no-vote {the bench fails a stand-in whose Q is latch 0 alone} -body {
    set lines [simulate [file join $cases tmr4_no_vote.v] no_vote]
    list [lmap line [lsearch -all -inline $lines {*, FAIL (*}] {lindex [split $line :] 0}] \
        [lsearch -all -inline -regexp $lines {^(PASS|FAIL) }]
} -result {{{bit 0 latch 0 forced to 0} {bit 1 latch 0 forced to 1} {bit 2 latch 0 forced to 0} {bit 3 latch 0 forced to 1} {bit 0 latch 0 forced to 1} {bit 1 latch 0 forced to 0} {bit 2 latch 0 forced to 1} {bit 3 latch 0 forced to 0} {bit 1 latches 1 and 2 forced to 0}} {{FAIL 9 of 32 steps}}}

file delete -force $folder
cleanupTests

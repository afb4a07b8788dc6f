# hs reference extraction tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases reference]
source [file join $root layout reference.tcl]
lappend auto_path [file join $root tcl]
package require dose::bench

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the extraction script in Magic and return its exit status and its own lines
proc extract {folder cells args} {
    global env root
    set kit sky130A
    if {[info exists env(PDK)] && $env(PDK) ne {}} {
        set kit $env(PDK)
    }
    set magicrc [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    set status 0
    try {
        set output [exec env DOSE_REFERENCE_CELLS=$cells DOSE_REFERENCE_OUT=$folder {*}$args \
            magic -dnull -noconsole -rcfile $magicrc [file join $root layout extract_reference.tcl] \
            < /dev/null 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lsearch -all -inline [split $output \n] extract_reference:*]]
}

# Device models, ports and capacitor count of a written netlist
proc summary {path} {
    set text [slurp $path]
    set lines [split [string trim $text] \n]
    set models [lsort -unique [lmap line [lsearch -all -inline $lines X*] {
        lindex [regexp -inline {\S+(?= [a-z]+=)} $line] 0
    }]]
    set capacitors [lsearch -all -inline -regexp $lines {^Cw\d+ \S+ \S+ [0-9.e+-]+$}]
    set positive [expr {[llength $capacitors] > 0}]
    foreach capacitor $capacitors {
        lassign $capacitor name a b farads
        if {$a eq $b || !($farads > 0)} {
            set positive 0
        }
    }
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines end] $models $positive
}

# the writer on made-up Magic netlists
test reference-write {ports sorted with the supplies last, nets renamed, capacitors merged and sorted, floating metal tied} -body {
    set path [file join [temporaryDirectory] nokit_inv_1.spice]
    set counts [dose::reference::write nokit_inv_1 [file join $cases inv.spice] [file join $cases inv.ext] $path]
    list $counts [expr {[slurp $path] eq [slurp [file join $cases inv.expected.spice]]}]
} -cleanup {
    file delete $path
} -result {{{A Y VGND VNB VPB VPWR} 3 5} 1}

test reference-no-subckt {a netlist without the subcircuit is refused} -body {
    dose::reference::write nokit_inv_1 [file join $cases nosubckt.spice] [file join $cases inv.ext] \
        [file join [temporaryDirectory] nokit.spice]
} -returnCodes error -match glob -result {*/nosubckt.spice has no subcircuit nokit_inv_1}

test reference-no-devices {a subcircuit without devices is refused} -body {
    dose::reference::write nokit_inv_1 [file join $cases nodevices.spice] [file join $cases inv.ext] \
        [file join [temporaryDirectory] nokit.spice]
} -returnCodes error -match glob -result {*/nodevices.spice has no devices in nokit_inv_1}

test reference-no-well {a subcircuit without a VPB port is refused} -body {
    dose::reference::write nokit_inv_1 [file join $cases nowell.spice] [file join $cases nowell.ext] \
        [file join [temporaryDirectory] nokit.spice]
} -returnCodes error -result {nokit_inv_1 has no port VPB, so the GDS lacks its label}

test reference-unread-line {a card that the writer does not read is refused with its line} -body {
    dose::reference::write nokit_inv_1 [file join $cases resistor.spice] [file join $cases inv.ext] \
        [file join [temporaryDirectory] nokit.spice]
} -returnCodes error -match glob -result {*/resistor.spice line 4: unexpected line "R0 A Y 100"}

test reference-lost-device {a device that Magic found and did not write is refused} -body {
    dose::reference::write nokit_inv_1 [file join $cases inv.spice] [file join $cases nowell.ext] \
        [file join [temporaryDirectory] nokit.spice]
} -returnCodes error -result {nokit_inv_1: Magic found 2 devices but wrote 3}

# Magic on the hs GDS
set folder [file join [temporaryDirectory] reference]
puts "extracting sky130_fd_sc_hs__inv_1 and sky130_fd_sc_hs__nand2_1 in Magic"
lassign [extract $folder {sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__nand2_1}] status printed

test reference-magic {Magic extracts both cells and names each netlist} -body {
    list $status [llength $printed] \
        [file isfile [file join $folder sky130_fd_sc_hs__inv_1.spice]] \
        [file isfile [file join $folder sky130_fd_sc_hs__nand2_1.spice]]
} -result {0 2 1 1}

test reference-inv {inv_1 has its ports, an lvt nfet and capacitors} -body {
    summary [file join $folder sky130_fd_sc_hs__inv_1.spice]
} -result {{* sky130_fd_sc_hs__inv_1, written by layout/extract_reference.tcl from the sky130hs GDS, capacitance only} {.subckt sky130_fd_sc_hs__inv_1 A Y VGND VNB VPB VPWR} {.ends sky130_fd_sc_hs__inv_1} {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8} 1}

test reference-nand2 {nand2_1 has its ports, lvt nfets and capacitors, and the bench reads its ports} -body {
    set path [file join $folder sky130_fd_sc_hs__nand2_1.spice]
    list {*}[lrange [summary $path] 1 end] [dose::bench::ports $path sky130_fd_sc_hs__nand2_1]
} -result {{.subckt sky130_fd_sc_hs__nand2_1 A B Y VGND VNB VPB VPWR} {.ends sky130_fd_sc_hs__nand2_1} {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8} 1 {A B Y VGND VNB VPB VPWR}}

test reference-unknown-cell {a cell that the GDS lacks fails with its name and writes nothing} -body {
    set unknown [file join [temporaryDirectory] reference-unknown]
    lassign [extract $unknown nokit_inv_1] status printed
    list $status [regexp {^extract_reference: nokit_inv_1 is not a cell of \S+sky130_fd_sc_hs\.gds$} [lindex $printed 0]] \
        [glob -nocomplain -directory $unknown *.spice]
} -cleanup {
    file delete -force $unknown
} -result {1 1 {}}

test reference-no-gds {a missing GDS fails with its path} -body {
    set unknown [file join [temporaryDirectory] reference-unknown]
    extract $unknown sky130_fd_sc_hs__inv_1 DOSE_REFERENCE_GDS=/nonexistent/nokit.gds
} -cleanup {
    file delete -force $unknown
} -result {1 {{extract_reference: the hs GDS /nonexistent/nokit.gds does not exist}}}

file delete -force $folder
cleanupTests

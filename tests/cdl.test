# CDL writer tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root tcl]
package require dose::cdl

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set rules [dose::table::rules [file join $cases rules.tcl]]
set stinv [dose::table::load [file join $root cells dose_stinv_1.tcl]]

# compare the whole netlist
test cdl-stinv {dose_stinv_1 netlist matches the checked copy} -body {
    dose::cdl::text $stinv $rules
} -result [slurp [file join $cases dose_stinv_1.cdl]]

test cdl-write {the written file holds the same text} -setup {
    set path [file join [temporaryDirectory] cdl_write dose_stinv_1.cdl]
} -body {
    dose::cdl::write $stinv $rules $path
    expr {[slurp $path] eq [dose::cdl::text $stinv $rules]}
} -cleanup {
    file delete -force [file join [temporaryDirectory] cdl_write]
} -result 1

# each cell's netlist: device count, and the nets of each terminal
proc summary {cell} {
    set table [dose::table::load [file join $::root cells $cell.tcl]]
    set lines [lrange [split [string trim [dose::cdl::text $table $::rules]] \n] 2 end-1]
    set nets {}
    set models {}
    foreach line $lines {
        lassign $line name drain gate source bulk model
        lappend nets $drain $gate $source
        dict incr models [string map {sky130_fd_pr__ {}} $model]
    }
    list [llength $lines] [lsort -unique $nets] $models
}

test cdl-stnand2 {dose_stnand2_1: 10 devices on the nand nets} -body {
    summary dose_stnand2_1
} -result {10 {A B VGND VPWR Y n0 n1 nfb pfb} {nfet_01v8 5 pfet_01v8 5}}

test cdl-stnor2 {dose_stnor2_1: 10 devices on the nor nets} -body {
    summary dose_stnor2_1
} -result {10 {A B VGND VPWR Y nfb p0 p1 pfb} {pfet_01v8 5 nfet_01v8 5}}

test cdl-maj3 {dose_maj3_1: 28 devices, a Schmitt stage on each input and the minority gate's nodes} -body {
    summary dose_maj3_1
} -result {28 {A AN B BN C CN VGND VPWR X nfbA nfbB nfbC nk nm pfbA pfbB pfbC pk pm} {pfet_01v8 14 nfet_01v8 14}}

# each input drives its own stage alone, and each stage output its
# feedback pair and two or four devices of the minority gate
test cdl-maj3-stages {A, B and C drive four devices each, AN and BN six, and CN four} -body {
    set table [dose::table::load [file join $root cells dose_maj3_1.tcl]]
    set gates {}
    foreach line [lrange [split [string trim [dose::cdl::text $table $rules]] \n] 2 end-1] {
        lassign $line name drain gate source
        dict incr gates $gate
    }
    lmap gate [lsort [dict keys $gates]] {list $gate [dict get $gates $gate]}
} -result {{A 4} {AN 6} {B 4} {BN 6} {C 4} {CN 4}}

test cdl-latch {dose_dlxtp_st_1: 20 devices on the latch nets} -body {
    summary dose_dlxtp_st_1
} -result {20 {D DN GATE GN GP M Q QI VGND VPWR nclk nfb pclk pfb} {pfet_01v8 10 nfet_01v8 10}}

# the pass gate conducts while GATE is high and the keeper's clock devices while it is low
test cdl-latch-clocks {the pass gate and the keeper's clock devices take opposite clocks} -body {
    set table [dose::table::load [file join $root cells dose_dlxtp_st_1.tcl]]
    set found {}
    foreach line [lrange [split [string trim [dose::cdl::text $table $rules]] \n] 2 end-1] {
        lassign $line name drain gate source
        if {$name in {XPT XNT XP3 XN3 XPG0 XPG1}} {
            lappend found [list $name $gate [lsort [list $drain $source]]]
        }
    }
    lsort -index 0 $found
} -result {{XN3 GN {M nclk}} {XNT GP {DN M}} {XP3 GP {M pclk}} {XPG0 GATE {GN VPWR}} {XPG1 GN {GP VPWR}} {XPT GN {DN M}}}

# name models at each boundary
test cdl-models {narrow nfets are written as the special nfet} -body {
    set table [dose::table::load [file join $cases tables widths.tcl]]
    lrange [split [dose::cdl::text $table $rules] \n] 2 5
} -result {{XN36 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15} {XN415 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.415 l=0.15} {XN42 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {XP42 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15}}

test cdl-nfet-narrow {an nfet finger of 0.355 um is refused} -body {
    set table $stinv
    set devices [dict get $table devices]
    lset devices 5 [dict replace [lindex $devices 5] w 0.355]
    dict set table devices $devices
    dose::cdl::text $table $rules
} -returnCodes error -result {cells/dose_stinv_1.tcl: device XN2: finger width 0.355 is under the nfet_01v8 minimum of 0.36 um}

# split wide devices
test cdl-band {W equal to the band is one device line without m=} -body {
    set table [dose::table::load [file join $cases tables fingers.tcl]]
    lrange [split [dose::cdl::text $table $rules] \n] 2 3
} -result {{XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15} {XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.92 l=0.15}}

test cdl-past-band {band plus 0.005 um is two fingers with m=2} -body {
    set table [dose::table::load [file join $cases tables fingers.tcl]]
    lrange [split [dose::cdl::text $table {band_nfet 0.915 band_pfet 1.135}] \n] 2 3
} -result {{XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15 m=2} {XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=2}}

test cdl-split-off-grid {a split off the grid names the device} -body {
    set table [dose::table::load [file join $cases tables widths.tcl]]
    dose::cdl::text $table {band_nfet 0.4 band_pfet 1.14}
} -returnCodes error -match glob -result {*widths.tcl: device XN415: W 0.415 in 2 fingers gives 0.2075 um, off the 0.005 um grid}

test cdl-no-rules {a rule table without the band names the device} -body {
    dose::cdl::text $stinv {band_nfet 0.92}
} -returnCodes error -result {cells/dose_stinv_1.tcl: device XP0: rule band_pfet is missing}

# format numbers
test cdl-numbers {lengths are written without trailing zeros} -body {
    lmap value {1.12 0.150 0.5 1.0 0.4625 2} {dose::cdl::Number $value}
} -result {1.12 0.15 0.5 1 0.4625 2}

# buffer netlist
test cdl-stbuf {dose_stbuf_2 netlist matches the checked copy} -body {
    dose::cdl::text [dose::table::load [file join $root cells dose_stbuf_2.tcl]] $rules
} -result [slurp [file join $cases dose_stbuf_2.cdl]]

test cdl-stbuf-summary {dose_stbuf_2: 10 devices on the stage and output nets} -body {
    summary dose_stbuf_2
} -result {10 {A S VGND VPWR X nfb pfb} {pfet_01v8 5 nfet_01v8 5}}

cleanupTests

# Transfer curve helper tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases vtc]
lappend auto_path [file join $root tcl]
package require dose::vtc

# find crossings on made-up curves
test vtc-falling {a falling curve is interpolated between samples} -body {
    dose::vtc::crossing {0 1 2 3} {4 3 1 0} 2
} -result 1.5

test vtc-rising {a rising curve is interpolated between samples} -body {
    dose::vtc::crossing {0 0.5 1.0} {0 0.25 0.75} 0.5
} -result 0.75

test vtc-short {a curve that stops just short of the level has no crossing} -body {
    dose::vtc::crossing {0 0.5 1.0 1.5} {0 0.3 0.49 0.4999} 0.5
} -result {}

test vtc-on-sample {a level hit exactly at a sample gives that sample} -body {
    dose::vtc::crossing {0.0 0.25 0.5 0.75} {1.8 1.2 0.9 0.3} 0.9
} -result 0.5

test vtc-first {only the first of two crossings is given} -body {
    dose::vtc::crossing {0 1 2 3 4} {0 2 0 2 0} 1
} -result 0.5

test vtc-unequal {lists of unequal length are refused} -body {
    dose::vtc::crossing {0 1 2} {0 1} 0.5
} -returnCodes error -result {crossing: 3 x values but 2 y values}

test vtc-one-point {a single point is refused} -body {
    dose::vtc::crossing {0} {0} 0.5
} -returnCodes error -result {crossing: needs at least 2 points, got 1}

# read wrdata files
test vtc-read {a wrdata file gives its two columns} -body {
    dose::vtc::read [file join $cases good.dat]
} -result {{0.0 0.001 0.002 0.003} {1.79999995 1.80000008 0.9 7.50979119e-9}}

test vtc-read-missing {a missing file is named} -body {
    dose::vtc::read [file join $cases absent.dat]
} -returnCodes error -match glob -result {sweep file */cases/vtc/absent.dat does not exist}

test vtc-read-empty {an empty file is refused} -body {
    dose::vtc::read [file join $cases empty.dat]
} -returnCodes error -match glob -result {sweep file */cases/vtc/empty.dat is empty}

test vtc-read-columns {a line with three columns is refused with its number} -body {
    dose::vtc::read [file join $cases three.dat]
} -returnCodes error -match glob -result {*/cases/vtc/three.dat line 2: expected 2 columns, got 3}

test vtc-read-nan {a nan is refused with its line number} -body {
    dose::vtc::read [file join $cases nan.dat]
} -returnCodes error -match glob -result {*/cases/vtc/nan.dat line 2: "nan" is not a number}

cleanupTests

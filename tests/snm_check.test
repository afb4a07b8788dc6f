# SNM cross-check tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Run from the root, so the messages name folders as tests/cases/...
cd $root

# Run tests/snm_check.py on some folders and return {status output}.
# Without PYTHON_EXE the check cannot run, so each test fails instead of
# skipping.
proc check {args} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, so tests/snm_check.py cannot run"
    }
    set status 0
    try {
        set output [exec $env(PYTHON_EXE) tests/snm_check.py {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Pick the numpy SNM and the difference of one vector out of the output
proc figures {output folder vector} {
    set pattern "^[string map {. \\.} $folder] $vector: Tcl \\S+ mV, numpy (\\S+) mV, difference (\\S+) mV"
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> numpy difference]} {
            return [list $numpy $difference]
        }
    }
    return "no line for $folder $vector in: $output"
}

# Pick the first message of the check itself
proc message {output} {
    lsearch -inline -glob [split $output \n] "snm_check: *"
}

# ideal cells, whose SNM is min(VH, VDD - VL)
test snm-check-inverter {the ideal inverter gives min(1.0, 1.8 - 0.6) V} -body {
    lassign [check tests/cases/bench/inverter] status output
    list $status [figures $output tests/cases/bench/inverter A]
} -result {0 {1000.00 0.00}}

test snm-check-buffer {the ideal buffer gives min(1.1, 1.8 - 0.7) V, not the crossed 0.7 V} -body {
    lassign [check tests/cases/bench/buffer] status output
    list $status [figures $output tests/cases/bench/buffer A]
} -result {0 {1100.00 0.00}}

test snm-check-two-folders {two good folders pass in one run} -body {
    lassign [check tests/cases/bench/inverter tests/cases/bench/buffer] status output
    list $status [message $output]
} -result {0 {snm_check: 2 vectors in 2 folders agree within 2 mV}}

# the 2 mV limit
test snm-check-over {a Tcl figure 2.5 mV off fails and names the vector} -body {
    lassign [check tests/cases/snm_check/over] status output
    list $status [figures $output tests/cases/snm_check/over A] [message $output]
} -result {1 {1000.00 -2.50} {snm_check: 1 of 1 vectors disagree by more than 2 mV: tests/cases/snm_check/over A}}

test snm-check-under {a Tcl figure 1.5 mV off passes} -body {
    lassign [check tests/cases/snm_check/under] status output
    list $status [figures $output tests/cases/snm_check/under A]
} -result {0 {1000.00 -1.50}}

test snm-check-mixed {a good folder does not hide a bad one} -body {
    lassign [check tests/cases/bench/inverter tests/cases/snm_check/over] status output
    list $status [lindex [split $output \n] end]
} -result {1 {snm_check: failed: 2 vectors checked, 1 disagreeing, 0 problems}}

# curves without a lobe
test snm-check-flat {an output held at 0.5 V gives 0} -body {
    lassign [check tests/cases/snm_check/flat] status output
    list $status [figures $output tests/cases/snm_check/flat A]
} -result {0 {0.00 0.00}}

# The gap along the diagonals of this line and its mirror reaches 450 mV
# at the rails, but the two cross only once, at (0.9, 0.9).
test snm-check-shallow {a shallow linear VTC that crosses VDD/2 gives 0} -body {
    lassign [check tests/cases/snm_check/shallow] status output
    list $status [figures $output tests/cases/snm_check/shallow A] \
        [string match "*low lobe 0.00 mV, the curves cross fewer than three times*" $output]
} -result {0 {0.00 0.00} 1}

# A buffer whose falling output drops only to 0.8 V, above its 0.7 V threshold, meets its mirror only at (1.8, 1.8), while the rising pair still closes at 1.1 V.
test snm-check-one-lobe {a buffer with the high lobe open gives 0} -body {
    lassign [check tests/cases/snm_check/one_lobe] status output
    list $status [figures $output tests/cases/snm_check/one_lobe A] \
        [string match "*low lobe 1100.00 mV; high lobe 0.00 mV, the curves cross fewer than three times*" $output]
} -result {0 {0.00 0.00} 1}

# folders and files that cannot be checked
test snm-check-missing-folder {a missing folder fails} -body {
    lassign [check tests/cases/snm_check/absent] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/absent does not exist or is not a folder}}

test snm-check-no-vectors {a folder without vectors.txt fails} -body {
    lassign [check tests/cases/snm_check/no_vectors] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/no_vectors/vectors.txt does not exist}}

test snm-check-missing-dat {a missing curve fails though the other vector agrees} -body {
    lassign [check tests/cases/snm_check/missing_dat] status output
    list $status [figures $output tests/cases/snm_check/missing_dat A] [message $output]
} -result {1 {1000.00 0.00} {snm_check: tests/cases/snm_check/missing_dat/B.falling.dat does not exist}}

test snm-check-empty-dat {an empty curve fails} -body {
    lassign [check tests/cases/snm_check/empty_dat] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/empty_dat/A.falling.dat is empty}}

test snm-check-truncated {a curve of one point fails} -body {
    lassign [check tests/cases/snm_check/truncated] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/truncated/A.falling.dat has 1 point, at least 2 are needed}}

test snm-check-nan {a nan fails with its line} -body {
    lassign [check tests/cases/snm_check/nan] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/nan/A.falling.dat line 3: "nan" is not a number}}

test snm-check-word {a word fails with its line} -body {
    lassign [check tests/cases/snm_check/word] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/word/A.rising.dat line 3: "low" is not a number}}

test snm-check-short-line {a vectors.txt line with four fields fails} -body {
    lassign [check tests/cases/snm_check/short_line] status output
    list $status [message $output]
} -result {1 {snm_check: tests/cases/snm_check/short_line/vectors.txt line 4: expected NAME SENSE RISING_V FALLING_V SNM_MV, got 4 fields in "A inverting 1.000000 0.600000"}}

test snm-check-no-folders {no folder at all fails with the usage} -body {
    check
} -result {1 {snm_check: usage: snm_check.py FOLDER [FOLDER...], each FOLDER a bench vtc folder}}

cleanupTests

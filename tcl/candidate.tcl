# Sizing candidate process

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require dose::size

# run every kind asked of the candidate, one after another
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tcl/candidate.tcl CONTEXT FOLDER KIND..."
    exit 2
}
lassign $argv context folder
try {
    dose::size::task $context $folder [lrange $argv 2 end]
} on error {message} {
    puts stderr "candidate: $message\n$::errorInfo"
    exit 1
}

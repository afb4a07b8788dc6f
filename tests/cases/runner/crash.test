# Runner sample that stops before its summary

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test crash-pass {passes} -body {expr {1 + 1}} -result 2
error "stopped outside a test"

# Runner sample with one pass and one failure

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test sample-pass {passes} -body {expr {1 + 1}} -result 2
test sample-fail {fails} -body {expr {1 + 1}} -result 3

cleanupTests

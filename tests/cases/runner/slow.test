# Runner sample that passes after 1.5 s, slower than sample.test

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test slow-pass {passes after a wait} -body {after 1500; expr {1 + 1}} -result 2

cleanupTests

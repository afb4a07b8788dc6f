# Runner sample with one pass and one skipped test

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

test skip-pass {passes} -body {expr {1 + 1}} -result 2
test skip-unset {needs a constraint nobody sets} -constraints {
    someUnsetConstraint
} -body {expr {1 + 1}} -result 2

cleanupTests

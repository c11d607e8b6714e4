# Runner case: one test that passes and one skipped for a constraint never met

package require tcltest 2.5
namespace import ::tcltest::*

testConstraint never 0

test skip-passing {a sum} {expr {1 + 1}} 2

test skip-skipped {a test that never runs} -constraints never -body {expr {1 + 1}} -result 2

cleanupTests

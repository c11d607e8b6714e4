# Runner case: one test that passes and one that fails

package require tcltest 2.5
namespace import ::tcltest::*

test fail-passing {a sum} {expr {1 + 1}} 2

test fail-failing {a wrong sum} {expr {1 + 1}} 3

cleanupTests

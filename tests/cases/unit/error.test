# Runner case: one test that passes, then an exit with status 3 after the summary

package require tcltest 2.5
namespace import ::tcltest::*

test error-passing {a sum} {expr {1 + 1}} 2

cleanupTests
exit 3

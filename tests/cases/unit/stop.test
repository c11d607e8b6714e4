# Runner case: one test that passes, then an exit with status 0 before the summary

package require tcltest 2.5
namespace import ::tcltest::*

test stop-passing {a sum} {expr {1 + 1}} 2

exit 0

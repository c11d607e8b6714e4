# Runner case: one test that passes

package require tcltest 2.5
namespace import ::tcltest::*

test pass-more {a product} {expr {2 * 3}} 6

cleanupTests

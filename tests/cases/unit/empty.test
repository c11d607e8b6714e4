# Runner case: a summary of no test at all

package require tcltest 2.5
namespace import ::tcltest::*

cleanupTests

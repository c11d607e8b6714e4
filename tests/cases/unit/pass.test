# Runner case: two tests that pass, one of them on the flags of the make around it

package require tcltest 2.5
namespace import ::tcltest::*

test pass-sum {a sum} {expr {1 + 1}} 2

test pass-flags {the runner clears the flags, level and variables of its make} {
    lmap name {MAKEFLAGS MFLAGS MAKELEVEL TCLSH UNIT_TESTS UNIT_PATTERN UNIT_LOGS} {info exists ::env($name)}
} {0 0 0 0 0 0 0}

cleanupTests

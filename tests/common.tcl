# Shared set-up for ITAL tests

package require tcltest 2.5
namespace import ::tcltest::*

set ::test_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::test_root tcl]
package require ital

# Keep each file's build products and scratch folders apart from the main
# build and from the other files, which may run at the same time
set ::test_build [file join $::test_root build tests [file rootname [file tail $::argv0]]]
set ::env(ITAL_BUILD) $::test_build
file mkdir $::test_build

proc case_path {name} {
    return [file join $::test_root tests cases $name]
}

# Fresh scratch folder for one test, in the file's build folder
# It sits beside the folders that ital::build makes there, such as header, points
# and run, so a scratch name must differ from theirs.
proc scratch {name} {
    set path [file join $::test_build $name]
    file delete -force $path
    file mkdir $path
    return $path
}

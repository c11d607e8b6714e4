# Mapping of the adder: what ABC needs, the mapping, the proof and the timing

source [file join [file dirname [info script]] common.tcl]

set eight [ital::setting cells]
set folder [scratch libraries]

# Write a subset of the kit's tt library into the scratch folder
proc subset {name cells} {
    set path [file join $::folder $name.lib]
    ital::liberty::write [ital::liberty::subset $::kit_tree $cells] $path
    return $path
}

proc without {cell} {
    return [lsearch -all -inline -not -exact $::eight $cell]
}

puts "mapping: reading the kit's tt library and writing the subsets"
set kit_tree [ital::liberty::read [ital::kit_path liberty -corner tt_025C_1v80]]
set full [subset eight $eight]
set no_inverter [subset no_inverter [without sky130_fd_sc_hd__inv_1]]
set no_buffer [subset no_buffer [without sky130_fd_sc_hd__buf_8]]
set no_gate [subset no_gate [without sky130_fd_sc_hd__nand2_1]]
set full_tree [ital::liberty::read $full]

puts "mapping: Liberty functions"

proc table {function inputs} {
    ital::mapping::truth_table $function $inputs cell
}

test function-inversion {! before and ' after both invert} -body {
    list [table "!A" A] [table "A'" A] [table "(A)" A] [table "!!A" A] [table "A''" A]
} -result {{1 0} {1 0} {0 1} {0 1} {0 1}}

test function-operators {& * and side by side are AND, | and + are OR} -body {
    list [table "A&B" {A B}] [table "A*B" {A B}] [table "A B" {A B}] [table "(A)(B)" {A B}] \
        [table "A|B" {A B}] [table "A+B" {A B}] [table "A^B" {A B}] [table "(!A) | (!B)" {A B}]
} -result {{0 0 0 1} {0 0 0 1} {0 0 0 1} {0 0 0 1} {0 1 1 1} {0 1 1 1} {0 1 1 0} {1 1 1 0}}

# Input k is bit k of the index: A varies fastest
test function-order {the table's first input changes fastest} -body {
    list [table "A&!B" {A B}] [table "A&!B" {B A}]
} -result {{0 1 0 0} {0 0 1 0}}

# A | B & C at A=1, B=0, C=0 is 1 with AND first and 0 read left to right;
# A ^ B & C at the same point is 0 with ^ first and 1 with AND first
test function-precedence {inversion, then ^, then AND, then OR} -body {
    set index [expr {1 | 0 << 1 | 0 << 2}]
    lmap function {"A | B & C" "A + B C" "A ^ B & C" "!B & A" "(A | B) & C" "1 & !0"} {
        lindex [table $function {A B C}] $index
    }
} -result {1 1 0 1 0 1}

test function-unclosed {an unclosed parenthesis fails} -body {
    table "(A&B" {A B}
} -returnCodes error -match glob -result {cell: cannot read function "(A&B": *}

test function-unknown-pin {a name that is no input pin fails} -body {
    table "A&Z" {A B}
} -returnCodes error -result {cell: the function "A&Z" uses Z, which is not an input pin}

test function-garbled {a stray character, a dangling operator or a stray parenthesis fails} -body {
    lmap function {"A # B" "A &" "A B)"} {
        list [catch {table $function {A B}} message] [string match "cell: cannot read function \"$function\": *" $message]
    }
} -result {{1 1} {1 1} {1 1}}

puts "mapping: the cells ABC needs"

test kinds-eight {the eight cells hold one inverter, one buffer, one gate and one cell of two outputs} -body {
    ital::mapping::kinds $full_tree
} -result {inverter sky130_fd_sc_hd__inv_1 buffer sky130_fd_sc_hd__buf_8 gate sky130_fd_sc_hd__nand2_1 multiple sky130_fd_sc_hd__fa_1}

test kinds-other-gates {AND, OR and NOR count as gates, XOR and three inputs do not} -body {
    set cells {sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__nand3_1}
    ital::mapping::kinds [ital::liberty::subset $kit_tree $cells]
} -result {inverter {} buffer {} gate {sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__or2_1} multiple {}}

test kinds-garbled {a garbled function of a small cell fails and names the cell} -body {
    ital::mapping::kinds [ital::liberty::edit $full_tree cell/sky130_fd_sc_hd__inv_1/pin/Y/function "(!A"]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: cannot read function "(!A": unbalanced parenthesis at character 1}

test require-all {a library with all three passes} -body {
    ital::mapping::require eight {inverter i buffer b gate g multiple {}}
} -result {}

test require-each {a library without any one of the three fails and names it} -body {
    lmap kind {inverter buffer gate} {
        set kinds {inverter i buffer b gate g multiple {}}
        dict set kinds $kind {}
        catch {ital::mapping::require small $kinds} message
        lindex [split $message .] 0
    }
} -result {{ABC cannot map to small: the library has no inverter} {ABC cannot map to small: the library has no buffer} {ABC cannot map to small: the library has no two-input AND, NAND, OR or NOR gate}}

test require-none {a library without any of the three names all three} -body {
    ital::mapping::require small {inverter {} buffer {} gate {} multiple m}
} -returnCodes error -result {ABC cannot map to small: the library has no inverter and no buffer and no two-input AND, NAND, OR or NOR gate. ABC needs an inverter, a buffer and a two-input AND, NAND, OR or NOR gate}

puts "mapping: the cell counts, the proof status and the longest path"

proc statistics {name text} {
    set path [file join $::folder $name.json]
    ital::write_file $path $text
    return $path
}

test used-library {cells of the library are counted, sorted by name} -body {
    set path [statistics good {{"modules": {"\\adder4": {"num_cells_by_type": {"sky130_fd_sc_hd__nand2_1": 20, "sky130_fd_sc_hd__inv_1": 12}}}}}]
    ital::mapping::used eight $full_tree $path adder4
} -result {sky130_fd_sc_hd__inv_1 12 sky130_fd_sc_hd__nand2_1 20}

test used-foreign {a cell that is not the library's fails and is named} -body {
    set path [statistics foreign {{"modules": {"\\adder4": {"num_cells_by_type": {"$_XOR_": 4, "sky130_fd_sc_hd__inv_1": 12}}}}}]
    ital::mapping::used eight $full_tree $path adder4
} -returnCodes error -result {adder4 on eight holds cells that are not in the library: 4 $_XOR_}

test used-empty {a netlist of no cell fails} -body {
    set path [statistics empty {{"modules": {"\\adder4": {"num_cells_by_type": {}}}}}]
    ital::mapping::used eight $full_tree $path adder4
} -returnCodes error -match glob -result {adder4 on eight has no cell; see *}

test used-garbled {garbled statistics or statistics of another module fail} -body {
    set garbled [statistics garbled "\{\"modules\": "]
    set other [statistics other {{"modules": {"\\other": {"num_cells_by_type": {"sky130_fd_sc_hd__inv_1": 1}}}}}]
    list [catch {ital::mapping::used eight $full_tree $garbled adder4} first] [string match {cannot read the statistics *} $first] \
        [catch {ital::mapping::used eight $full_tree $other adder4} second] [string match {the statistics * have no cell counts of adder4} $second]
} -result {1 1 1 1}

test proof-proved {all compared signals proven passes} -body {
    ital::mapping::proof "Found 7 \$equiv cells in equiv:\n  Of those cells 7 are proven and 0 are unproven.\n" "adder4 on eight" log
} -result {}

test proof-unproven {one unproven signal fails with the count} -body {
    ital::mapping::proof "Found 7 \$equiv cells in equiv:\n  Of those cells 6 are proven and 1 are unproven.\n" "adder4 on eight" log
} -returnCodes error -result {equivalence of adder4 on eight not proved: 1 of 7 compared signals unproven; see log}

test proof-empty {a proof that compared nothing or printed no status fails} -body {
    list [catch {ital::mapping::proof "Found 0 \$equiv cells in equiv:\n  Of those cells 0 are proven and 0 are unproven.\n" what log} first] $first \
        [catch {ital::mapping::proof "Found 7 \$equiv cells in equiv:\n" what log} second] $second
} -result {1 {the proof of what compared no signal; see log} 1 {the proof of what gave no status; see log}}

test longest-read {the longest path is read with its ends} -body {
    ital::mapping::longest "longest {a\[0\]} {sum\[3\]} 0.697826\nend of timing\n" what log
} -result {start {a[0]} end {sum[3]} delay 0.697826}

test longest-bad {no end mark, no path, two paths, no delay or a garbled line fail} -body {
    lmap text [list "longest a y 0.5\n" "no path\nend of timing\n" "longest a y 0.5\nlongest b y 0.7\nend of timing\n" \
            "longest a y 0\nend of timing\n" "longest a y nan\nend of timing\n" "longest \{a y 0.5\nend of timing\n"] {
        catch {ital::mapping::longest $text what log} message
        lindex [split $message :] 0
    }
} -result {{the timing of what did not finish; see log} {OpenSTA found no longest path of what} {OpenSTA found no longest path of what} {OpenSTA found no longest path of what} {OpenSTA found no longest path of what} {OpenSTA found no longest path of what}}

puts "mapping: adder4 on the eight cells, through Yosys, ABC and OpenSTA"

test map-eight {the eight cells map, prove and time} -body {
    set result [ital::mapping::library $full]
    set used [dict get $result used]
    list [dict get $result library] [expr {[dict get $result cells] == [tcl::mathop::+ {*}[dict values $used]]}] \
        [lmap cell [dict keys $used] {if {$cell in $eight} continue; set cell}] \
        [dict exists $used sky130_fd_sc_hd__fa_1] [expr {[dict get $result delay] > 0 && [dict get $result delay] < 10}] \
        [lmap name {map.ys map.log equiv.ys equiv.log timing.tcl timing.log adder4.v} {file exists [ital::build mapping eight $name]}]
} -result {eight 1 {} 0 1 {1 1 1 1 1 1 1}}

test map-no-inverter {a library without inv_1 fails before Yosys runs, naming the inverter} -body {
    list [catch {ital::mapping::library $no_inverter} message] $message [file exists [ital::build mapping no_inverter map.log]]
} -result {1 {ABC cannot map to no_inverter: the library has no inverter. ABC needs an inverter, a buffer and a two-input AND, NAND, OR or NOR gate} 0}

test map-no-buffer-gate {libraries without buf_8 or without nand2_1 fail, naming what is missing} -body {
    list [catch {ital::mapping::library $no_buffer} first] [string match "*the library has no buffer.*" $first] \
        [catch {ital::mapping::library $no_gate} second] [string match "*the library has no two-input AND, NAND, OR or NOR gate.*" $second]
} -result {1 1 1 1}

# The check above stands in for ABC, which stops with no clear message
test abc-no-inverter {Yosys run past the check on the library without inv_1 stops in ABC} -body {
    set work [scratch abc_no_inverter]
    catch {ital::mapping::map $no_inverter $ital::mapping::design adder4 $work sky130_fd_sc_hd__fa_1} message
    string match {Yosys stopped mapping adder4 to no_inverter: ERROR: ABC: execution of script * failed: return code *; see *map.log} $message
} -result 1

test map-missing-library {a missing library fails} -body {
    ital::mapping::library [file join $folder nosuch.lib]
} -returnCodes error -result "library missing: [file join $folder nosuch.lib]"

test map-garbled-library {a library the reader refuses fails} -body {
    set path [file join $folder garbled.lib]
    ital::write_file $path "library (garbled) \{\n  cell (x) \{\n"
    catch {ital::mapping::library $path} message
    list [string match "*garbled.lib*" $message] [file exists [ital::build mapping garbled map.log]]
} -result {1 0}

test map-warning {a Yosys warning fails and is printed} -body {
    set design [case_path mapping/undriven.v]
    list [catch {ital::mapping::library $full -design $design -top undriven} message] \
        [regexp {^Yosys warned 2 times mapping undriven to eight; see .*map.log$} $message] \
        [regexp {Wire undriven.\\floating is used but has no driver} [ital::read_file [ital::build mapping eight map.log]]]
} -result {1 1 1}

test map-missing-design {a missing design fails} -body {
    ital::mapping::library $full -design [file join $folder nosuch.v]
} -returnCodes error -result "design missing: [file join $folder nosuch.v]"

puts "mapping: a swapped gate against the proof, a wrong library against OpenSTA"

# Map once more, as the warning test above wrote over the folder
ital::mapping::library $full
set netlist [ital::read_file [ital::build mapping eight adder4.v]]

test swapped-gate {one inv_1 made a buf_8 fails the proof} -body {
    set work [scratch swapped]
    set count [regsub {sky130_fd_sc_hd__inv_1 (\S+) \(\n(\s*)\.A\(([^)]*)\),\n(\s*)\.Y\(} $netlist \
        "sky130_fd_sc_hd__buf_8 \\1 (\n\\2.A(\\3),\n\\4.X(" swapped]
    ital::write_file [file join $work adder4.v] $swapped
    catch {ital::mapping::prove $full $ital::mapping::design adder4 [file join $work adder4.v] $work} message
    list $count [regexp {^equivalence of adder4 on eight not proved: [1-9]\d* of [1-9]\d* compared signals unproven; see } $message]
} -result {1 1}

test swapped-unchanged {the netlist as mapped proves, so the test above fails for the swap} -body {
    set work [scratch unswapped]
    ital::write_file [file join $work adder4.v] $netlist
    ital::mapping::prove $full $ital::mapping::design adder4 [file join $work adder4.v] $work
} -result {}

test timing-wrong-library {OpenSTA's errors on a library without inv_1 fail the timing} -body {
    set work [scratch timing_wrong]
    ital::write_file [file join $work adder4.v] $netlist
    catch {ital::mapping::timing $no_inverter [file join $work adder4.v] adder4 $work} message
    regexp {^OpenSTA reported [1-9]\d* warnings or errors timing adder4 on no_inverter; see } $message
} -result 1

puts "mapping: every library ITAL wrote"

test libraries-none {no library under the build fails} -body {
    file delete -force [ital::build liberty]
    ital::mapping::libraries
} -returnCodes error -match glob -result {no library to map: *}

test libraries-found {only ITAL's libraries are found, sorted} -body {
    foreach corner {tt_025C_1v80_dvth060 tt_025C_1v80} {
        file mkdir [ital::build liberty $corner]
        file copy -force $full [ital::write::path $corner]
    }
    file copy -force $full [ital::build liberty tt_025C_1v80 other.lib]
    lmap path [ital::mapping::libraries] {file tail $path}
} -result {ital_sky130_fd_sc_hd__tt_025C_1v80.lib ital_sky130_fd_sc_hd__tt_025C_1v80_dvth060.lib}

test command-all {the map command maps every library} -body {
    lmap result [ital::command::map {-lib ""}] {dict get $result library}
} -result {ital_sky130_fd_sc_hd__tt_025C_1v80 ital_sky130_fd_sc_hd__tt_025C_1v80_dvth060}

test command-lib {the map command with -lib maps that library only} -body {
    lmap result [ital::command::map [list -lib $full]] {dict get $result library}
} -result eight

test command-one-fails {a failing library fails the run after every library is tried} -body {
    file copy -force $no_inverter [ital::write::path tt_025C_1v80]
    catch {ital::command::map {-lib ""}} message
    list [string match "ABC cannot map to ital_sky130_fd_sc_hd__tt_025C_1v80: *" $message] \
        [string match *dvth060* $message] [file exists [ital::build mapping ital_sky130_fd_sc_hd__tt_025C_1v80_dvth060 timing.txt]]
} -result {1 0 1}

test command-each-failure {each failing library is named} -body {
    catch {ital::mapping::run [list $no_inverter [file join $folder nosuch.lib]]} message
    split $message \n
} -result [list "ABC cannot map to no_inverter: the library has no inverter. ABC needs an inverter, a buffer and a two-input AND, NAND, OR or NOR gate" \
    "ital: library missing: [file join $folder nosuch.lib]"]

test command-empty {a run of no library fails} -body {
    ital::mapping::run {}
} -returnCodes error -result {no library to map}

puts "mapping: libraries listed in signoff/pending as not mapped"

test listed-read {rows unbuilt:mapping:CORNER are read with their reasons, and other rows are not} -body {
    set path [file join $folder pending]
    ital::write_file $path "unbuilt:mapping:tt_025C_1v80_dvth150  it has no buffer\nunbuilt:power:leakage  not built\n"
    ital::mapping::listed $path
} -result {tt_025C_1v80_dvth150 {it has no buffer}}

test listed-failure {a listed library that fails is said with its reason, and the run passes} -body {
    file mkdir [ital::build liberty tt_025C_1v80_dvth150]
    set aged [ital::write::path tt_025C_1v80_dvth150]
    file copy -force $no_buffer $aged
    set said {}
    trace add execution ::ital::say enter [list apply {{command operation} {lappend ::said [lindex $command 1]}}]
    try {
        set results [ital::mapping::run [list $aged] -listed {tt_025C_1v80_dvth150 {it has no buffer}}]
    } finally {
        trace remove execution ::ital::say enter [list apply {{command operation} {lappend ::said [lindex $command 1]}}]
    }
    list $results [string match "tt_025C_1v80_dvth150 is listed in signoff/pending as not mapped (it has no buffer): ABC cannot map *" [lindex $::said end]]
} -result {{} 1}

test listed-maps {a listed library that maps fails the run, so that its row goes} -body {
    file copy -force $full [ital::write::path tt_025C_1v80_dvth150]
    ital::mapping::run [list [ital::write::path tt_025C_1v80_dvth150]] -listed {tt_025C_1v80_dvth150 {it has no buffer}}
} -returnCodes error -result {tt_025C_1v80_dvth150 maps, so its row unbuilt:mapping:tt_025C_1v80_dvth150 must leave signoff/pending}

cleanupTests

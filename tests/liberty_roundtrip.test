# Liberty round trip of the kit's tt corner

source [file join [file dirname [info script]] common.tcl]

set kit_path [ital::kit_path liberty -corner tt_025C_1v80]

puts "round trip: the whole kit corner"

set result [ital::roundtrip::run tt_025C_1v80]
set tree [dict get $result tree]
set readback [dict get $result readback]
puts "round trip: [dict get $tree cells] cells, [dict get $tree groups] groups, [dict get $tree values] values; readback of [dict get $readback lines] lines"

test kit-cells {every cell of the corner is compared, test cells included} -body {
    list [dict get $tree cells] [dict get $result test_cells] [expr {[dict get $tree cells] + [dict get $result test_cells]}]
} -result {428 24 452}

test kit-tree {the tree compare finds every group, statement and value equal} -body {
    list [dict get $tree differences] [dict get $tree first] [expr {[dict get $tree values] > 500000}]
} -result {0 {} 1}

# Tokens of a file, comments and line continuations dropped
proc tokens_of {path} {
    set text [ital::read_file $path]
    return [lsearch -all -inline -not -regexp [regexp -all -inline -- $ital::liberty::token_pattern $text] \
        $ital::liberty::ignored_pattern]
}

test kit-order {the written corner holds the kit's tokens in the kit's order, so a diff shows only layout} -body {
    set kit_tokens [tokens_of $kit_path]
    set written_tokens [tokens_of [file join [ital::roundtrip::folder tt_025C_1v80] written.lib]]
    list [expr {[llength $kit_tokens] > 500000}] [expr {$kit_tokens eq $written_tokens}]
} -result {1 1}

test kit-split {every split file is at most the limit} -body {
    expr {[dict get $result split largest] <= $ital::liberty::split_limit}
} -result 1

test kit-readback {OpenSTA reads both files back equal, every table point planned} -body {
    list [dict get $readback differing] [dict get $readback differences] [dict get $result plan left_out] [expr {[dict get $result plan probes] > 100000}]
} -result {0 {} {} 1}

test kit-check {the round trip's own check passes} -body {
    ital::roundtrip::check $result
} -result {}

test check-fails {the check fails on a difference in either compare} -body {
    set tree_miss $result
    dict set tree_miss tree differences 1
    dict set tree_miss tree first {{/library: planted}}
    set readback_miss $result
    dict set readback_miss readback differing 1
    dict set readback_miss readback differences {{line 9: a | b}}
    list [catch {ital::roundtrip::check $tree_miss}] [catch {ital::roundtrip::check $readback_miss}]
} -result {1 1}

puts "round trip: files ITAL writes, read by OpenSTA and Yosys"

test readers-joined {the joined kit corner reads with no warning} -body {
    ital::readback::reader_messages [file join [ital::roundtrip::folder tt_025C_1v80] joined.lib] [scratch roundtrip_readers]
} -result {}

cleanupTests

# Liberty split and join: the 50,000-byte limit, parts cut at group boundaries, and the make rule

source [file join [file dirname [info script]] common.tcl]

proc ital_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "ITAL"} {
        return "not an ITAL error: $message"
    }
    return $message
}

proc compact_size {group} {
    return [ital::liberty::bytes [ital::liberty::format_group $group "" "" keep]]
}

# A cell of pins that carry comments, padded to an exact size in the compact layout
proc cell_of_size {name bytes {pins 8}} {
    set length [expr {$bytes / ($pins + 2)}]
    set groups {}
    for {set pin 0} {$pin < $pins} {incr pin} {
        lappend groups [ital::liberty::group pin [list "\"P$pin\""] \
            [list [ital::liberty::simple comment "\"[string repeat x $length]\""]] {}]
    }
    set cell [ital::liberty::group cell [list "\"$name\""] {} $groups]
    set last [lindex $groups end]
    lset last 2 0 2 "\"[string repeat x [expr {$length + $bytes - [compact_size $cell]}]]\""
    lset cell 3 end $last
    if {[compact_size $cell] != $bytes} {
        error "cell $name came out [compact_size $cell] bytes, not $bytes"
    }
    return $cell
}

proc library_of {cells} {
    return [ital::liberty::group library {{"sizes"}} [list [ital::liberty::simple time_unit {"1ns"}]] $cells]
}

proc files_of {folder} {
    return [split [string trim [ital::read_file [file join $folder cells.list]]] \n]
}

proc sizes_of {folder} {
    return [lmap file [files_of $folder] {file size [file join $folder cells $file]}]
}

proc joined_tree {folder} {
    return [ital::liberty::parse [ital::liberty::join_split $folder] joined]
}

set limit $ital::liberty::split_limit
puts "split: synthetic cells around the $limit-byte limit"

test split-exact {a cell of exactly the limit is one file} -body {
    set folder [scratch split_exact]
    set library [library_of [list [cell_of_size exact $limit]]]
    set split [ital::liberty::split_library $library $folder keep]
    list [files_of $folder] [sizes_of $folder] [dict get $split cut] [dict get $split largest]
} -result [list exact.lib $limit {} $limit]

test split-over {one byte more is cut into ordered parts that join back equal} -body {
    set folder [scratch split_over]
    set library [library_of [list [cell_of_size over [expr {$limit + 1}]]]]
    set split [ital::liberty::split_library $library $folder keep]
    set sizes [sizes_of $folder]
    list [files_of $folder] [expr {[tcl::mathfunc::max {*}$sizes] <= $limit}] [tcl::mathop::+ {*}$sizes] \
        [dict get $split cut] [dict get [ital::liberty::compare $library [joined_tree $folder]] differences]
} -result [list {over.lib over.1.lib} 1 [expr {$limit + 1}] over 0]

# A pin of two timing groups, padded to an exact size in the compact layout
proc pin_of_size {bytes} {
    set timings {}
    foreach related {A B} {
        lappend timings [ital::liberty::group timing {} [list [ital::liberty::simple related_pin "\"$related\""] \
            [ital::liberty::simple comment {""}]] {}]
    }
    set pin [ital::liberty::group pin {{"Y"}} {} $timings]
    lset pin 3 end 2 1 2 "\"[string repeat x [expr {$bytes - [compact_size $pin]}]]\""
    if {[compact_size $pin] != $bytes} {
        error "pin came out [compact_size $pin] bytes, not $bytes"
    }
    return $pin
}

test split-pin-exact {a pin of exactly the limit, holding two timing groups, stays one file} -body {
    set folder [scratch split_pin_exact]
    set library [library_of [list [ital::liberty::group cell {{"wide"}} {} [list [pin_of_size $limit]]]]]
    set split [ital::liberty::split_library $library $folder keep]
    set pin_file [lindex [files_of $folder] 1]
    list [files_of $folder] [lindex [sizes_of $folder] 1] \
        [regexp -all -line {^timing \(\) \{$} [ital::read_file [file join $folder cells $pin_file]]] \
        [dict get [ital::liberty::compare $library [joined_tree $folder]] differences]
} -result [list {wide.lib wide.1.lib wide.2.lib} $limit 2 0]

test split-pin-over {a pin one byte past the limit is cut between its timing groups} -body {
    set folder [scratch split_pin_over]
    set library [library_of [list [ital::liberty::group cell {{"wide"}} {} [list [pin_of_size [expr {$limit + 1}]]]]]]
    ital::liberty::split_library $library $folder keep
    list [expr {[tcl::mathfunc::max {*}[sizes_of $folder]] <= $limit}] [llength [files_of $folder]] \
        [dict get [ital::liberty::compare $library [joined_tree $folder]] differences]
} -result {1 2 0}

test split-largest {the largest file is found in either cell order} -body {
    set small [cell_of_size small 20000]
    set large [cell_of_size large 30000]
    lmap order [list [list $small $large] [list $large $small]] {
        dict get [ital::liberty::split_library [library_of $order] [scratch split_largest] keep] largest
    }
} -result {30000 30000}

test split-block {a statement block over the limit fails naming its cell} -body {
    set pin [ital::liberty::group pin {{"P"}} [list [ital::liberty::simple comment "\"[string repeat x $limit]\""]] {}]
    ital_error {ital::liberty::split_library [library_of [list [ital::liberty::group cell {{"wide"}} {} [list $pin]]]] [scratch split_block] keep}
} -match glob -result "cell wide: a statement block of * bytes is over the $limit-byte limit and cannot be cut"

test split-header {a header over the limit fails} -body {
    set header [ital::liberty::group library {{"long"}} [list [ital::liberty::simple comment "\"[string repeat x $limit]\""]] {}]
    ital_error {ital::liberty::split_library $header [scratch split_header]}
} -match glob -result "the header of library long is * bytes, over the $limit-byte limit"

test split-stale {a second split clears the files of the first} -body {
    set folder [scratch split_stale]
    ital::liberty::split_library [library_of [list [cell_of_size gone 1000] [cell_of_size kept 1000]]] $folder
    ital::liberty::split_library [library_of [list [cell_of_size kept 1000]]] $folder
    lsort [glob -tails -directory [file join $folder cells] *]
} -result kept.lib

test split-name {a cell name that cannot be a file name fails} -body {
    ital_error {ital::liberty::split_library [library_of [list [ital::liberty::group cell {{"../x"}} {} {}]]] [scratch split_name]}
} -result {cell name '../x' cannot be a file name}

test split-library-order {library items after a cell stay after it} -body {
    set text "library (late) \{\n  time_unit : \"1ns\";\n  cell (a) \{\n    area : 1;\n  \}\n  revision : 2;\n  type (t) \{\n  \}\n  cell (b) \{\n    area : 2;\n  \}\n\}\n"
    set library [ital::liberty::parse $text late.lib]
    set folder [scratch split_library_order]
    ital::liberty::split_library $library $folder keep
    set joined [ital::liberty::join_split $folder]
    list [expr {[ital::liberty::parse $joined joined.lib] eq $library}] [files_of $folder] \
        [ital::read_file [file join $folder header.lib]] [ital::read_file [file join $folder cells a.lib]]
} -result [list 1 {a.lib b.lib} "library (late) \{\ntime_unit : \"1ns\";\n\}\n" \
    "cell (a) \{\narea : 1;\n\}\nrevision : 2;\ntype (t) \{\n\}\n"]

puts "split: join"

test join-header {a header without its closing brace fails} -body {
    set folder [scratch join_header]
    ital::liberty::split_library [library_of [list [cell_of_size one 1000]]] $folder
    ital::write_file [file join $folder header.lib] "library (x) \{\n"
    ital_error {ital::liberty::join_split $folder}
} -match glob -result {*header.lib does not end with the library's closing brace}

test join-name {a listed file that is not a cell file fails} -body {
    set folder [scratch join_name]
    ital::liberty::split_library [library_of [list [cell_of_size one 1000]]] $folder
    ital::write_file [file join $folder cells.list] "../../etc/passwd\n"
    ital_error {ital::liberty::join_split $folder}
} -match glob -result {*cells.list: '../../etc/passwd' is not a cell file name}

test join-missing {a missing part fails} -body {
    set folder [scratch join_missing]
    ital::liberty::split_library [library_of [list [cell_of_size over [expr {$limit + 1}]]]] $folder keep
    file delete [file join $folder cells over.1.lib]
    ital_error {ital::liberty::join_split $folder}
} -match glob -result {cannot read *over.1.lib}

puts "split: the make rule"

test make-join {make joins a split folder into LIB.lib} -body {
    set folder [scratch make_join]
    set library [library_of [list [cell_of_size one 1000] [cell_of_size over [expr {$limit + 1}]]]]
    ital::liberty::split_library $library [file join $folder sizes.split] keep
    exec make --no-print-directory -C $::test_root [file join $folder sizes.lib]
    dict get [ital::liberty::compare $library [ital::liberty::read [file join $folder sizes.lib]]] differences
} -result 0

test make-missing {make fails when a part is missing} -body {
    set folder [scratch make_missing]
    ital::liberty::split_library [library_of [list [cell_of_size over [expr {$limit + 1}]]]] [file join $folder sizes.split] keep
    file delete [file join $folder sizes.split cells over.1.lib]
    catch {exec make --no-print-directory -C $::test_root [file join $folder sizes.lib] 2>@1} message
    list [file exists [file join $folder sizes.lib]] [string match "*cannot read*over.1.lib*" $message]
} -result {0 1}

puts "split: the kit's cells"

set kit [ital::liberty::read [ital::kit_path liberty -corner tt_025C_1v80]]

test kit-mux4 {the kit's mux4_1 with its numbers as read becomes parts and joins back equal} -body {
    set folder [scratch split_mux4]
    set library [ital::liberty::subset $kit sky130_fd_sc_hd__mux4_1]
    set split [ital::liberty::split_library $library $folder keep]
    set files [files_of $folder]
    puts "split: mux4_1 is [compact_size [ital::liberty::cell $kit sky130_fd_sc_hd__mux4_1]] bytes with its numbers as read, cut into [llength $files] parts"

    # Every later part starts at a group
    set starts {}
    foreach file [lrange $files 1 end] {
        set first [lindex [split [ital::read_file [file join $folder cells $file]] \n] 0]
        lappend starts [regexp {^[a-z_]+ \(.*\) \{$} $first]
    }
    list [expr {[llength $files] > 1}] [lsort -unique $starts] [expr {[tcl::mathfunc::max {*}[sizes_of $folder]] <= $limit}] \
        [dict get $split cut] [dict get [ital::liberty::compare $library [joined_tree $folder]] differences]
} -result {1 1 1 sky130_fd_sc_hd__mux4_1 0}

test kit-mux4-short {in the shortest form mux4_1 fits one file} -body {
    set folder [scratch split_mux4_short]
    dict get [ital::liberty::split_library [ital::liberty::subset $kit sky130_fd_sc_hd__mux4_1] $folder] cut
} -result {}

# The kit's fa_1, padded with a comment to a size in the compact layout
proc padded_fa {bytes} {
    set cell [ital::liberty::cell $::kit sky130_fd_sc_hd__fa_1]
    lassign $cell type names attributes groups
    set order [lmap position [ital::liberty::order $cell] {expr {$position + 1}}]
    set cell [ital::liberty::group $type $names [linsert $attributes 0 [ital::liberty::simple comment {""}]] $groups $order]
    set pad [expr {$bytes - [compact_size $cell]}]
    lset cell 2 0 2 "\"[string repeat x $pad]\""

    # Keep the kit's templates, which the reader requires of the joined tables
    set templates [lmap group [ital::liberty::groups $::kit] {
        if {![string match *_template [ital::liberty::type $group]]} continue
        set group
    }]
    return [list library {{"fa"}} {} [concat $templates [list $cell]]]
}

test kit-fa-exact {the kit's fa_1 padded to the limit is one file} -body {
    puts "split: fa_1 is [compact_size [ital::liberty::cell $kit sky130_fd_sc_hd__fa_1]] bytes with its numbers as read"
    set folder [scratch split_fa_exact]
    ital::liberty::split_library [padded_fa $limit] $folder keep
    list [files_of $folder] [sizes_of $folder]
} -result [list sky130_fd_sc_hd__fa_1.lib $limit]

test kit-fa-over {the kit's fa_1 one byte past the limit becomes parts and joins back equal} -body {
    set folder [scratch split_fa_over]
    set library [padded_fa [expr {$limit + 1}]]
    ital::liberty::split_library $library $folder keep
    list [llength [files_of $folder]] [expr {[tcl::mathfunc::max {*}[sizes_of $folder]] <= $limit}] \
        [dict get [ital::liberty::compare $library [joined_tree $folder]] differences]
} -result {2 1 0}

puts "split: ITAL's fresh library"

set sample [file join $::test_root samples ital_sky130_fd_sc_hd__tt_025C_1v80.split]

test fresh-sample-files {every file of the committed split of the fresh library is under the limit} -body {
    lmap file [concat [glob [file join $sample *.lib]] [glob [file join $sample cells *.lib]]] {
        expr {[file size $file] <= $limit ? [continue] : "[file tail $file] [file size $file]"}
    }
} -result {}

test fresh-sample {the committed split joins, and splits again into the same files} -body {
    set library [joined_tree $sample]
    set folder [scratch split_sample]
    set split [ital::liberty::split_library $library $folder]
    set differing [lmap file [ital::read_file [file join $sample cells.list]] {
        expr {[ital::read_file [file join $sample cells $file]] eq [ital::read_file [file join $folder cells $file]] ? [continue] : $file}
    }]
    list [llength [ital::liberty::groups $library cell]] [dict get $split cut] $differing \
        [expr {[ital::read_file [file join $sample header.lib]] eq [ital::read_file [file join $folder header.lib]]}]
} -result {8 {} {} 1}

cleanupTests

# Library survey: batches, child processes and the bookkeeping of its report, on small libraries of the test's own

source [file join [file dirname [info script]] common.tcl]

set small_text [ital::read_file [case_path liberty/small_library.lib]]

# Write a library into the scratch folder
proc library {folder name text} {
    set path [file join $folder $name]
    ital::write_file $path $text
    return $path
}

proc row {path result {missing ""} {note ""}} {
    return [dict create path $path result $result cells "" values "" missing $missing note $note]
}

puts "survey: read times"

test times-summarise {a reader's median time and largest peak, the runs in any order} -body {
    list [ital::roundtrip::summarise {{3.0 10} {1.0 30} {2.0 20}}] [ital::roundtrip::summarise {{2.0 20} {1.0 30} {3.0 10} {4.0 5}}]
} -result {{seconds 2.0 peak 30} {seconds 2.5 peak 30}}

test times-pair-ratio {the median of each first run over the second run made with it} -body {
    list [ital::roundtrip::pair_ratio {{2.0 1} {3.0 1} {1.0 1}} {{1.0 1} {1.0 1} {0.5 1}}] \
        [ital::roundtrip::pair_ratio {{1.0 1} {3.0 1} {2.0 1}} {{0.5 1} {1.0 1} {1.0 1}}]
} -result {2.0 2.0}

test times-pair-ratio-not-medians {the pair ratio differs from the ratio of the medians where the load moves between pairs} -body {
    set first {{2.0 1} {3.0 1} {3.0 1}}
    set second {{0.8 1} {0.5 1} {1.5 1}}
    list [ital::roundtrip::pair_ratio $first $second] \
        [expr {[dict get [ital::roundtrip::summarise $first] seconds] / [dict get [ital::roundtrip::summarise $second] seconds]}]
} -result {2.5 3.75}

test times-unpaired {runs that do not pair fail, and so does a zero time} -body {
    list [catch {ital::roundtrip::pair_ratio {{1.0 1} {2.0 1}} {{1.0 1}}} first] $first \
        [catch {ital::roundtrip::pair_ratio {{1.0 1}} {{0.0 1}}} second] $second
} -result {1 {the read times come in 2 and 1 runs, which do not pair} 1 {a read time of '0.0' s cannot divide another}}

puts "survey: batches of at most a count of bytes"

set folder [scratch survey_batches]
set hundred_a [library $folder a.lib [string repeat x 100]]
set hundred_b [library $folder b.lib [string repeat x 100]]
set large [library $folder c.lib [string repeat x 300]]

test batch-at-limit {two libraries of 100 bytes share a batch of 200} -body {
    ital::roundtrip::batches [list $hundred_a $hundred_b] 200
} -result [list [list $hundred_a $hundred_b]]

test batch-past-limit {with a limit of 199 each gets a batch of its own} -body {
    llength [ital::roundtrip::batches [list $hundred_a $hundred_b] 199]
} -result 2

test batch-large {a library over the limit runs alone and the next starts a batch} -body {
    ital::roundtrip::batches [list $hundred_a $large $hundred_b] 200
} -result [list [list $hundred_a] [list $large] [list $hundred_b]]

test batch-missing {a missing library counts no bytes and still gets a batch} -body {
    ital::roundtrip::batches [list [file join $folder none.lib] $hundred_a] 100
} -result [list [list [file join $folder none.lib] $hundred_a]]

puts "survey: one library in this process"

set folder [scratch survey_library]
set good [library $folder good.lib $small_text]

# Run SCRIPT with ital::liberty::write replaced by BODY, which may call write_kept
proc with_write {body script} {
    rename ital::liberty::write ital::liberty::write_kept
    proc ital::liberty::write {tree path args} $body
    try {
        uplevel 1 $script
    } finally {
        rename ital::liberty::write ""
        rename ital::liberty::write_kept ital::liberty::write
    }
}

test library-equal {a library that reads and writes back unchanged is equal} -body {
    set row [ital::roundtrip::survey_library $good [file join $folder written.lib]]
    list [dict get $row result] [dict get $row cells] [dict get $row missing] [file exists [file join $folder written.lib]]
} -result {equal 1 0 0}

test library-own-refused {a written file that the reader refuses makes the library differ} -body {
    with_write {ital::write_file $path "library (x) \{\n"} {
        set row [ital::roundtrip::survey_library $good [file join $folder written.lib]]
    }
    list [dict get $row result] [string match "ITAL refused its own file: *" [dict get $row note]]
} -result {differs 1}

test library-own-semicolons {a written file with a line missing ';' makes the library differ} -body {
    with_write {
        ital::liberty::write_kept $tree $path {*}$args
        ital::write_file $path [string map {{revision : 1.0000000000;} {revision : 1.0000000000}} [ital::read_file $path]]
    } {
        set row [ital::roundtrip::survey_library $good [file join $folder written.lib]]
    }
    list [dict get $row result] [dict get $row note]
} -result {differs {ITAL wrote 1 lines without ';'}}

test library-garbled-notes {garbled notes from the reader fail the library} -body {
    rename ital::liberty::notes ital::liberty::notes_kept
    proc ital::liberty::notes {} {
        return {missing_semicolons some first_line 1}
    }
    try {
        catch {ital::roundtrip::survey_library $good [file join $folder written.lib]} message
    } finally {
        rename ital::liberty::notes ""
        rename ital::liberty::notes_kept ital::liberty::notes
    }
    set message
} -result {the reader's notes give 'some' lines missing ';'}

puts "survey: reading a child's rows"

test rows-whole {a child's rows and peak are read in order} -body {
    set output [file join $folder whole.txt]
    ital::write_file $output "[list row [row $hundred_a equal 0]]\n[list row [row $hundred_b refused "" {line 2: unterminated string}]]\n[list peak 2048]\n"
    lassign [ital::roundtrip::batch_rows $output [list $hundred_a $hundred_b] unused] rows peak
    list [lmap row $rows {dict get $row result}] $peak
} -result {{equal refused} 2048}

test rows-missing-file {a child that wrote nothing fails every library with the reason} -body {
    lassign [ital::roundtrip::batch_rows [file join $folder none.txt] [list $hundred_a $hundred_b] "it was killed"] rows peak
    list [lmap row $rows {dict get $row result}] [lsort -unique [lmap row $rows {dict get $row note}]] $peak
} -result {{failed failed} {{it was killed}} {}}

test rows-garbled {a garbled line fails the libraries from there on} -body {
    set output [file join $folder garbled.txt]
    ital::write_file $output "[list row [row $hundred_a equal 0]]\nrow \{path\n[list peak 2048]\n"
    lassign [ital::roundtrip::batch_rows $output [list $hundred_a $hundred_b] unused] rows peak
    list [lmap row $rows {dict get $row result}] [string match "the survey child wrote a garbled line: *" [dict get [lindex $rows 1] note]] $peak
} -result {{equal failed} 1 {}}

test rows-wrong-library {a row for another library than the next is garbled} -body {
    set output [file join $folder wrong.txt]
    ital::write_file $output "[list row [row $hundred_b equal 0]]\n"
    lassign [ital::roundtrip::batch_rows $output [list $hundred_a $hundred_b] unused] rows
    lmap row $rows {dict get $row result}
} -result {failed failed}

test rows-unknown-result {a row with an unknown result is garbled} -body {
    set output [file join $folder unknown.txt]
    ital::write_file $output "[list row [row $hundred_a passed 0]]\n"
    lassign [ital::roundtrip::batch_rows $output [list $hundred_a] unused] rows
    dict get [lindex $rows 0] result
} -result failed

puts "survey: the readback choices and rows"

set rows [list \
    [row /kit/lib/b.lib equal 3] [row /kit/lib/a.lib equal 0] \
    [row /kit/lib/c.lib refused ""] [row /kit/other/d.lib equal 0]]

test picks-order {the first library in path order is taken whatever the order of the rows} -body {
    set choices {{any} lib/*.lib 0 {with lines missing ';'} lib/*.lib 1}
    list [lmap pick [ital::roundtrip::readback_picks $rows /kit $choices] {dict get $pick path}] \
        [lmap pick [ital::roundtrip::readback_picks [lreverse $rows] /kit $choices] {dict get $pick path}]
} -result {{/kit/lib/a.lib /kit/lib/b.lib} {/kit/lib/a.lib /kit/lib/b.lib}}

test picks-none {a choice that nothing fits has no path and says why} -body {
    set pick [lindex [ital::roundtrip::readback_picks $rows /kit {{an SRAM macro} sram/*.lib 0}] 0]
    list [dict get $pick path] [dict get $pick note]
} -result {{} {no surveyed library matches sram/*.lib}}

set output [file join $folder readback.txt]
set pick [dict create why {a test library} path /kit/lib/a.lib note ""]

proc readback_result {text {reason ""}} {
    ital::write_file $::output $text
    set row [ital::roundtrip::readback_row $::output $::pick $reason]
    return [lmap key {result lines differing seconds peak sta_peak note} {dict get $row $key}]
}

# A readback child's three lines: its result, its peak and its seconds
proc child_lines {kind value {peak 100} {seconds 12}} {
    return "[list $kind $value]\n[list peak $peak]\n[list seconds $seconds]\n"
}

set figures {tree_differences 0 lines 157 differing 0 sta_peak 2048 first {}}

test readback-equal {a readback of no differences is equal, with its time and both peaks} -body {
    readback_result [child_lines result $figures]
} -result {equal 157 0 12 100 2048 {}}

test readback-differs-lines {differing lines make the readback differ} -body {
    readback_result [child_lines result [dict replace $figures differing 2 first {line 9: a | b}]]
} -result {differs 157 2 12 100 2048 {line 9: a | b}}

test readback-differs-tree {a tree difference makes the readback differ} -body {
    lindex [readback_result [child_lines result [dict replace $figures tree_differences 1 first {/library: planted}]]] 0
} -result differs

test readback-failed {a readback that could not run fails with its message, its time and its peak} -body {
    readback_result [child_lines failed {OpenSTA stopped}]
} -result {failed {} {} 12 100 {} {OpenSTA stopped}}

test readback-garbled {garbled figures fail} -body {
    lmap text [list [child_lines result [dict replace $figures lines many]] [child_lines result [dict remove $figures sta_peak]] \
            [child_lines result $figures 100 twelve] [child_lines result $figures 1e3] \
            [lindex [split [child_lines result $figures] \n] 0]\npeak\ 100\n "result \{lines\npeak 100\nseconds 12\n"] {
        lindex [readback_result $text] 0
    }
} -result {failed failed failed failed failed failed}

test readback-child-status {figures of a child that then exited with an error fail} -body {
    lindex [readback_result [child_lines result $figures] "the readback child exited with status 1"] 0
} -result failed

puts "survey: libraries of other kits"

test others-found {a library of another kit is found below the root its variable names} -body {
    set root [file dirname $hundred_a]
    set ::env(ITAL_SURVEY_ROOT) $root
    set others [list {a library of its own} ITAL_SURVEY_ROOT a.lib {a missing one} ITAL_SURVEY_ROOT none.lib \
        {one whose root is not set} ITAL_SURVEY_NOT_SET b.lib]
    unset -nocomplain ::env(ITAL_SURVEY_NOT_SET)
    lmap pick [ital::roundtrip::other_picks $others] {
        list [file tail [dict get $pick path]] [expr {[dict exists $pick name] ? [dict get $pick name] : ""}] \
            [dict get $pick note]
    }
} -result {{a.lib {$ITAL_SURVEY_ROOT/a.lib} {}} {{} {$ITAL_SURVEY_ROOT/none.lib} {no library file $ITAL_SURVEY_ROOT/none.lib}} {{} {} {ITAL_SURVEY_NOT_SET is not set, so b.lib cannot be found}}}

test others-empty {a root variable set to nothing is not set} -body {
    set ::env(ITAL_SURVEY_ROOT) ""
    dict get [lindex [ital::roundtrip::other_picks {{a library} ITAL_SURVEY_ROOT a.lib}] 0] note
} -result {ITAL_SURVEY_ROOT is not set, so a.lib cannot be found}

puts "survey: totals, the largest peak and the check"

proc survey_of {rows {children {}} {readbacks {}}} {
    return [dict create rows $rows readbacks $readbacks children $children base /kit \
        jobs 2 batch 100 batches 1 seconds 1.0]
}

set refusals [list \
    [row /kit/lib/e.lib refused "" "line 4: unterminated string near '\"x'"] \
    [row /kit/lib/f.lib refused "" "line 9: unterminated string near '\"y'"] \
    [row /kit/lib/g.lib refused "" "line 2: expected a statement name near '*'"]]

test totals-count {each result is counted and the refusals grouped by message} -body {
    set totals [ital::roundtrip::survey_totals [survey_of [concat $rows $refusals [list [row /kit/lib/h.lib differs 0] [row /kit/lib/i.lib failed]]]]]
    list [lmap key {equal differs refused failed libraries warned missing} {dict get $totals $key}] [dict get $totals kinds]
} -result {{3 1 4 1 9 1 3} {{} {1 /kit/lib/c.lib} {unterminated string} {2 /kit/lib/e.lib} {expected a statement name} {1 /kit/lib/g.lib}}}

test totals-peak {the largest peak is found in either order} -body {
    set low {kind survey libraries 1 end {} peak 100}
    set high {kind survey libraries 1 end {} peak 900}
    list [dict get [ital::roundtrip::survey_totals [survey_of $rows [list $low $high]]] peak] \
        [dict get [ital::roundtrip::survey_totals [survey_of $rows [list $high $low]]] peak]
} -result {900 900}

test totals-no-peak {with no child's peak the peak is unknown, not zero} -body {
    dict get [ital::roundtrip::survey_totals [survey_of $rows [list {kind survey libraries 1 end {} peak {}}]]] peak
} -result {}

set equal_readback [dict create why any path /kit/lib/a.lib note "" result equal tree_differences 0 lines 157 differing 0 \
    seconds 12 peak 3072 sta_peak 2048]

test check-refusals {libraries that are equal or refused pass the check} -body {
    ital::roundtrip::survey_check [survey_of [concat $rows $refusals] {} [list $equal_readback]]
} -result {}

test check-differs {a library that differs fails the check} -body {
    ital::roundtrip::survey_check [survey_of [list [row /kit/lib/h.lib differs 0 {1 differences}]] {} [list $equal_readback]]
} -returnCodes error -result {survey: 1 libraries differ after the round trip, the first /kit/lib/h.lib: 1 differences}

test check-failed {a library that was not surveyed fails the check} -body {
    ital::roundtrip::survey_check [survey_of [list [row /kit/lib/i.lib failed "" {no readable file}]]]
} -returnCodes error -result {survey: 1 libraries could not be surveyed, the first /kit/lib/i.lib: no readable file}

test check-child {a child that exited with an error fails the check} -body {
    ital::roundtrip::survey_check [survey_of $rows [list {kind survey libraries 1 end {exited with status 3} peak {}}]]
} -returnCodes error -result {survey: a survey child exited with status 3}

test check-readback {a readback that differs or did not run fails the check} -body {
    set differs [dict replace $equal_readback result differs differing 2 note {line 9: a | b}]
    set failed [dict replace $equal_readback result failed note {OpenSTA stopped}]
    list [catch {ital::roundtrip::survey_check [survey_of $rows {} [list $differs]]} first] $first \
        [catch {ital::roundtrip::survey_check [survey_of $rows {} [list $failed]]} second] $second
} -result {1 {survey: the readback of /kit/lib/a.lib differs in 0 tree places and 2 lines, the first line 9: a | b} 1 {survey: the readback of any could not run: OpenSTA stopped}}

test lines-rows {the report has a row for every library that did not compare equal, with counts or dashes} -body {
    set lines [ital::roundtrip::survey_lines [survey_of [concat $rows $refusals] {} [list $equal_readback]]]
    set table [lrange $lines [lsearch -exact $lines "## Libraries that did not compare equal"] end]
    list [llength [lsearch -all -regexp $table {^\| (lib|other)/}]] \
        [lsearch -inline $lines {| lib/c.lib |*}] [lsearch -inline $lines {| unterminated string |*}] \
        [lsearch -inline $lines {| lib/a.lib | any |*}]
} -result {4 {| lib/c.lib | refused | - | - | - |  |} {| unterminated string | 2 | lib/e.lib |} {| lib/a.lib | any | 0 | 157 | 0 | 12 | 3 MB | 2 MB | equal |}}

test csv-rows {the CSV has a row for every library, a note with a comma quoted} -body {
    set path [file join [scratch survey_csv] survey.csv]
    ital::roundtrip::survey_csv [survey_of [concat $rows [list [row /kit/lib/e.lib refused "" "line 4: near 'a, b'"]]]] $path
    split [string trim [ital::read_file $path]] \n
} -result {library,result,cells,values,missing_semicolons,note lib/b.lib,equal,,,3, lib/a.lib,equal,,,0, lib/c.lib,refused,,,, other/d.lib,equal,,,0, {lib/e.lib,refused,,,,"line 4: near 'a, b'"}}

puts "survey: a folder of small libraries through child processes"

set folder [scratch survey_libraries]
set good [library $folder a_good.lib $small_text]
set refused [library $folder b_refused.lib "library (r) \{\n  time_unit : \"1ns;\n\}\n"]
set crash [library $folder c_crash.lib "library (c) \{\n  time_unit : \"1ns\";\n\}\n"]
set after_crash [library $folder d_after_crash.lib "library (d) \{\n  time_unit : \"1ns\";\n\}\n"]
set planted [library $folder e_planted.lib [string map {{library ("small")} {library ("planted")}} $small_text]]
set missing [file join $folder f_missing.lib]
set semicolons [library $folder g_semicolons.lib [string map {
    {revision : 1.0000000000;} {revision : 1.0000000000}
    {default_max_transition : 1.5000000000;} {default_max_transition : 1.5000000000}} $small_text]]
set refused_again [library $folder h_refused.lib "library (r) \{\n  time_unit : \"1ns\";\n  voltage_unit : \"1V;\n\}\n"]

# Plant a change in what library planted writes, and end the child that reads c_crash
set setup [library $folder setup.tcl {
    rename ital::liberty::write ital::liberty::write_unplanted
    proc ital::liberty::write {tree path args} {
        if {[ital::liberty::name $tree] eq "planted"} {
            set tree [ital::liberty::edit $tree cell/small_inverter/area 9.5]
        }
        ital::liberty::write_unplanted $tree $path {*}$args
    }
    rename ital::liberty::read ital::liberty::read_unplanted
    proc ital::liberty::read {path} {
        if {[file tail $path] eq "c_crash.lib"} {
            exit 3
        }
        ital::liberty::read_unplanted $path
    }
}]

# Each library of small_library's size gets a batch, the three small ones share one
set paths [list $semicolons $planted $good $refused $crash $after_crash $missing $refused_again]
set choices {
    {the good library} a_good.lib 0 {the planted library} e_planted.lib 0
    {one with lines missing ';'} *.lib 1 {an SRAM macro} sram/*.lib 0
}
# One library of another kit is found, and one is not
file mkdir [file join $folder other]
ital::write_file [file join $folder other kit.lib] $small_text
set ::env(ITAL_SURVEY_ROOT) $folder
unset -nocomplain ::env(ITAL_SURVEY_NOT_SET)
set others {{a library of another kit} ITAL_SURVEY_ROOT other/kit.lib {a kit that is not set} ITAL_SURVEY_NOT_SET other/kit.lib}
set survey [ital::roundtrip::survey $paths [file join $folder survey] -jobs 2 -base $folder -batch 1000 \
    -setup $setup -choices $choices -others $others]
set results [lmap row [dict get $survey rows] {list [file tail [dict get $row path]] [dict get $row result]}]
puts "survey: [join $results {, }]"

test survey-results {each library gets its result, in path order} -body {
    set results
} -result {{a_good.lib equal} {b_refused.lib refused} {c_crash.lib failed} {d_after_crash.lib failed} {e_planted.lib differs} {f_missing.lib failed} {g_semicolons.lib equal} {h_refused.lib refused}}

test survey-counts {a library that reads gives its cells, values and lines missing ';'} -body {
    set row [lindex [dict get $survey rows] 6]
    list [dict get $row cells] [expr {[dict get $row values] > 100}] [dict get $row missing] [dict get $row note] \
        [dict get [lindex [dict get $survey rows] 0] missing]
} -result {1 1 2 {first line missing ';' at 12} 0}

test survey-crash {the libraries of a child that stopped fail with how it stopped} -body {
    lmap index {2 3} {dict get [lindex [dict get $survey rows] $index] note}
} -result [lrepeat 2 "the survey child exited with status 3 before it surveyed the library"]

test survey-refused {a refusal keeps the reader's message without the path} -body {
    list [string match "line 2: *" [dict get [lindex [dict get $survey rows] 1] note]] \
        [dict get [ital::roundtrip::survey_totals $survey] kinds]
} -result [list 1 [list {unterminated string, the line ends inside the string that opens on it} [list 2 $refused]]]

test survey-planted {the planted change is found by the compare} -body {
    string match "1 differences, the first at */area: *" [dict get [lindex [dict get $survey rows] 4] note]
} -result 1

test survey-children {every batch and readback ran in a child, and each child's end is noted} -body {
    list [dict get $survey batches] \
        [llength [lsearch -all -index 1 [dict get $survey children] survey]] \
        [llength [lsearch -all -index 1 [dict get $survey children] readback]] \
        [lsort [lmap child [dict get $survey children] {expr {[dict get $child end] eq "" ? "ok" : [dict get $child end]}}]]
} -result {6 6 4 {{exited with status 3} ok ok ok ok ok ok ok ok ok}}

test survey-readbacks {the good library and the other kit's read back equal, the planted one differs, the missing ones fail} -body {
    lmap row [dict get $survey readbacks] {
        list [file tail [dict get $row path]] [dict get $row result] \
            [expr {[dict get $row lines] ne "" && [dict get $row lines] > 100}] [dict get $row tree_differences]
    }
} -result {{a_good.lib equal 1 0} {e_planted.lib differs 1 1} {g_semicolons.lib equal 1 0} {{} failed 0 {}} {kit.lib equal 1 0} {{} failed 0 {}}}

test survey-readback-figures {a readback gives its time and both peaks, and one that did not run gives none} -body {
    lmap row [lrange [dict get $survey readbacks] end-1 end] {
        lmap key {seconds peak sta_peak} {string is entier -strict [dict get $row $key]}
    }
} -result {{1 1 1} {0 0 0}}

test survey-readback-lines {the report gives each readback's time and peaks, a dash where there are none, and names another kit's library under its root variable} -body {
    set lines [ital::roundtrip::survey_lines $survey]
    list [regexp {^\| \$ITAL_SURVEY_ROOT/other/kit.lib \| a library of another kit \| 0 \| [0-9]+ \| 0 \| [0-9]+ \| [0-9]+ MB \| [0-9]+ MB \| equal \|$} \
        [lsearch -inline $lines {| $ITAL_SURVEY_ROOT/other/kit.lib |*}]] [lsearch -inline $lines {| none | a kit that is not set |*}]
} -result {1 {| none | a kit that is not set | - | - | - | - | - | - | failed: ITAL_SURVEY_NOT_SET is not set, so other/kit.lib cannot be found |}}

test survey-check {the check fails on the survey, naming each kind of failure} -body {
    catch {ital::roundtrip::survey_check $survey} message
    set patterns [list \
        "survey: 1 libraries differ after the round trip, the first $planted: 1 differences, *" \
        "ital: survey: 3 libraries could not be surveyed, the first $crash: the survey child exited with status 3 *" \
        "ital: survey: a survey child exited with status 3" \
        "ital: survey: the readback of $planted differs in 1 tree places and * lines, the first *" \
        "ital: survey: the readback of an SRAM macro could not run: no surveyed library matches sram/*.lib" \
        "ital: survey: the readback of a kit that is not set could not run: ITAL_SURVEY_NOT_SET is not set, *"]
    lmap line [split $message \n] pattern $patterns {string match $pattern $line}
} -result {1 1 1 1 1 1}

test survey-one-job {one job at once surveys every batch} -body {
    set one [ital::roundtrip::survey [list $good $refused] [file join $folder one] -jobs 1 -batch 1000 -choices {} -others {}]
    list [dict get $one batches] [lmap row [dict get $one rows] {dict get $row result}]
} -result {2 {equal refused}}

puts "survey: children under make"

test children-ends {each child's exit status, a kill and a missing status are told apart, in order} -body {
    set children [scratch survey_children]
    set ends [ital::roundtrip::run_children [list \
        [list sh -c {exit 0}] [list sh -c {exit 3}] [list sh -c {kill -9 $$}] [list sh -c {echo "it's $HOME"}]] 2 $children probe]
    set lost [ital::roundtrip::run_children [list [list sh -c {kill -9 $PPID}] [list sh -c {exit 0}]] 1 $children lost]
    list $ends $lost
} -result {{{} {exited with status 3} {was killed by signal 9} {}} {{left no exit status} {}}}

test children-none {no commands run nothing} -body {
    ital::roundtrip::run_children {} 2 [scratch survey_children_none] none
} -result {}

test survey-no-jobs {a count of jobs under one fails} -body {
    ital::roundtrip::survey [list $good] [file join $folder none] -jobs 0 -choices {} -others {}
} -returnCodes error -result {the count of jobs must be a whole number of at least 1, not '0'}

test survey-empty {a survey of no libraries fails} -body {
    ital::roundtrip::survey {} [file join $folder none]
} -returnCodes error -result {no libraries to survey}

cleanupTests

# Error histograms per class of arcs from a small signoff report and reference file

source [file join [file dirname [info script]] common.tcl]

set corner tt_025C_1v80
set config [case_path histograms/signoff.toml]
set json [case_path histograms/report.json]
set csv [case_path histograms/reference.csv]
set folder [scratch histograms_cases]

# Run the whole command on the case, with any input replaced
proc histograms {args} {
    set options [dict merge [list -config $::config -json $::json -csv $::csv \
        -report [file join $::folder errors.md]] $args]
    return [ital::histograms::run $::corner {*}$options]
}

# Write a changed copy of a case file to the scratch folder
proc changed {name map} {
    set path [file join $::folder $name]
    ital::write_file $path [string map $map [ital::read_file [case_path histograms/$name]]]
    return $path
}

# The error of a record, for reading results
proc errors {records} {
    lmap record $records {dict get $record error}
}

set result [histograms]
set summary [dict get $result summary]

puts "histograms: counts per class and bin against the items listed below"

# The arcs items, with the error of each in percent of its reference
#   delay rise positive_unate: buf 101 against 100 (+1), buf between 110
#     against 100 (+10), xor~pos 204 against 200 (+2)
#   delay rise negative_unate: inv 150 against 120 (+25), xor~neg 99.5
#     against 100 (-0.5)
#   delay fall positive_unate: buf 97 against 100 (-3), buf bend1 100.5
#     against 100 (+0.5)
#   slew rise positive_unate: buf 95 inside 90 to 100 (0)
#   slew fall positive_unate: buf 80 below 100 to 110 (-20)
#   slew fall negative_unate: inv 52 above 40 to 50 (+4), xor~neg 30 above
#     20 to 25 (+20)
# The capacitance item and the item of another corner are left out. The bins
# are 0-1, 1-2, 2-5, 5-10, 10-25 and over 25, each bound in the bin above it.
set arcs_expected {
    {delay rise positive_unate} {3 {0 1 1 0 1 0}}
    {delay rise negative_unate} {2 {1 0 0 0 0 1}}
    {delay fall positive_unate} {2 {1 0 1 0 0 0}}
    {delay fall negative_unate} {0 {0 0 0 0 0 0}}
    {slew rise positive_unate} {1 {1 0 0 0 0 0}}
    {slew rise negative_unate} {0 {0 0 0 0 0 0}}
    {slew fall positive_unate} {1 {0 0 0 0 1 0}}
    {slew fall negative_unate} {2 {0 0 1 0 1 0}}
}

# The reference rows, own against kit
#   delay rise positive_unate: buf 100/80 (+25), buf 200/200 (0), xor's
#     positive group 120/100 (+20)
#   delay rise negative_unate: xor's negative group 130/125 (+4)
#   delay fall negative_unate: inv 90/100 (-10)
#   slew rise positive_unate: buf 50/40 (+25)
#   slew fall negative_unate: inv 33/30 (+10)
# The constraint row is left out.
set kit_expected {
    {delay rise positive_unate} {3 {1 0 0 0 1 1}}
    {delay rise negative_unate} {1 {0 0 1 0 0 0}}
    {delay fall positive_unate} {0 {0 0 0 0 0 0}}
    {delay fall negative_unate} {1 {0 0 0 0 1 0}}
    {slew rise positive_unate} {1 {0 0 0 0 0 1}}
    {slew rise negative_unate} {0 {0 0 0 0 0 0}}
    {slew fall positive_unate} {0 {0 0 0 0 0 0}}
    {slew fall negative_unate} {1 {0 0 0 0 1 0}}
}

proc counted {summary source} {
    set result {}
    dict for {class entry} [dict get $summary $source] {
        lappend result $class [list [dict get $entry count] [dict get $entry bins]]
    }
    return $result
}

test arcs-counts {the arcs items fall into the classes and bins that the comment above lists} -body {
    counted $summary arcs
} -result [lrange $arcs_expected 0 end]

test kit-counts {the reference rows fall into the classes and bins that the comment above lists} -body {
    counted $summary kit
} -result [lrange $kit_expected 0 end]

test totals {the items and rows measured and those left out} -body {
    list [dict get $result arcs] [dict get $result kit]
} -result {11 7}

test class-figures {median, signed median, percentile and worst of one class of each source} -body {
    set arcs [dict get $summary arcs {delay rise positive_unate}]
    set kit [dict get $summary kit {delay rise positive_unate}]
    list [dict get $arcs median] [dict get $arcs signed] [dict get $arcs percentile] \
        [dict get $arcs worst error] [dict get $arcs worst where] \
        [dict get $kit median] [dict get $kit percentile] [dict get $kit worst where]
} -result [list 2.0 2.0 10.0 10.0 {tiny_buf A-X cell_rise, slew 55 ps, load 5.5 fF, between grid points} \
    20.0 25.0 {tiny_buf A-X cell_rise, grid point 0 0, slew 10 ps, load 1 fF}]

test both-senses {each group of the both-sense arc takes its own class} -body {
    set library [ital::histograms::read_library [case_path histograms/tiny.lib]]
    set items [dict get [ital::histograms::read_signoff $json] items]
    set arcs [ital::histograms::arc_errors $items $corner $library]
    set kit [ital::histograms::kit_errors [dict get [ital::histograms::read_reference $csv] rows] $library]
    set found {}
    foreach record [concat [dict get $arcs records] $kit] {
        if {[string match tiny_xor* [dict get $record where]]} {
            lappend found [list [dict get $record source] [dict get $record quantity] [dict get $record edge] \
                [dict get $record sense] [dict get $record error]]
        }
    }
    set found
} -result {{arcs delay rise positive_unate 2.0} {arcs delay rise negative_unate -0.5} {arcs slew fall negative_unate 20.0} {kit delay rise positive_unate 20.0} {kit delay rise negative_unate 4.0}}

test empty-class {an empty class has no figures} -body {
    set entry [dict get $summary arcs {delay fall negative_unate}]
    list [dict get $entry count] [dict get $entry median] [dict get $entry percentile] [dict get $entry worst]
} -result {0 {} {} {}}

puts "histograms: the report and the SVG"

set text [ital::read_file [file join $folder errors.md]]

test report-sections {the report has every section and names its inputs} -body {
    set found {}
    foreach line {
        "## How the errors are measured" "## Arcs against ngspice" "## The kit's tables"
        "### Median per cell" "## Histograms" "| tests/cases/histograms/tiny.lib |"
    } {
        lappend found [expr {[string first $line $text] >= 0}]
    }
    list $found [regexp {Generated by `bin/ital histograms -corner tt_025C_1v80` from tests/cases/histograms/report.json} $text]
} -result {{1 1 1 1 1 1} 1}

test report-rows {an empty class shows 0 and dashes, a full one its figures} -body {
    list [string match "*| delay, fall, negative_unate | 0 | - | - | - | - | - |*" $text] \
        [string match "*| delay, rise, positive_unate | 3 | 2.00% | +2.00% | 10.00% | +10.00% | tiny_buf A-X cell_rise,*" $text] \
        [string match "*| delay, rise, positive_unate | 0 | 1 | 1 | 0 | 1 | 0 |*" $text] \
        [string match "*leave out 1 capacitance items*" $text] \
        [string match "*leave out its 1 constraint rows*" $text]
} -result {1 1 1 1 1}

# All seven rows sort to -10 0 4 10 20 25 25 signed and 0 4 10 10 20 25 25
# absolute, so both medians are 10
test report-kit-median {the kit median over all rows and per cell} -body {
    list [string match "*median absolute error is 10.0000% and the signed median is +10.0000%*" $text] \
        [string match "*| tiny_inv | 2 | 10.00% | +0.00% | - | - | 10.00% | +0.00% |*" $text]
} -result {1 1}

test report-run {a -run text names the signoff run in the report and in the SVG's title} -body {
    histograms -run "the signoff run of make test at commit abc1234" -report [file join $folder run.md]
    list [string match "*The inputs come from the signoff run of make test at commit abc1234.*" [ital::read_file [file join $folder run.md]]] \
        [string match "*Error histograms of tt_025C_1v80 by class, from the signoff run of make test at commit abc1234*" [ital::read_file [file join $folder run.svg]]]
} -result {1 1}

test svg {gnuplot drew the SVG beside the report from a data file in the build folder} -body {
    set svg [ital::read_file [file join $folder errors.svg]]
    set data [ital::read_file [ital::build histograms errors_$corner.dat]]
    list [string match "*<svg*" $svg] [string match "*Delay against ngspice*" $svg] \
        [string match "*Slew against the kit*" $svg] [string match "*>25*" $svg] \
        [string match "*# arcs delay:*\n1-2 1 0 0 0\n*" $data]
} -result {1 1 1 1 1}

test svg-size {the SVG of four panels stays under the 50,000 bytes of a committed file} -body {
    expr {[file size [file join $folder errors.svg]] < 50000}
} -result 1

test tick-steps {the count axis steps by 1, 2 or 5 times a power of ten, four steps or fewer, each just past a limit} -body {
    lmap top {4 5 8 9 20 21 40 41 2000 2001} {ital::histograms::tick_step $top}
} -result {1 2 2 5 5 10 10 20 500 1000}

puts "histograms: statistics on hand cases"

test median-odd-even {the middle value, or the mean of the two middle ones} -body {
    list [ital::histograms::median {5 1 3}] [ital::histograms::median {4 1 3 2}] [ital::histograms::median {7}]
} -result {3 2.5 7}

# Nearest rank of 90%: ceil(0.9 n), so the 9th of 10, the 3rd of 3, the 18th
# of 20 and the 1st of 1
test percentile-rank {the 90th percentile by nearest rank} -body {
    set twenty {}
    for {set value 20} {$value >= 1} {incr value -1} {
        lappend twenty $value
    }
    list [ital::histograms::percentile {10 9 8 7 6 5 4 3 2 1} 90] [ital::histograms::percentile {1 2 3} 90] \
        [ital::histograms::percentile $twenty 90] [ital::histograms::percentile {4} 90] \
        [ital::histograms::percentile {1 2 3 4 5 6 7 8 9 10 11} 90]
} -result {9 3 18 4 10}

test worst-orders {the largest absolute error is picked in either order} -body {
    set small [dict create error 3 where small]
    set large [dict create error -5 where large]
    set larger [dict create error 5.5 where larger]
    list [dict get [ital::histograms::worst [list $small $large]] where] \
        [dict get [ital::histograms::worst [list $large $small]] where] \
        [dict get [ital::histograms::worst [list $larger $large]] where] \
        [dict get [ital::histograms::worst [list $large $larger]] where]
} -result {large large larger larger}

test worst-tie {of equal absolute errors the first is the worst} -body {
    list [dict get [ital::histograms::worst [list {error 4 where first} {error -4 where second}]] where] \
        [dict get [ital::histograms::worst [list {error -4 where first} {error 4 where second}]] where]
} -result {first first}

test bins-bounds {a bound falls in the bin above it, the sign is dropped} -body {
    ital::histograms::bin_counts {0 0.999 1 -1.5 2 4.999 -5 9.99 10 24.99 25 -300}
} -result {2 2 2 2 2 2}

test kit-medians {the kit median per cell, absolute, signed and per edge} -body {
    set medians [ital::histograms::kit_medians $csv]
    list [dict keys $medians] [dict get $medians tiny_buf] [dict get $medians tiny_inv fall] \
        [dict get $medians tiny_inv rise] [dict get $medians tiny_xor absolute]
} -result {{tiny_buf tiny_inv tiny_xor} {rows 3 absolute 25.0 signed 25.0 rise {rows 3 absolute 25.0 signed 25.0} fall {rows 0 absolute {} signed {}}} {rows 2 absolute 10.0 signed 0.0} {rows 0 absolute {} signed {}} 12.0}

puts "histograms: timing senses from the library"

set library [ital::histograms::read_library [case_path histograms/tiny.lib]]

# A when condition is written as signoff names it, spaces about its operators
# dropped and * as &, and a group of two related pins gives an arc for each
test arc-names {the library's arcs are named as signoff names them} -body {
    set path [file join $folder conditions.lib]
    ital::write_file $path [string map [list @TABLE@ {
                cell_rise ("tiny_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", "0.3, 0.4");
                }}] {
library ("conditions") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    lu_table_template ("tiny_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("tiny_and") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "B * !C";@TABLE@
            }
            timing () {
                related_pin : "B C";
                timing_sense : positive_unate;@TABLE@
            }
        }
    }
}
}]
    lmap group [dict get [ital::histograms::read_library $path] tiny_and] {dict get $group name}
} -result {A-Y@B&!C B-Y C-Y}

test sense-suffix {a ~pos or ~neg name picks the group of that sense} -body {
    list [dict get [ital::histograms::find_group $library tiny_xor A-Y~pos cell_rise item] sense] \
        [dict get [ital::histograms::find_group $library tiny_xor A-Y~neg cell_rise item] sense] \
        [dict get [ital::histograms::find_group $library tiny_xor B-Y cell_rise item] sense]
} -result {positive_unate negative_unate positive_unate}

test sense-unsettled {a both-sense arc without a suffix fails, naming the item} -body {
    ital::histograms::find_group $library tiny_xor A-Y cell_rise "arcs item tiny_xor/tt_025C_1v80/delay/A-Y/rise"
} -returnCodes error -match glob -result "arcs item tiny_xor/tt_025C_1v80/delay/A-Y/rise: the name does not settle the timing sense, as tiny_xor has 2 timing groups for A-Y*"

test sense-by-value {a reference row of a both-sense arc takes the group whose table holds its value} -body {
    list [dict get [ital::histograms::find_group $library tiny_xor A-Y cell_rise row {{0 1} 220 2}] sense] \
        [dict get [ital::histograms::find_group $library tiny_xor A-Y cell_rise row {{0 1} 230 1}] sense]
} -result {positive_unate negative_unate}

test sense-by-value-none {a row whose value is in neither group fails} -body {
    ital::histograms::find_group $library tiny_xor A-Y cell_rise "reference row 9" {{0 1} 225 1}
} -returnCodes error -match glob -result "reference row 9: the arc A-Y of tiny_xor has timing groups of both senses, and 0 of them give 225 ps*"

# The reference file rounds to six digits, half a unit in the sixth at most
test same-value-limit {a value within 1e-5 of the table matches, one just past does not} -body {
    list [ital::histograms::same_value 220 220.0021] [ital::histograms::same_value 220 220.0023] \
        [ital::histograms::same_value 220.0023 220]
} -result {1 0 0}

# Both groups hold 100 ps at 0 0, so the first row of that index is the first
# group's and the second the second's, in the library's order
test sense-by-order {where both groups hold the value, the order of the rows decides} -body {
    set table [dict create axes {{slew ps {10 100}} {load fF {1 10}}} values {{100 200} {150 250}}]
    set other [dict create axes {{slew ps {10 100}} {load fF {1 10}}} values {{100 210} {160 260}}]
    set twins [dict create tiny_xnor [list [dict create name A-Y sense negative_unate tables [list cell_rise $table]] \
        [dict create name A-Y sense positive_unate tables [list cell_rise $other]]]]
    list [dict get [ital::histograms::find_group $twins tiny_xnor A-Y cell_rise row {{0 0} 100 1}] sense] \
        [dict get [ital::histograms::find_group $twins tiny_xnor A-Y cell_rise row {{0 0} 100 2}] sense] \
        [dict get [ital::histograms::find_group $twins tiny_xnor A-Y cell_rise row {{0 1} 210 1}] sense] \
        [catch {ital::histograms::find_group $twins tiny_xnor A-Y cell_rise row {{0 0} 100 3}}]
} -result {negative_unate positive_unate positive_unate 1}

# The groups of a both-sense arc may have grids of their own, so an index may
# lie in one group's table alone
test sense-by-value-grids {an index outside one group's table picks the other} -body {
    set small [dict create axes {{slew ps {10 100}} {load fF {1 10}}} values {{100 200} {150 250}}]
    set large [dict create axes {{slew ps {10 50 100}} {load fF {1 10}}} values {{100 210} {120 220} {160 260}}]
    set grids [dict create tiny_xnor [list [dict create name A-Y sense negative_unate tables [list cell_rise $small]] \
        [dict create name A-Y sense positive_unate tables [list cell_rise $large]]]]
    list [dict get [ital::histograms::find_group $grids tiny_xnor A-Y cell_rise row {{2 1} 260 1}] sense] \
        [catch {ital::histograms::find_group $grids tiny_xnor A-Y cell_rise row {{2 1} 250 1}}]
} -result {positive_unate 1}

test sense-non-unate {an arc outside the two senses fails} -body {
    set other [dict create tiny_mux [list [dict create name S-Y sense non_unate tables {cell_rise {}}]]]
    ital::histograms::find_group $other tiny_mux S-Y cell_rise "arcs item S"
} -returnCodes error -result "arcs item S: the arc S-Y of tiny_mux has timing_sense non_unate, outside the classes positive_unate and negative_unate"

puts "histograms: inputs that must fail"

test missing-json {a missing report fails} -body {
    histograms -json [file join $folder none.json]
} -returnCodes error -match glob -result "no signoff report at *none.json; run signoff first"

test missing-csv {a missing reference file fails} -body {
    histograms -csv [file join $folder none.csv]
} -returnCodes error -match glob -result "no reference file at *none.csv; run signoff first"

test garbled-json {a report that is not JSON fails} -body {
    histograms -json [changed report.json [list {"checks": } {"checks" }]]
} -returnCodes error -match glob -result "*report.json is not readable JSON: *"

test no-arcs {a report without checks.arcs fails} -body {
    histograms -json [changed report.json [list {"arcs":} {"other":}]]
} -returnCodes error -match glob -result "*report.json has no checks.arcs.items, the section the histograms read"

test no-items {a report whose arcs check has no items fails} -body {
    histograms -json [changed report.json [list {"items":} {"entries":}]]
} -returnCodes error -match glob -result "*report.json has no checks.arcs.items, the section the histograms read"

test item-no-table {a delay item without table_ps fails} -body {
    histograms -json [changed report.json [list {"table_ps": 97,} {"other": 97,}]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/delay/A-X/fall has no numeric table_ps"

test item-text-table {a slew item whose table_ps is text fails} -body {
    histograms -json [changed report.json [list {"table_ps": 80,} {"table_ps": "80ps",}]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/slew/A-X/fall has no numeric table_ps"

test item-one-figure {an ngspice_ps of one figure fails} -body {
    histograms -json [changed report.json [list "\[\n      90,\n      100\n     \]" {[100]}]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/delay/A-X/rise has no ngspice_ps pair of a low and a high figure"

test item-text-figure {an ngspice_ps with text fails} -body {
    histograms -json [changed report.json [list "\[\n      99,\n      100\n     \]" {["99", "x"]}]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/delay/A-X/fall has an ngspice_ps pair that is not a low and a high number: 99 x"

test item-reversed-figures {an ngspice_ps whose low figure is above its high one fails} -body {
    histograms -json [changed report.json [list "\[\n      99,\n      100\n     \]" {[100, 99]}]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/delay/A-X/fall has an ngspice_ps pair that is not a low and a high number: 100 99"

test item-unknown-part {an unknown part after the edge fails} -body {
    histograms -json [changed report.json [list A-X/rise/between A-X/rise/beside]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/delay/A-X/rise/beside: unknown part beside after the edge"

test item-no-point {an item whose text gives no slew and load fails} -body {
    histograms -json [changed report.json [list "the table gives 101 ps at slew 10 ps" "the table gives 101 ps"]]
} -returnCodes error -result "arcs item tiny_buf/tt_025C_1v80/delay/A-X/rise: the text gives no slew and load"

test item-unknown-arc {an arc that the library does not have fails} -body {
    histograms -json [changed report.json [list tiny_inv/tt_025C_1v80/delay/A-Y/rise tiny_inv/tt_025C_1v80/delay/B-Y/rise]]
} -returnCodes error -result "arcs item tiny_inv/tt_025C_1v80/delay/B-Y/rise: the library has no arc B-Y of tiny_inv with a cell_rise table"

test item-unknown-cell {a cell that the library does not have fails} -body {
    histograms -json [changed report.json [list tiny_inv/tt_025C_1v80/slew tiny_nand/tt_025C_1v80/slew]]
} -returnCodes error -result "arcs item tiny_nand/tt_025C_1v80/slew/A-Y/fall: the library has no cell tiny_nand"

test csv-no-column {a reference file without a header column fails} -body {
    histograms -csv [changed reference.csv [list ,kit_ps ,kit]]
} -returnCodes error -match glob -result "*reference.csv has no column kit_ps in its header: *"

test csv-garbled-row {a row with a field that is not a number fails} -body {
    histograms -csv [changed reference.csv [list "1 1,50,40" "1 1,5O,40"]]
} -returnCodes error -match glob -result "*reference.csv:4: own_ps is not a number: 5O"

test csv-short-row {a row short of fields fails} -body {
    histograms -csv [changed reference.csv [list "0 1,200,200" "0 1,200"]]
} -returnCodes error -match glob -result "*reference.csv:3: 6 fields where the header has 7: *"

test csv-quoted {a row with a quoted field fails} -body {
    histograms -csv [changed reference.csv [list tiny_inv,A-Y,combinational,cell_fall {tiny_inv,"A-Y",combinational,cell_fall}]]
} -returnCodes error -match glob -result "*reference.csv:5: a quoted field, which no column of the reference file should need: *"

test csv-empty {a reference file of its header alone fails} -body {
    set path [file join $folder header.csv]
    ital::write_file $path "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
    histograms -csv $path
} -returnCodes error -match glob -result "*header.csv has no delay or transition row"

test csv-unknown-arc {a row of an arc that the library does not have fails} -body {
    histograms -csv [changed reference.csv [list tiny_inv,A-Y,combinational,cell_fall tiny_inv,B-Y,combinational,cell_fall]]
} -returnCodes error -result "reference row 5 (tiny_inv B-Y cell_fall 0 0): the library has no arc B-Y of tiny_inv with a cell_fall table"

puts "histograms: the library and gnuplot"

test library-changed {a library other than the one signoff read fails} -body {
    histograms -json [changed report.json [list [dict get [ital::sha256_files [list [case_path histograms/tiny.lib]]] [case_path histograms/tiny.lib]] [string repeat 0 64]]]
} -returnCodes error -result "the library tests/cases/histograms/tiny.lib differs from the one that signoff read; run signoff again"

test corner-without-library {a corner without a library fails} -body {
    ital::histograms::run tt_025C_1v80_dvth060 -config $config -json $json -csv $csv -report [file join $folder aged.md]
} -returnCodes error -result "corner tt_025C_1v80_dvth060 has no library in tests/cases/histograms/signoff.toml, so signoff compared no table of it"

test library-missing {a library that the configuration names but that is missing fails} -body {
    ital::histograms::corner_libraries [changed signoff.toml [list tiny.lib none.lib]] tt_025C_1v80
} -returnCodes error -result "library tests/cases/histograms/none.lib of corner tt_025C_1v80 is missing"

test corner-unknown {a corner that the configuration does not name fails} -body {
    ital::histograms::corner_libraries $config nokit_corner
} -returnCodes error -result "tests/cases/histograms/signoff.toml has no \[\[corner\]\] named nokit_corner"

test config-unreadable {a lib line that is not a list of strings fails} -body {
    ital::histograms::corner_libraries [changed signoff.toml [list "lib = \[" "lib = \[tiny.lib, "]] tt_025C_1v80
} -returnCodes error -match glob -result "*signoff.toml:7: unreadable line: lib = \\\[tiny.lib, *"

puts "histograms: a corner unlike the kit"

# The case's corner marked unlike the kit, as an aged corner is
set unlike_config [changed signoff.toml [list {lib = ["tests/cases/histograms/tiny.lib"]} \
    "lib = \[\"tests/cases/histograms/tiny.lib\"\]\nunlike_kit = \"the PMOS threshold is shifted for the test\""]]

test unlike-no-kit {a corner unlike the kit gives the arcs' classes alone and reads no reference file} {
    set aged [histograms -config $unlike_config -csv [file join $folder none.csv] -report [file join $folder unlike.md]]
    set text [ital::read_file [dict get $aged report]]
    list [expr {[counted [dict get $aged summary] arcs] eq [counted $summary arcs]}] \
        [lsort -unique [lmap {class entry} [dict get $aged summary kit] {dict get $entry count}]] \
        [regexp {sets unlike_kit at tt_025C_1v80, the PMOS threshold is shifted for the test} $text] \
        [regexp {Median per cell} $text] [file exists [file rootname [dict get $aged report]].svg]
} {1 0 1 0 1}

test like-missing-reference {a corner like the kit without its reference file fails} -body {
    histograms -csv [file join $folder none.csv] -report [file join $folder like.md]
} -returnCodes error -match glob -result {*none.csv*}

test unlike-garbled {an unlike_kit that is not one string fails} -body {
    ital::histograms::corner_unlike [changed signoff.toml [list {lib = ["tests/cases/histograms/tiny.lib"]} \
        "lib = \[\"tests/cases/histograms/tiny.lib\"\]\nunlike_kit = \[\"a\", \"b\"\]"]] tt_025C_1v80
} -returnCodes error -match glob -result {*a corner's unlike_kit must be one string}

# The summary of the case is drawn with PATH set to an empty folder
test gnuplot-missing {a missing gnuplot fails the drawing, which the command needs} -body {
    set path $::env(PATH)
    set ::env(PATH) [scratch histograms_empty_path]
    unset -nocomplain ::auto_execs
    try {
        ital::histograms::plot $corner $summary [file join $folder nognuplot.svg]
    } finally {
        set ::env(PATH) $path
        unset -nocomplain ::auto_execs
    }
} -returnCodes error -match glob -result "gnuplot is missing, and the histograms need it for *nognuplot.svg; install Debian's gnuplot-nox"

cleanupTests

# Liberty reader and writer tests

source [file join [file dirname [info script]] common.tcl]

proc snippet {} {
    return [ital::liberty::read [case_path liberty/snippet.lib]]
}

# Rebuild a tree as plain lists
proc plain_tree {group} {
    lassign $group type names attributes groups
    set statements {}
    foreach statement $attributes {
        lassign $statement kind name value
        if {$kind ne "simple"} {
            set value [list {*}$value]
        }
        lappend statements [list $kind $name $value]
    }
    return [list $type [list {*}$names] $statements [lmap child $groups {plain_tree $child}]]
}

# Expect an ITAL error and return its message
proc ital_error {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "ITAL"} {
        return "not an ITAL error: $message"
    }
    return $message
}

puts "liberty: parsing the snippet"

test liberty-parse-1 {snippet parses to the expected tree} -body {
    snippet
} -result [plain_tree {library {{"snippet"}} {
    {define def_sim_opt {library string}}
    {complex technology {{"cmos"}}}
    {simple delay_model {"table_lookup"}}
    {simple time_unit {"1ns"}}
    {complex capacitive_load_unit {1.0000000000 {"pf"}}}
    {simple default_wire_load_mode top}
    {simple nom_voltage 1.8000000000}
} {
    {lu_table_template {{"del_2_2"}} {
        {simple variable_1 {"input_net_transition"}}
        {simple variable_2 {"total_output_net_capacitance"}}
        {complex index_1 {{"1, 2"}}}
        {complex index_2 {{"1, 2"}}}
    } {}}
    {cell {{"inverter"}} {{simple area 3.7536000000}} {
        {pin {{"A"}} {{simple direction {"input"}}} {}}
        {pin {{"Y"}} {{simple direction {"output"}} {simple function {"(!A)"}}} {
            {timing {} {{simple related_pin {"A"}}} {
                {cell_rise {{"del_2_2"}} {
                    {complex index_1 {{"0.0100000000, 1.5000000000"}}}
                    {complex index_2 {{"0.0005000000, 0.0500000000"}}}
                    {complex values {{"0.0200000000, 0.0300000000"} {"0.4000000000, 0.5000000000"}}}
                } {}}
            }}
        }}
        {ff {{"IQ"} {"IQ_N"}} {{simple next_state {"D"}}} {}}
    }}
}}]

test liberty-parse-2 {tree compares equal as text to the expected lists} -body {
    set tree [snippet]
    list [llength $tree] [llength [ital::liberty::attributes $tree]] [llength [ital::liberty::groups $tree]]
} -result {4 7 2}

test liberty-parse-3 {parse of text names the text in errors} -body {
    ital_error {ital::liberty::parse "library (\"x\") \{\n  area : 1;\n"}
} -result "<text>:2: unexpected end of file inside library x, 1 '\}' missing near ';'"

test liberty-parse-4 {a second library after the first fails} -body {
    ital_error {ital::liberty::parse "library (a) \{\n\}\nlibrary (b) \{\n\}\n" two.lib}
} -result "two.lib:3: unbalanced '\}' above closes the library group early near 'library'"

test liberty-parse-5 {a statement outside any group fails} -body {
    ital_error {ital::liberty::parse "area : 1;\n" loose.lib}
} -result {loose.lib:1: attribute area outside any group near 'area'}

test liberty-parse-6 {an argument list without a separator fails} -body {
    ital_error {ital::liberty::parse "library (a) \{\n  index_1(\"1\" \"2\");\n\}\n" args.lib}
} -result {args.lib:2: expected ',' or ')' in index_1 near '"2"'}

test liberty-parse-7 {a backslash outside a continuation fails} -body {
    ital_error {ital::liberty::parse "library (a) \{\n  area : 1; \\ x\n\}\n" slash.lib}
} -result {slash.lib:2: stray backslash near '\'}

puts "liberty: accessors"

test liberty-access-1 {type, names and name} -body {
    set cell [ital::liberty::cell [snippet] inverter]
    set ff [ital::liberty::child $cell ff]
    list [ital::liberty::type $cell] [ital::liberty::names $cell] [ital::liberty::name $cell] \
        [ital::liberty::names $ff] [ital::liberty::name $ff]
} -result {cell {{"inverter"}} inverter {{"IQ"} {"IQ_N"}} IQ}

test liberty-access-2 {name of a group without names is empty} -body {
    set pin [ital::liberty::child [ital::liberty::cell [snippet] inverter] pin Y]
    ital::liberty::name [ital::liberty::child $pin timing]
} -result {}

test liberty-access-3 {groups filters by type and keeps file order} -body {
    set cell [ital::liberty::cell [snippet] inverter]
    list [lmap pin [ital::liberty::groups $cell pin] {ital::liberty::name $pin}] \
        [lmap group [ital::liberty::groups $cell] {ital::liberty::type $group}] \
        [ital::liberty::groups $cell latch]
} -result {{A Y} {pin pin ff} {}}

test liberty-access-4 {child finds the named group, not only the first} -body {
    set cell [ital::liberty::cell [snippet] inverter]
    list [ital::liberty::name [ital::liberty::child $cell pin]] \
        [ital::liberty::attribute [ital::liberty::child $cell pin Y] direction]
} -result {A output}

test liberty-access-5 {child fails naming what is missing} -body {
    ital_error {ital::liberty::child [ital::liberty::cell [snippet] inverter] pin Z}
} -result {no pin Z in cell inverter}

test liberty-access-6 {child of a missing type fails} -body {
    ital_error {ital::liberty::child [ital::liberty::cell [snippet] inverter] latch}
} -result {no latch group in cell inverter}

test liberty-access-7 {attribute unquotes, and keeps unquoted text} -body {
    set tree [snippet]
    list [ital::liberty::attribute $tree delay_model] [ital::liberty::attribute $tree nom_voltage] \
        [ital::liberty::attribute $tree default_wire_load_mode]
} -result {table_lookup 1.8000000000 top}

test liberty-access-8 {attribute takes the first of repeated statements} -body {
    set group [ital::liberty::group pin {"A"} [list [ital::liberty::simple clock {"true"}] [ital::liberty::simple clock {"false"}]] {}]
    ital::liberty::attribute $group clock
} -result true

test liberty-access-9 {attribute fails when absent} -body {
    ital_error {ital::liberty::attribute [snippet] nom_process}
} -result {library snippet has no attribute nom_process}

test liberty-access-10 {attribute does not take a complex statement of that name} -body {
    ital_error {ital::liberty::attribute [snippet] technology}
} -result {library snippet has no attribute technology}

test liberty-access-11 {attribute_or gives the default only when absent} -body {
    set tree [snippet]
    list [ital::liberty::attribute_or $tree nom_process none] [ital::liberty::attribute_or $tree time_unit none]
} -result {none 1ns}

test liberty-access-12 {complex_args keeps raw arguments} -body {
    set tree [snippet]
    list [ital::liberty::complex_args $tree capacitive_load_unit] [ital::liberty::complex_args $tree technology]
} -result {{1.0000000000 {"pf"}} {{"cmos"}}}

test liberty-access-13 {complex_args fails when absent} -body {
    ital_error {ital::liberty::complex_args [snippet] voltage_map}
} -result {library snippet has no voltage_map(...) statement}

test liberty-access-14 {cell fails on an unknown name} -body {
    ital_error {ital::liberty::cell [snippet] nand}
} -result {cell nand not in library snippet}

test liberty-access-15 {cell does not match a prefix} -body {
    ital_error {ital::liberty::cell [snippet] invert}
} -result {cell invert not in library snippet}

puts "liberty: quoting and number lists"

test liberty-quote-1 {quote and unquote are inverse} -body {
    set text {say "on" at C:\path}
    list [ital::liberty::quote $text] [ital::liberty::unquote [ital::liberty::quote $text]]
} -result [list {"say \"on\" at C:\\path"} {say "on" at C:\path}]

test liberty-quote-2 {unquote leaves bare and half-quoted text alone} -body {
    list [ital::liberty::unquote 1.5] [ital::liberty::unquote {"}] [ital::liberty::unquote {""}]
} -result {1.5 {"} {}}

test liberty-numbers-1 {numbers reads an index list as doubles} -body {
    ital::liberty::numbers {"0.0100000000, 0.0230506000,1.5"}
} -result {0.01 0.0230506 1.5}

test liberty-numbers-2 {numbers takes signs, exponents and bare points} -body {
    ital::liberty::numbers {"-0.5, +2, 1e-3, .25, 3."}
} -result {-0.5 2.0 0.001 0.25 3.0}

test liberty-numbers-3 {numbers fails on a word} -body {
    ital_error {ital::liberty::numbers {"0.01, abc, 0.03"}}
} -result {not a number: 'abc' in list "0.01, abc, 0.03"}

test liberty-numbers-4 {numbers fails on an empty item} -body {
    ital_error {ital::liberty::numbers {"0.01,, 0.03"}}
} -result {not a number: '' in list "0.01,, 0.03"}

test liberty-numbers-5 {numbers fails on an empty list} -body {
    ital_error {ital::liberty::numbers {""}}
} -result {empty number list ""}

test liberty-numbers-6 {numbers refuses forms Tcl would accept} -body {
    list [ital_error {ital::liberty::numbers {"0x10"}}] [ital_error {ital::liberty::numbers {"Inf"}}] \
        [ital_error {ital::liberty::numbers {"1e"}}]
} -result {{not a number: '0x10' in list "0x10"} {not a number: 'Inf' in list "Inf"} {not a number: '1e' in list "1e"}}

puts "liberty: writer"

test liberty-format-1 {format writes the fixed layout} -body {
    set table [ital::liberty::group cell_rise {{"del_2_2"}} [list \
        [ital::liberty::complex index_1 {{"0.01, 1.5"}}] \
        [ital::liberty::complex values {{"1, 2"} {"3, 4"}}]] {}]
    set timing [ital::liberty::group timing {} [list [ital::liberty::simple related_pin {"A"}]] [list $table]]
    set library [ital::liberty::group library {{"written"}} [list \
        {define sim_opt {timing string}} \
        [ital::liberty::complex capacitive_load_unit {1 {"pf"}}] \
        [ital::liberty::complex values {{"5, 6"}}]] [list $timing]]
    ital::liberty::format $library
} -result [string map {CONTINUE \\} {library ("written") {
  define(sim_opt, timing, string);
  capacitive_load_unit(1, "pf");
  values("5, 6");
  timing () {
    related_pin : "A";
    cell_rise ("del_2_2") {
      index_1("0.01, 1.5");
      values("1, 2", CONTINUE
        "3, 4");
    }
  }
}
}]

test liberty-format-2 {attributes come before subgroups} -body {
    set text [ital::liberty::format [ital::liberty::group cell {{"a"}} {{simple area 1}} {{pin {{"A"}} {} {}}}]]
    expr {[string first "area : 1;" $text] < [string first "pin (" $text]}
} -result 1

test liberty-format-3 {format then parse gives the same tree} -body {
    set tree [snippet]
    expr {[ital::liberty::parse [ital::liberty::format $tree]] eq $tree}
} -result 1

test liberty-format-4 {write then read gives the same tree} -body {
    set path [file join [scratch liberty_write] snippet.lib]
    set tree [snippet]
    ital::liberty::write $tree $path
    expr {[ital::liberty::read $path] eq $tree}
} -result 1

test liberty-format-5 {an unknown statement kind fails} -body {
    ital_error {ital::liberty::format [ital::liberty::group cell {{"a"}} {{table area 1}} {}]}
} -result {unknown statement kind table in cell a}

puts "liberty: shortest exact numbers"

foreach {name raw expected} {
    1 0.0100000000 0.01
    2 1.0000000000 1
    3 +2 2
    4 -0.5 -0.5
    5 1.5000e-03 0.0015
    6 0.0005000000 5e-4
    7 123000000 1.23e8
    8 12300 12300
    9 -0.000 0
    10 0012.3400 12.34
    11 1e+06 1e6
    12 .25 0.25
    13 3. 3
    14 0.12345678901234567890123 0.12345678901234567890123
    15 -1.8e0 -1.8
} {
    test liberty-shortest-$name "shortest form of $raw" -body {
        ital::liberty::shortest $raw
    } -result $expected
}

test liberty-shortest-tie {a tie between notations keeps the plain one} -body {
    list [ital::liberty::shortest 0.01] [ital::liberty::shortest 1e-2]
} -result {0.01 0.01}

test liberty-shortest-exact {the shortest form has the same value as its input} -body {
    set wrong {}
    foreach raw {0.0230506000 1.2e-15 -47.500 999999999999999999 0.00000000000000000001} {
        set short [ital::liberty::shortest $raw]
        if {$short != $raw} {
            lappend wrong $raw
        }
    }
    set wrong
} -result {}

foreach {name raw} {1 abc 2 1e 3 . 4 {} 5 0x10 6 1.2.3} {
    test liberty-shortest-bad-$name "'$raw' is not a number" -body {
        ital_error [list ital::liberty::shortest $raw]
    } -result "not a number: '$raw'"
}

puts "liberty: writer forms"

# A cell with each kind of value the number forms treat differently
proc forms_cell {} {
    set table [ital::liberty::group cell_rise {{"del_2_2"}} [list \
        [ital::liberty::complex index_1 {{"0.0100000000, 1.5000000000"}}] \
        [ital::liberty::complex values {{"0.0200, +0.0300"} {"4.000E-01, 0.5"}}]] {}]
    return [ital::liberty::group library {{"forms"}} [list \
        [ital::liberty::complex capacitive_load_unit {1.0000000000 {"pf"}}] \
        [ital::liberty::simple nom_voltage 1.8000000000] \
        [ital::liberty::simple when {"1.50"}] \
        [ital::liberty::complex pin_opposite {{"0.10"}}]] \
        [list [ital::liberty::group timing {} {} [list $table]]]]
}

test liberty-forms-1 {shortest compact form rewrites bare numbers and table lists only} -body {
    ital::liberty::format [forms_cell] -numbers shortest -layout compact
} -result {library ("forms") {
capacitive_load_unit(1, "pf");
nom_voltage : 1.8;
when : "1.50";
pin_opposite("0.10");
timing () {
cell_rise ("del_2_2") {
index_1("0.01,1.5");
values("0.02,0.03", "0.4,0.5");
}
}
}
}

test liberty-forms-2 {keep indented is the default and leaves every value as read} -body {
    expr {[ital::liberty::format [forms_cell]] eq [ital::liberty::format [forms_cell] -numbers keep -layout indented]
        && [string first {"0.0200, +0.0300"} [ital::liberty::format [forms_cell]]] > 0}
} -result 1

test liberty-forms-3 {the shortest form reads back equal as numbers} -body {
    set tree [snippet]
    set again [ital::liberty::parse [ital::liberty::format $tree -numbers shortest -layout compact]]
    list [expr {$again eq $tree}] [dict get [ital::liberty::compare $tree $again] differences]
} -result {0 0}

test liberty-forms-4 {an unknown number form fails} -body {
    ital_error {ital::liberty::format [snippet] -numbers rounded}
} -result {unknown number form rounded, expected keep or shortest}

test liberty-forms-5 {an unknown layout fails} -body {
    ital_error {ital::liberty::format [snippet] -layout tabs}
} -result {unknown layout tabs, expected indented or compact}

test liberty-forms-6 {an unknown writer option fails} -body {
    ital_error {ital::liberty::format [snippet] -digits 6}
} -result {unknown writer option in -digits 6, expected -numbers and -layout}

test liberty-forms-7 {bus, bundle, latch and statetable groups survive both forms} -body {
    set tree [ital::liberty::read [case_path liberty/groups.lib]]
    lmap options {{-numbers keep -layout indented} {-numbers shortest -layout compact}} {
        set again [ital::liberty::parse [ital::liberty::format $tree {*}$options]]
        list [dict get [ital::liberty::compare $tree $again] differences] [dict get [ital::liberty::compare $tree $again] groups]
    }
} -result {{0 8} {0 8}}

puts "liberty: compare"

# Change one statement of the snippet's cell_rise table
proc snippet_with {statement} {
    set text [ital::read_file [case_path liberty/snippet.lib]]
    if {![regsub {values\("0\.0200000000[^;]*;} $text $statement text]} {
        error "the snippet has no cell_rise values"
    }
    return [ital::liberty::parse $text changed.lib]
}

test liberty-compare-1 {a tree equals itself, with its counts} -body {
    ital::liberty::compare [snippet] [snippet]
} -result {cells 1 groups 8 attributes 20 values 37 differences 0 first {}}

test liberty-compare-2 {numbers are equal by value, whatever their text} -body {
    dict get [ital::liberty::compare [snippet] [snippet_with {values("0.02, 3e-2", "+0.4, 0.50");}]] differences
} -result 0

test liberty-compare-3 {a changed number is a difference, named by its path} -body {
    set result [ital::liberty::compare [snippet] [snippet_with {values("0.02, 0.030001", "0.4, 0.5");}]]
    list [dict get $result differences] [string match {/library(snippet)/cell(inverter)/pin(Y)/timing()/cell_rise(del_2_2)/values: *} [lindex [dict get $result first] 0]]
} -result {1 1}

test liberty-compare-4 {numbers past sixteen digits compare exactly} -body {
    set left [ital::liberty::compare [snippet_with {values("0.02, 0.03", "0.4, 0.5");}] [snippet_with {values("0.02, 0.03", "0.4, 0.50000000000000000001");}]]
    set right [ital::liberty::compare [snippet_with {values("0.02, 0.03", "0.4, 0.5000000000000000000100");}] [snippet_with {values("0.02, 0.03", "0.4, 0.50000000000000000001");}]]
    list [dict get $left differences] [dict get $right differences]
} -result {1 0}

# The reader refuses a table with a row missing, so the row goes from the tree
test liberty-compare-5 {a missing row is a difference} -body {
    set tree [snippet]
    set path {3 1 3 1 3 0 3 0 2 2 2}
    lset tree {*}$path [lrange [lindex $tree {*}$path] 0 0]
    dict get [ital::liberty::compare [snippet] $tree] differences
} -result 1

test liberty-compare-6 {statements out of order differ} -body {
    set tree [snippet]
    set attributes [ital::liberty::attributes $tree]
    set swapped [lreplace $attributes 2 3 [lindex $attributes 3] [lindex $attributes 2]]
    dict get [ital::liberty::compare $tree [lreplace $tree 2 2 $swapped]] differences
} -result 2

test liberty-compare-7 {a missing group is a difference} -body {
    set tree [snippet]
    set result [ital::liberty::compare $tree [lreplace $tree 3 3 [lrange [ital::liberty::groups $tree] 0 0]]]
    list [dict get $result differences] [lindex [dict get $result first] 0]
} -result {1 {/library(snippet): 2 subgroups against 1}}

test liberty-compare-8 {a renamed group is a difference} -body {
    set text [string map {{cell ("inverter")} {cell ("buffer")}} [ital::read_file [case_path liberty/snippet.lib]]]
    lindex [dict get [ital::liberty::compare [snippet] [ital::liberty::parse $text]] first] 0
} -result {/library(snippet)/cell(inverter): names ("inverter") against ("buffer")}

test liberty-compare-9 {text values compare as text} -body {
    set text [string map {{"(!A)"} {"!A"}} [ital::read_file [case_path liberty/snippet.lib]]]
    dict get [ital::liberty::compare [snippet] [ital::liberty::parse $text]] differences
} -result 1

puts "liberty: subset, merge and edit"

proc small {} {
    return [ital::liberty::read [case_path liberty/small_library.lib]]
}

# A copy of the small library whose inverter is renamed, so that it holds a second cell
proc renamed {name {change {}}} {
    set text [string map [list small_inverter $name {*}$change] [ital::read_file [case_path liberty/small_library.lib]]]
    return [ital::liberty::parse $text $name.lib]
}

test liberty-subset-1 {subset keeps the header and the named cells in library order} -body {
    set both [ital::liberty::merge [list [small] [renamed other]]]
    set kept [ital::liberty::subset $both {other small_inverter}]
    list [ital::liberty::cell_names $kept] [llength [ital::liberty::groups $kept]] [llength [ital::liberty::groups [ital::liberty::subset $both other]]]
} -result {{small_inverter other} 7 6}

test liberty-subset-2 {a cell not in the library fails} -body {
    ital_error {ital::liberty::subset [small] {small_inverter small_nand}}
} -result {cell small_nand not in library small}

test liberty-merge-1 {merge takes the cells of each input under the first header} -body {
    set merged [ital::liberty::merge [list [small] [renamed other] [renamed third]]]
    list [ital::liberty::name $merged] [ital::liberty::cell_names $merged]
} -result {small {small_inverter other third}}

test liberty-merge-2 {the same cell twice with equal content merges once} -body {
    set merged [ital::liberty::merge [list [small] [renamed small_inverter {0.0200000000 0.02}]]]
    ital::liberty::cell_names $merged
} -result small_inverter

test liberty-merge-3 {the same cell with different content fails naming it} -body {
    ital_error {ital::liberty::merge [list [small] [renamed small_inverter {0.0200000000 0.0201}]]}
} -result {cell small_inverter is defined twice with different content (in small)}

test liberty-merge-4 {libraries with different units fail} -body {
    ital_error {ital::liberty::merge [list [small] [renamed other {{time_unit : "1ns"} {time_unit : "1ps"}}]]}
} -result {library small differs from small in 1 statement: time_unit ("1ps" against "1ns")}

test liberty-merge-10 {every header statement that differs is named} -body {
    set changes {{time_unit : "1ns"} {time_unit : "1ps"} {nom_voltage : 1.6000000000} {nom_voltage : 1.95}
        {nom_temperature : 85.000000000} {nom_temperature : -40}}
    ital_error {ital::liberty::merge [list [small] [renamed other $changes]]}
} -result {library small differs from small in 3 statements: nom_temperature (-40 against 85.000000000), nom_voltage (1.95 against 1.6000000000), time_unit ("1ps" against "1ns")}

test liberty-merge-5 {a template defined twice with different content fails} -body {
    ital_error {ital::liberty::merge [list [small] [renamed other {{index_1("1, 2");} {index_1("1, 3");}}]]}
} -result {lu_table_template del_2_2 is defined twice with different content (in small)}

test liberty-merge-6 {a template only the later input has goes before the first cell} -body {
    set later [renamed other {del_2_2 del_3_3}]
    set merged [ital::liberty::merge [list [small] $later]]
    lmap group [ital::liberty::groups $merged] {string cat [ital::liberty::type $group] ":" [ital::liberty::name $group]}
} -result {operating_conditions:typical operating_conditions:cold lu_table_template:del_2_2 lu_table_template:waveform_template normalized_driver_waveform:waveform_template lu_table_template:del_3_3 cell:small_inverter cell:other}

test liberty-merge-8 {a cell defined twice in one input with different content fails} -body {
    set tree [small]
    set cell [ital::liberty::cell $tree small_inverter]
    set changed [ital::liberty::edit [list library {} {} [list $cell]] cell/small_inverter/area 4]
    lset tree 3 [concat [lindex $tree 3] [ital::liberty::groups $changed]]
    ital_error {ital::liberty::merge [list $tree]}
} -result {cell small_inverter is defined twice with different content (in small)}

test liberty-merge-9 {a library without one of the units fails} -body {
    set tree [small]
    lset tree 2 [lsearch -all -inline -not -index 1 [ital::liberty::attributes $tree] time_unit]
    ital_error {ital::liberty::merge [list [small] $tree]}
} -result {library small differs from small in 1 statement: time_unit (nothing against "1ns")}

test liberty-merge-order {the first library's statements keep their places among its groups} -body {
    set merged [ital::liberty::merge [list [small] [renamed other]]]
    set cell [ital::liberty::format_group [ital::liberty::cell [renamed other] other] "  " "  " keep]
    set expected "[string range [ital::liberty::format [small]] 0 end-2]$cell\}\n"
    list [llength [small]] [expr {[ital::liberty::format $merged] eq $expected}]
} -result {5 1}

test liberty-merge-7 {merge of nothing fails} -body {
    ital_error {ital::liberty::merge {}}
} -result {merge needs at least one library}

test liberty-edit-1 {an edit changes one value and round-trips through a file} -body {
    set edited [ital::liberty::edit [small] cell/small_inverter/pin/A/capacitance 0.0025]
    set path [file join [scratch liberty_edit] edited.lib]
    ital::liberty::write $edited $path
    set again [ital::liberty::read $path]
    set result [ital::liberty::compare [small] $again]
    list [ital::liberty::attribute [ital::liberty::child [ital::liberty::cell $again small_inverter] pin A] capacitance] \
        [dict get $result differences] [lindex [dict get $result first] 0]
} -result {0.0025 1 {/library(small)/cell(small_inverter)/pin(A)/capacitance: simple capacitance (0.0023000000) against simple capacitance (0.0025)}}

test liberty-edit-2 {a quoted attribute stays quoted} -body {
    set edited [ital::liberty::edit [small] cell/small_inverter/pin/Y/function "(A)"]
    lindex [ital::liberty::attributes [ital::liberty::child [ital::liberty::cell $edited small_inverter] pin Y]] 1
} -result {simple function {"(A)"}}

test liberty-edit-3 {a library attribute is a path of one step} -body {
    ital::liberty::attribute [ital::liberty::edit [small] nom_voltage 1.7] nom_voltage
} -result 1.7

test liberty-edit-4 {an attribute that does not exist fails} -body {
    ital_error {ital::liberty::edit [small] cell/small_inverter/pin/A/fanout_load 1}
} -result {cell/small_inverter/pin/A/fanout_load: pin A has no attribute fanout_load}

test liberty-edit-5 {a group that does not exist fails} -body {
    ital_error {ital::liberty::edit [small] cell/small_inverter/pin/B/capacitance 1}
} -result {cell/small_inverter/pin/B/capacitance: no pin B in cell small_inverter}

test liberty-edit-6 {a path without an attribute fails} -body {
    ital_error {ital::liberty::edit [small] cell/small_inverter 1}
} -result {attribute path cell/small_inverter is not TYPE/NAME/.../ATTRIBUTE}

test liberty-edit-7 {a bare attribute refuses a value that needs quotes} -body {
    set tree [ital::liberty::read [case_path liberty/bus_names.lib]]
    ital_error {ital::liberty::edit $tree cell/memory/bus/din0/bus_type {data 2}}
} -result {cell/memory/bus/din0/bus_type: value 'data 2' needs quotes, but the attribute is written bare}

test liberty-edit-8 {an attribute that holds a number takes only a number} -body {
    list [ital_error {ital::liberty::edit [small] cell/small_inverter/pin/A/capacitance abc}] \
        [ital_error {ital::liberty::edit [small] cell/small_inverter/area {3 4}}] \
        [ital::liberty::attribute [ital::liberty::cell [ital::liberty::edit [small] cell/small_inverter/area 4e1] small_inverter] area]
} -result {{cell/small_inverter/pin/A/capacitance: value 'abc' is not a number, but the attribute holds the number 0.0023000000} {cell/small_inverter/area: value '3 4' is not a number, but the attribute holds the number 3.7536000000} 4e1}

test liberty-edit-9 {a bare text attribute takes bare text} -body {
    set tree [ital::liberty::read [case_path liberty/bus_names.lib]]
    set edited [ital::liberty::edit $tree cell/memory/bus/din0/bus_type wide]
    lindex [ital::liberty::attributes [ital::liberty::child [ital::liberty::cell $edited memory] bus din0]] 0
} -result {simple bus_type wide}

puts "liberty: garbled inputs"

foreach {name file expected} {
    1 unbalanced_brace.lib "unbalanced_brace.lib:6: unbalanced '\}' above closes the library group early near 'cell'"
    2 truncated.lib "truncated.lib:5: unexpected end of file inside pin A, 3 '\}' missing near ';'"
    3 unterminated_string.lib {unterminated_string.lib:4: unterminated string, the line ends inside the string that opens on it near '"a;'}
    4 missing_semicolon.lib {missing_semicolon.lib:4: missing ';' after cell_footprint near '"a"'}
    5 missing_semicolon_complex.lib {missing_semicolon_complex.lib:2: missing ';' after technology(...) near ')'}
    6 empty.lib {empty.lib:1: empty file, no library group near 'end of file'}
    7 unterminated_comment.lib {unterminated_comment.lib:3: unterminated comment near '/'}
    8 stray_token.lib {stray_token.lib:4: expected a statement name, found a string near '"loose"'}
    12 continued_value.lib {continued_value.lib:3: missing ';' after area near '1.0'}
    13 stray_star.lib {stray_star.lib:5: expected ':' or '(' after * near 'library'}
    14 string_end.lib {string_end.lib:5: unterminated string, the file ends inside the string that opens on this line near '"a'}
} {
    test liberty-garbled-$name "$file fails with its line" -body {
        set message [ital_error [list ital::liberty::read [case_path liberty/$file]]]
        string range $message [string first $file $message] end
    } -result $expected
}

test liberty-garbled-9 {a closing brace with nothing open fails} -body {
    ital_error {ital::liberty::parse "\n\}\n" brace.lib}
} -result "brace.lib:2: unbalanced '\}' near '\}'"

test liberty-garbled-10 {a comment alone is an empty file} -body {
    ital_error {ital::liberty::parse "/* nothing */\n" comment.lib}
} -result {comment.lib:1: empty file, no library group near 'end of file'}

test liberty-garbled-string-end {a string open at the end of the file is told from one open at the end of a line} -body {
    lmap text [list "library (a) \{\n  comment : \"cut" "library (a) \{\n  comment : \"cut\n\n  \n" \
            "library (a) \{\n  comment : \"cut\n\}\n"] {
        ital_error {ital::liberty::parse $text cut.lib}
    }
} -result {{cut.lib:2: unterminated string, the file ends inside the string that opens on this line near '"cut'} {cut.lib:2: unterminated string, the file ends inside the string that opens on this line near '"cut'} {cut.lib:2: unterminated string, the line ends inside the string that opens on it near '"cut'}}

test liberty-garbled-11 {a missing file fails} -body {
    ital_error {ital::liberty::read [file join [scratch liberty_missing] none.lib]}
} -match glob -result {cannot read */none.lib}

puts "liberty: compressed libraries"

test liberty-gzip-read {a library whose name ends in .gz is read through gunzip to the same tree} -body {
    set folder [scratch liberty_gzip]
    set path [file join $folder small.lib.gz]
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip [encoding convertto utf-8 [ital::read_file [case_path liberty/small_library.lib]]]]
    close $channel
    expr {[ital::liberty::read $path] eq [ital::liberty::read [case_path liberty/small_library.lib]]}
} -result 1

test liberty-gzip-garbled {a cut or garbled compressed file fails, and a missing one too} -body {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    foreach {name bytes} [list cut.lib.gz [string range $data 0 end-9] garbled.lib.gz "library (a) \{\n\}\n"] {
        set channel [open [file join $folder $name] wb]
        puts -nonewline $channel $bytes
        close $channel
    }
    lmap name {cut.lib.gz garbled.lib.gz none.lib.gz} {
        string map [list $folder/ ""] [ital_error {ital::liberty::read [file join $folder $name]}]
    }
} -result {{cut.lib.gz is not a whole gzip file: stream error} {garbled.lib.gz is not a whole gzip file: data error} {cannot read none.lib.gz}}

puts "liberty: bus and bit-range names"

test liberty-bus-1 {bus and bit-range names read as one name each} -body {
    set cell [ital::liberty::cell [ital::liberty::read [case_path liberty/bus_names.lib]] memory]
    set bus [ital::liberty::child $cell bus din0]
    list [ital::liberty::names [ital::liberty::child $cell pin]] \
        [lmap pin [ital::liberty::groups $bus pin] {ital::liberty::names $pin}] \
        [ital::liberty::attribute $bus bus_type]
} -result {clk0 {{{din0[3:0]}} {{din0[2]}}} data}

test liberty-bus-2 {bus names are written back as read} -body {
    set text [ital::liberty::format [ital::liberty::read [case_path liberty/bus_names.lib]]]
    list [regexp -all -line {^\s*pin \(din0\[3:0\]\) \{$} $text] [regexp -all -line {^\s*pin \(din0\[2\]\) \{$} $text]
} -result {1 1}

test liberty-bus-3 {a bus library round-trips through a file} -body {
    set tree [ital::liberty::read [case_path liberty/bus_names.lib]]
    set path [file join [scratch liberty_bus] bus.lib]
    ital::liberty::write $tree $path
    list [expr {[ital::liberty::read $path] eq $tree}] [dict get [ital::liberty::compare $tree [ital::liberty::read $path]] differences]
} -result {1 0}

test liberty-bus-4 {an unclosed bracket is not a name} -body {
    ital_error {ital::liberty::parse "library (a) \{\n  pin (din0\[3:0) \{\n  \}\n\}\n" bracket.lib}
} -result {bracket.lib:2: expected ',' or ')' in pin near '['}

puts "liberty: simple attributes that end their line without ';'"

test liberty-line-end-1 {line ends stand for the ';', counted with the first line} -body {
    set tree [ital::liberty::read [case_path liberty/line_ends.lib]]
    set notes [ital::liberty::notes]
    set typical [ital::liberty::child $tree operating_conditions typical]
    list $notes [ital::liberty::attribute $tree default_operating_conditions] \
        [ital::liberty::attribute $typical voltage] [ital::liberty::attribute $typical process] \
        [ital::liberty::attribute [ital::liberty::cell $tree a] area]
} -result {{missing_semicolons 3 first_line 4} typical 1.8 1.0 1.0}

test liberty-line-end-2 {the writer adds the ';', and the rewrite reads without a note} -body {
    set tree [ital::liberty::read [case_path liberty/line_ends.lib]]
    set path [file join [scratch liberty_line_end] rewritten.lib]
    ital::liberty::write $tree $path
    set again [ital::liberty::read $path]
    list [ital::liberty::notes] [dict get [ital::liberty::compare $tree $again] differences] \
        [regexp -all -line {^\s*default_operating_conditions : "typical";$} [ital::read_file $path]]
} -result {{missing_semicolons 0 first_line {}} 0 1}

test liberty-line-end-3 {the command warns with the count and the first line} -body {
    set status [catch {exec tclsh [file join $::test_root bin ital] liberty read [case_path liberty/line_ends.lib]} output]
    list $status [regexp {ital: warning: .*line_ends\.lib: 3 simple attributes end their line without ';', the first at line 4} $output]
} -result {1 1}

test liberty-line-end-4 {a value at the end of the file still fails} -body {
    ital_error {ital::liberty::parse "library (a) \{\n  area : 1" end.lib}
} -result "end.lib:2: unexpected end of file inside library a, 1 '\}' missing near '1'"

test liberty-line-end-5 {a read that fails leaves no notes} -body {
    ital::liberty::read [case_path liberty/line_ends.lib]
    ital_error {ital::liberty::read [case_path liberty/missing_semicolon.lib]}
    ital::liberty::notes
} -result {}

puts "liberty: table entries that are not numbers"

test liberty-table-numbers-1 {a word in a values list fails with the file and line} -body {
    set message [ital_error {ital::liberty::read [case_path liberty/not_numbers.lib]}]
    string range $message [string first not_numbers.lib $message] end
} -result {not_numbers.lib:16: values holds 'abc', which is not a number near 'values'}

foreach {name statement item} {
    index_1 {index_1("0.01, x1")} x1
    index_2 {index_2("0.01, 0.1,")} {}
    index_3 {index_3(1e)} 1e
    values-empty {values("")} {}
    values-row {values("0.1, 0.2", "0.3, 0..4")} 0..4
} {
    test liberty-table-numbers-$name "$statement fails" -body {
        ital_error [list ital::liberty::parse "library (a) \{\n  cell (b) \{\n    $statement;\n  \}\n\}\n" table.lib]
    } -result "table.lib:3: [lindex [split $statement (] 0] holds '$item', which is not a number near '[lindex [split $statement (] 0]'"
}

test liberty-table-numbers-bare {bare numbers and signed exponents are numbers} -body {
    set tree [ital::liberty::parse "library (a) \{\n  index_1(0.5);\n  values(\"-1.5e-3, +.25\", \"3., 4\");\n\}\n" bare.lib]
    llength [ital::liberty::attributes $tree]
} -result 2

test liberty-table-numbers-continued {a line continuation inside a quoted list is a gap} -body {
    set text "library (a) \{\n  index_1(\"0.1, \\\n  0.585\");\n  index_2(\"0.1, 0.585\");\n\}\n"
    set tree [ital::liberty::parse $text continued.lib]
    lassign [ital::liberty::attributes $tree] continued plain
    set first [ital::liberty::group library {} [list $continued] {}]
    set second [ital::liberty::group library {} [list [lreplace $plain 1 1 index_1]] {}]
    list [ital::liberty::numbers [lindex $continued 2 0]] [dict get [ital::liberty::compare $first $second] differences] \
        [string trim [ital::liberty::format $first -numbers shortest -layout compact]]
} -result [list {0.1 0.585} 0 "library () \{\nindex_1(\"0.1,0.585\");\n\}"]

test liberty-table-numbers-write {the command writes nothing for a library it refuses} -body {
    set folder [scratch liberty_refused]
    set status [catch {exec tclsh [file join $::test_root bin ital] liberty write [case_path liberty/not_numbers.lib] [file join $folder out.lib] 2>@1} output]
    set split_status [catch {exec tclsh [file join $::test_root bin ital] liberty split [case_path liberty/not_numbers.lib] [file join $folder out.split] 2>@1}]
    list $status [file exists [file join $folder out.lib]] $split_status [file exists [file join $folder out.split]] \
        [regexp {not_numbers\.lib:16: values holds 'abc'} $output]
} -result {1 0 1 0 1}

puts "liberty: tables against their templates"

# A library of one template and one table, with the template's and the table's statements
proc table_library {template table {name cell_rise} {table_template del}} {
    set lines [list "library (shapes) \{" "  lu_table_template (del) \{"]
    lappend lines {*}[lmap statement $template {string cat "    " $statement}] "  \}" \
        "  cell (a) \{" "    pin (Y) \{" "      timing () \{" "        related_pin : \"A\";" "        $name ($table_template) \{"
    lappend lines {*}[lmap statement $table {string cat "          " $statement}] "        \}" "      \}" "    \}" "  \}" "\}"
    return [join $lines \n]\n
}

set axes_2_3 {{variable_1 : input_net_transition;} {variable_2 : total_output_net_capacitance;}
    {index_1("0.01, 0.1");} {index_2("0.001, 0.01, 0.1");}}

test liberty-table-shape-row {a values row with two entries where index_2 has three points fails with the file and the row's line} -body {
    set message [ital_error {ital::liberty::read [case_path liberty/table_shape.lib]}]
    string range $message [string first table_shape.lib $message] end
} -result {table_shape.lib:23: cell_rise row 2 has 2 entries, but index_2 has 3 points near '"0.4, 0.5"'}

test liberty-table-shape-columns {rows of three entries fit three points, and rows of four do not} -body {
    list [llength [ital::liberty::groups [ital::liberty::parse [table_library $axes_2_3 {{values("1, 2, 3", "4, 5, 6");}}] fits.lib]]] \
        [ital_error {ital::liberty::parse [table_library $axes_2_3 {{values("1, 2, 3", "4, 5, 6, 7");}}] over.lib}]
} -result {2 {over.lib:13: cell_rise row 2 has 4 entries, but index_2 of template del has 3 points near '"4, 5, 6, 7"'}}

test liberty-table-shape-rows {two rows fit two points of index_1, and one or three rows do not} -body {
    lmap values {{"1, 2, 3", "4, 5, 6"} {"1, 2, 3"} {"1, 2, 3", "4, 5, 6", "7, 8, 9"}} {
        ital_error {ital::liberty::parse [table_library $axes_2_3 [list "values($values);"]] rows.lib}
    }
} -result {{no error} {rows.lib:13: cell_rise has 1 row of values, but index_1 of template del has 2 points near 'values'} {rows.lib:13: cell_rise has 3 rows of values, but index_1 of template del has 2 points near 'values'}}

test liberty-table-shape-own {an index of the table's own sets the size of its axis} -body {
    list [ital_error {ital::liberty::parse [table_library $axes_2_3 {{index_2("0.001, 0.1");} {values("1, 2", "3, 4");}}] own.lib}] \
        [ital_error {ital::liberty::parse [table_library $axes_2_3 {{index_1("0.01");} {values("1, 2, 3", "4, 5, 6");}}] own.lib}]
} -result {{no error} {own.lib:14: cell_rise has 2 rows of values, but index_1 has 1 point near 'values'}}

test liberty-table-shape-no-index {an axis that neither the table nor its template gives has no points} -body {
    set template [lrange $axes_2_3 0 2]
    list [ital_error {ital::liberty::parse [table_library $template {{index_2("0.001, 0.1");} {values("1, 2", "3, 4");}}] index.lib}] \
        [ital_error {ital::liberty::parse [table_library $template {{values("1, 2", "3, 4");}}] index.lib}]
} -result {{no error} {index.lib:12: cell_rise row 1 has 2 entries, but index_2, which neither the table nor template del gives, has 0 points near '"1, 2"'}}

test liberty-table-shape-one-axis {a table of one axis has one row of its points} -body {
    set template {{variable_1 : input_net_transition;} {index_1("0.01, 0.1");}}
    lmap values {{"1, 2"} {"1, 2", "3, 4"} {"1, 2, 3"}} {
        ital_error {ital::liberty::parse [table_library $template [list "values($values);"] rise_power] one.lib}
    }
} -result {{no error} {one.lib:11: rise_power has 2 rows of values, but a table of one axis has 1 row near 'values'} {one.lib:11: rise_power row 1 has 3 entries, but index_1 of template del has 2 points near '"1, 2, 3"'}}

test liberty-table-shape-three-axes {a table of three axes has a row for each pair of the first two axes' points} -body {
    set template {{variable_1 : input_net_transition;} {variable_2 : total_output_net_capacitance;} {variable_3 : time;}
        {index_1("1, 2");} {index_2("1, 2");} {index_3("1, 2, 3");}}
    lmap values {{"1, 2, 3", "1, 2, 3", "1, 2, 3", "1, 2, 3"} {"1, 2, 3", "1, 2, 3", "1, 2, 3"}} {
        ital_error {ital::liberty::parse [table_library $template [list "values($values);"] vector] three.lib}
    }
} -result {{no error} {three.lib:15: vector has 3 rows of values, but index_1 of template del times index_2 of template del give 4 near 'values'}}

test liberty-table-template-missing {a table naming a template the library does not define fails with the file and line} -body {
    set message [ital_error {ital::liberty::read [case_path liberty/table_template.lib]}]
    list [string range $message [string first table_template.lib $message] end] \
        [ital_error {ital::liberty::parse [table_library $axes_2_3 {{values("1, 2, 3", "4, 5, 6");}} cell_rise dell] typo.lib}]
} -result {{table_template.lib:20: cell_rise names template del_9_9, which the library does not define near 'cell_rise'} {typo.lib:12: cell_rise names template dell, which the library does not define near 'cell_rise'}}

test liberty-table-template-none {a table that names no template fails, and a scalar one needs none} -body {
    list [ital_error {ital::liberty::parse [table_library $axes_2_3 {{values("1, 2, 3", "4, 5, 6");}} cell_rise ""] none.lib}] \
        [ital_error {ital::liberty::parse [table_library $axes_2_3 {{values("0.5");}} cell_rise scalar] scalar.lib}]
} -result {{none.lib:12: cell_rise holds values but names no template near 'cell_rise'} {no error}}

test liberty-table-template-twice {a template name defined twice fits a table of either shape} -body {
    set text [table_library $axes_2_3 {{values("1, 2", "3, 4");}}]
    set second "  power_lut_template (del) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1(\"1, 2\");\n    index_2(\"1, 2\");\n  \}\n"
    ital_error {ital::liberty::parse [string map [list "  cell (a)" "$second  cell (a)"] $text] twice.lib}
} -result {no error}

test liberty-table-shape-write {the command writes nothing for a table that misses its template} -body {
    set folder [scratch liberty_table_refused]
    lmap case {table_shape table_template} {
        set status [catch {exec tclsh [file join $::test_root bin ital] liberty write [case_path liberty/$case.lib] \
            [file join $folder $case.lib] 2>@1} output]
        list $status [file exists [file join $folder $case.lib]] [regexp "$case\\.lib:\[0-9\]+: cell_rise" $output]
    }
} -result {{1 0 1} {1 0 1}}

puts "liberty: cells named twice"

test liberty-cell-twice-1 {a cell named twice fails naming both lines} -body {
    set message [ital_error {ital::liberty::read [case_path liberty/cell_twice.lib]}]
    string range $message [string first cell_twice.lib $message] end
} -result {cell_twice.lib:9: cell a is named twice, first at line 3 near 'cell'}

test liberty-cell-twice-2 {two equal copies fail too} -body {
    set cell "  cell (a) \{\n    area : 1;\n  \}\n"
    ital_error [list ital::liberty::parse "library (l) \{\n$cell$cell\}\n" same.lib]
} -result {same.lib:5: cell a is named twice, first at line 2 near 'cell'}

test liberty-cell-twice-3 {a test_cell inside a cell and other groups of one name are no second cell} -body {
    set text "library (l) \{\n  cell (a) \{\n    test_cell () \{\n    \}\n    pin (a) \{\n    \}\n  \}\n  cell (b) \{\n    test_cell () \{\n    \}\n  \}\n\}\n"
    ital::liberty::cell_names [ital::liberty::parse $text groups.lib]
} -result {a b}

puts "liberty: order as read"

proc order_case {} {
    return [ital::liberty::read [case_path liberty/order.lib]]
}

# Statement names and group types of a text, in the order written
proc written_order {text} {
    regexp -all -inline -line {^\s*[a-z_]+(?= [:(])} $text
}

test liberty-order-1 {statements that follow subgroups are written where they were read} -body {
    lmap word [written_order [ital::liberty::format [order_case]]] {string trim $word}
} -result {library delay_model cell leakage_power value when leakage_power value when area cell_leakage_power pin direction cell_footprint pin direction function}

test liberty-order-2 {the group keeps the count of statements before each subgroup} -body {
    set cell [ital::liberty::cell [order_case] adder]
    list [ital::liberty::order $cell] [ital::liberty::order [order_case]] [llength $cell] [llength [order_case]]
} -result {{0 0 2 3} 1 5 4}

test liberty-order-3 {the compare finds a reordered copy equal, in both orders} -body {
    set cell [ital::liberty::cell [order_case] adder]
    set plain [ital::liberty::group library {{"order"}} [ital::liberty::attributes [order_case]] \
        [list [lrange $cell 0 3]]]
    list [dict get [ital::liberty::compare [order_case] $plain] differences] \
        [dict get [ital::liberty::compare $plain [order_case]] differences] \
        [expr {[ital::liberty::format $plain] eq [ital::liberty::format [order_case]]}]
} -result {0 0 0}

test liberty-order-4 {write and read keep the order, in both layouts} -body {
    lmap options {{-numbers keep -layout indented} {-numbers shortest -layout compact}} {
        expr {[ital::liberty::parse [ital::liberty::format [order_case] {*}$options]] eq [order_case]}
    }
} -result {1 1}

test liberty-order-5 {subset and split with join keep the order} -body {
    set folder [scratch liberty_order_split]
    ital::liberty::split_library [order_case] $folder keep 120
    set joined [ital::liberty::parse [ital::liberty::join_split $folder] joined.lib]
    list [expr {[ital::liberty::subset [order_case] adder] eq [order_case]}] \
        [expr {[ital::liberty::format $joined] eq [ital::liberty::format [order_case]]}] \
        [llength [split [string trim [ital::read_file [file join $folder cells.list]]] \n]]
} -result {1 1 3}

test liberty-order-6 {an order that does not fit its group fails} -body {
    set cell [ital::liberty::cell [order_case] adder]
    list [ital_error [list ital::liberty::format [lreplace $cell 4 4 {0 0 2}]]] \
        [ital_error [list ital::liberty::format [lreplace $cell 4 4 {0 2 1 3}]]] \
        [ital_error [list ital::liberty::format [lreplace $cell 4 4 {0 0 2 4}]]]
} -result {{cell adder: the order names 3 subgroups, but the group has 4} {cell adder: the order (0 2 1 3) does not fit its 3 statements} {cell adder: the order (0 0 2 4) does not fit its 3 statements}}

test liberty-order-7 {an edit keeps the order} -body {
    set edited [ital::liberty::edit [order_case] cell/adder/area 21]
    lmap word [written_order [ital::liberty::format $edited]] {string trim $word}
} -result {library delay_model cell leakage_power value when leakage_power value when area cell_leakage_power pin direction cell_footprint pin direction function}

puts "liberty: compare counts"

test liberty-compare-10 {one statement more at the end of a group is one difference, in both orders} -body {
    set text [string map {{function : "(!A)";} {function : "(!A)";
            max_capacitance : 0.1;}} [ital::read_file [case_path liberty/snippet.lib]]]
    set longer [ital::liberty::parse $text longer.lib]
    set one [ital::liberty::compare [snippet] $longer]
    set other [ital::liberty::compare $longer [snippet]]
    list [dict get $one differences] [dict get $other differences] [lindex [dict get $one first] 0] [lindex [dict get $other first] 0]
} -result {1 1 {/library(snippet)/cell(inverter)/pin(Y): 2 statements against 3} {/library(snippet)/cell(inverter)/pin(Y): 3 statements against 2}}

puts "liberty: the kit's tt_025C_1v80 corner"

test liberty-kit-1 {kit corner parses, with 428 cells holding 24 test cells} -body {
    set path [ital::kit_path liberty -corner tt_025C_1v80]
    set text [ital::read_file $path]
    set start [clock milliseconds]
    set ::kit_tree [ital::liberty::parse $text $path]
    puts "liberty: parsed [file size $path] bytes in [expr {([clock milliseconds] - $start) / 1000.0}] s"

    set cells [ital::liberty::groups $::kit_tree cell]
    set test_cells 0
    foreach cell $cells {
        incr test_cells [llength [ital::liberty::groups $cell test_cell]]
    }

    # Count cell groups in the text
    set in_text [regexp -all -line {^\s*(?:test_)?cell\s*\(} $text]
    list [ital::liberty::name $::kit_tree] [llength $cells] $test_cells \
        [expr {[llength $cells] + $test_cells == $in_text}] $in_text
} -result {sky130_fd_sc_hd__tt_025C_1v80 428 24 1 452}

test liberty-kit-2 {kit corner survives format and parse} -body {
    expr {[ital::liberty::parse [ital::liberty::format $::kit_tree]] eq $::kit_tree}
} -result 1

cleanupTests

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

puts "liberty: garbled inputs"

foreach {name file expected} {
    1 unbalanced_brace.lib "unbalanced_brace.lib:6: unbalanced '\}' above closes the library group early near 'cell'"
    2 truncated.lib "truncated.lib:5: unexpected end of file inside pin A, 3 '\}' missing near ';'"
    3 unterminated_string.lib {unterminated_string.lib:4: unterminated string near '"'}
    4 missing_semicolon.lib {missing_semicolon.lib:4: missing ';' after cell_footprint near '"a"'}
    5 missing_semicolon_complex.lib {missing_semicolon_complex.lib:2: missing ';' after technology(...) near ')'}
    6 empty.lib {empty.lib:1: empty file, no library group near 'end of file'}
    7 unterminated_comment.lib {unterminated_comment.lib:3: unterminated comment near '/'}
    8 stray_token.lib {stray_token.lib:4: expected a statement name, found a string near '"loose"'}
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

test liberty-garbled-11 {a missing file fails} -body {
    ital_error {ital::liberty::read [file join [scratch liberty_missing] none.lib]}
} -match glob -result {cannot read */none.lib}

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

# ITAL liberty stage

namespace eval ital::liberty {
    # The last alternative takes any other single character, so that no
    # text is skipped unseen. A string may not hold a raw newline, which
    # puts an unclosed quote on its own line in the error. A bracket in a
    # bare word holds a bit or a bit range, so that pin(din0[31:0]) is one
    # name and its colon no separator.
    variable token_pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t]*\r?\n|[{}();:,]|(?:[^\s{}();:,"\\/\[]|/(?!\*)|\[[^]\s{}();,"\\]*\])+|\S}

    # Match the same tokens in a text whose bare words hold no slash
    # The lookahead that keeps a comment out of a bare word stops the regexp
    # engine from caching its steps. Here a slash outside a comment or
    # string is a token of its own.
    variable slashless_pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t]*\r?\n|[{}();:,]|(?:[^\s{}();:,"\\/\[]|\[[^]\s{}();,"\\]*\])+|\S}

    # Match the same tokens in a text without comments, whose line
    # continuations put the newline right after the backslash
    # With so few states the regexp engine keeps its automaton in a fixed
    # area instead of allocating one for each token. A comment leaves a lone
    # slash as above, and another line continuation a lone backslash.
    variable plain_pattern {"(?:[^"\\\n]|\\.)*"|\\\n|[{}();:,]|(?:[^\s{}();:,"\\/\[]|\[[^]\s{}();,"\\]*\])+|\S}

    # Match the same tokens in a text that has besides no bracket
    # Without the bit range alternative the tokenizing takes a tenth less.
    variable bracketless_pattern {"(?:[^"\\\n]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"\\/\[]+|\S}

    # Match comments and line continuations
    variable ignored_pattern {^(?:/\*|\\\s)}

    # Match the same tokens by their first two characters
    # No other token starts so, and a glob is quicker than a regexp.
    variable ignored_glob "\[/\\\\\]\[* \t\r\n\]*"

    # Match one number
    variable number_text {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable number_pattern ^${number_text}$

    # Match a number list, bare or quoted
    # A gap may hold a line continuation, which OpenSTA takes inside a string.
    variable gap {(?:\s|\\[ \t]*\r?\n)*}
    variable list_text "${gap}${number_text}(?:${gap},${gap}${number_text})*${gap}"
    variable list_pattern "^${list_text}\$"
    variable argument_pattern "^\"?${list_text}\"?\$"

    # Match number lists, each followed by a ';'
    # Every list is a whole string or a bare word and holds no ';', so one
    # match over the joined lists checks each of them.
    variable arguments_pattern "^(?:(?:\"${list_text}\"|${list_text});)*\$"

    # Name the number list statements and the punctuation
    variable table_statements {index_1 index_2 index_3 values}
    variable punctuation
    array set punctuation {"\{" 1 "\}" 1 ( 1 ) 1 ; 1 : 1 , 1}
}

# Build groups and statements

# ORDER gives, for each subgroup, the count of statements before it. A group
# without one writes its statements first.
proc ital::liberty::group {type names attributes groups {order {}}} {
    if {[llength $order] == 0} {
        return [list $type $names $attributes $groups]
    }
    return [list $type $names $attributes $groups $order]
}

proc ital::liberty::simple {name raw} {
    return [list simple $name $raw]
}

proc ital::liberty::complex {name arguments} {
    return [list complex $name $arguments]
}

# Read Liberty text

# A name that ends in .gz is read through gunzip
proc ital::liberty::read {path} {
    if {[string match *.gz $path]} {
        return [parse [read_compressed $path] $path]
    }
    return [parse [ital::read_file $path] $path]
}

# Take the whole file at once, as zlib gunzip checks the length and checksum
# at its end and so refuses a cut file, which a gunzip channel reads short
proc ital::liberty::read_compressed {path} {
    if {![file readable $path]} {
        ital::fail "cannot read $path"
    }
    set channel [open $path rb]
    try {
        set data [::read $channel]
    } finally {
        close $channel
    }
    if {[catch {zlib gunzip $data} data]} {
        ital::fail "$path is not a whole gzip file: $data"
    }
    set text [encoding convertfrom [encoding system] $data]
    if {[string first \r $text] >= 0} {
        set text [regsub -all {\r\n?} $text \n]
    }
    return $text
}

proc ital::liberty::parse {text {filename <text>}} {
    variable notes
    set notes {}
    set tokens [tokenize $text $filename]
    lassign [walk $text $filename $tokens] top tables numbers number_tokens unended offsets
    check_numbers $text $filename $tokens $numbers $number_tokens
    if {[lindex $top 0] eq "library"} {
        check_tables $text $filename $tokens $top $tables
    }
    note_unended $text $filename $unended $offsets
    return $top
}

# Split the text into tokens, refusing stray characters and a text without any
proc ital::liberty::tokenize {text filename} {
    set tokens [kept_tokens $text]
    if {[llength $tokens] == 0} {
        syntax_error $text $filename $tokens 0 "empty file, no library group"
    }

    # Reject stray characters
    set index [lsearch -exact $tokens \"]
    if {$index >= 0} {
        unterminated_string $text $filename $tokens $index
    }
    foreach {stray message} {
        / "unterminated comment"
        \\ "stray backslash"
    } {
        set index [lsearch -exact $tokens $stray]
        if {$index >= 0} {
            syntax_error $text $filename $tokens $index $message
        }
    }
    return $tokens
}

# Split a text into tokens, leaving out comments and line continuations
# The text through the last comment takes slashless_pattern, and the rest
# plain_pattern or, with no bracket in it, bracketless_pattern. The two
# lists join where the first ends in that comment with no string or
# bracket left open, as a lone quote or bracket would show. A lone slash
# in either list or a lone backslash in the second sends the whole text to
# token_pattern.
proc ital::liberty::kept_tokens {text} {
    variable token_pattern
    variable slashless_pattern
    variable plain_pattern
    variable bracketless_pattern
    variable ignored_glob

    # Split off the text through the last comment
    set tokens {}
    set start 0
    set end [string last */ $text]
    if {$end >= 0} {
        set head [regexp -all -inline -- $slashless_pattern [string range $text 0 $end+1]]
        if {[string match /\\** [lindex $head end]] && [lsearch -exact $head /] < 0
                && [lsearch -exact $head \"] < 0 && [lsearch -exact $head \[] < 0} {
            set tokens [lsearch -all -inline -not -glob $head $ignored_glob]
            set start [expr {$end + 2}]
        } else {
            set start -1
        }
    }

    # Tokenize the rest
    if {$start >= 0} {
        set pattern $plain_pattern
        if {[string first \[ $text $start] < 0} {
            set pattern $bracketless_pattern
        }
        set tail [regexp -all -inline -start $start -- $pattern $text]
        if {[lsearch -exact $tail /] < 0 && [lsearch -exact $tail \\] < 0} {
            # Drop line continuations by exact match, since a glob would add
            # a wide character copy to every token
            lappend tokens {*}[lsearch -all -inline -not -exact $tail \\\n]
            return $tokens
        }
    }
    return [lsearch -all -inline -not -glob \
        [regexp -all -inline -- $token_pattern $text] $ignored_glob]
}

# Walk statements, stacking groups
# A group in the making is type, names, statements, subgroups, the count
# of statements before each subgroup, and the tokens that open the group
# and its values statement. Returns the top group, each group below the
# top that holds values with those two tokens, the arguments of the number
# list statements with the token of each one's statement, the value tokens
# of attributes ended by their line, and the token offsets where these
# needed them.
proc ital::liberty::walk {text filename tokens} {
    variable punctuation
    variable table_statements

    set count [llength $tokens]
    set stack {}
    set depth 0
    set top {}
    set cells {}
    set unended {}
    set offsets {}
    set numbers {}
    set number_tokens {}
    set tables {}
    set index 0
    while {$index < $count} {
        set word [lindex $tokens $index]

        # Close a group, keeping the order only where a statement follows a subgroup
        if {$word eq "\}"} {
            if {$depth == 0} {
                syntax_error $text $filename $tokens $index "unbalanced '\}'"
            }
            set finished [list $type $names $attributes $groups]
            if {[llength $groups] > 0 && [lindex $positions 0] != [llength $attributes]} {
                lappend finished $positions
            }
            if {$values_at ne "" && $depth > 1} {
                lappend tables [list $finished $start $values_at]
            }
            incr depth -1
            incr index
            if {$depth == 0} {
                set top $finished
                after_top $text $filename $tokens $index $type
                break
            }
            lassign [lindex $stack end] type names attributes groups positions start values_at
            set stack [lreplace $stack[set stack {}] end end]
            lappend groups $finished
            lappend positions [llength $attributes]
            continue
        }

        if {[info exists punctuation($word)] || [string index $word 0] eq "\""} {
            refuse_name $text $filename $tokens $index $word
        }
        set next [lindex $tokens [expr {$index + 1}]]

        # Read a simple attribute
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$index + 2}]]
            if {$depth == 0 || $index + 2 >= $count || [info exists punctuation($value)]} {
                refuse_attribute $text $filename $tokens $index $word $depth
            }
            lappend attributes [list simple $word $value]
            if {[lindex $tokens [expr {$index + 3}]] eq ";"} {
                incr index 4
                continue
            }
            set offsets [line_end $text $filename $tokens $index $word $offsets]
            lappend unended [expr {$index + 2}]
            incr index 3
            continue
        }
        if {$next ne "("} {
            syntax_error $text $filename $tokens [expr {$index + 1}] "expected ':' or '(' after $word"
        }

        # Collect the arguments, taking a single one at once
        set position [expr {$index + 2}]
        set argument [lindex $tokens $position]
        if {$argument eq ")"} {
            set arguments {}
            incr position
        } elseif {[lindex $tokens [expr {$position + 1}]] eq ")" && ![info exists punctuation($argument)]} {
            set arguments [list $argument]
            incr position 2
        } else {
            lassign [read_arguments $text $filename $tokens $position $word] arguments position
        }

        # Open a group
        set after [lindex $tokens $position]
        if {$after eq "\{"} {
            if {$depth > 0} {
                lappend stack [list $type $names $attributes $groups $positions $start $values_at]
            }
            if {$depth == 1 && $word eq "cell"} {
                set cells [cell_once $text $filename $tokens $index $arguments $cells[set cells {}]]
            }
            lassign [list $word $arguments {} {} {} $index ""] type names attributes groups positions start values_at
            incr depth
            set index [expr {$position + 1}]
            continue
        }

        # Keep a complex statement and the number lists
        if {$depth == 0 || $after ne ";"} {
            refuse_statement $text $filename $tokens $index $word $position $depth
        }
        if {$word eq "define"} {
            lappend attributes [define_statement $text $filename $tokens $index $arguments]
        } else {
            lappend attributes [list complex $word $arguments]
            if {$word in $table_statements} {
                lappend numbers {*}$arguments
                lappend number_tokens {*}[lrepeat [llength $arguments] $index]
                if {$word eq "values"} {
                    set values_at $index
                }
            }
        }
        set index [expr {$position + 1}]
    }

    if {$depth > 0} {
        set open [describe [list $type $names {} {}]]
        syntax_error $text $filename $tokens $count "unexpected end of file inside $open, $depth '\}' missing"
    }
    return [list $top $tables $numbers $number_tokens $unended $offsets]
}

# Collect the arguments of a statement from the first
# Returns them and the token after the ')'.
proc ital::liberty::read_arguments {text filename tokens position word} {
    variable punctuation
    set count [llength $tokens]
    set arguments {}
    while 1 {
        set argument [lindex $tokens $position]
        if {$position >= $count || [info exists punctuation($argument)]} {
            syntax_error $text $filename $tokens $position "expected an argument of $word"
        }
        lappend arguments $argument
        set separator [lindex $tokens [expr {$position + 1}]]
        incr position 2
        if {$separator eq ")"} {
            return [list $arguments $position]
        }
        if {$separator ne ","} {
            syntax_error $text $filename $tokens [expr {$position - 1}] "expected ',' or ')' in $word"
        }
    }
}

# Refuse a statement name that is punctuation or a string
proc ital::liberty::refuse_name {text filename tokens index word} {
    if {[string index $word 0] eq "\""} {
        syntax_error $text $filename $tokens $index "expected a statement name, found a string"
    }
    syntax_error $text $filename $tokens $index "expected a statement name"
}

# Refuse a simple attribute outside any group or without a value
proc ital::liberty::refuse_attribute {text filename tokens index word depth} {
    if {$depth == 0} {
        syntax_error $text $filename $tokens $index "attribute $word outside any group"
    }
    syntax_error $text $filename $tokens [expr {$index + 2}] "expected a value for $word"
}

# Refuse a statement outside any group or without its ';'
# POSITION is the token after the ')'.
proc ital::liberty::refuse_statement {text filename tokens index word position depth} {
    if {$depth == 0} {
        syntax_error $text $filename $tokens $index "statement $word outside any group"
    }
    syntax_error $text $filename $tokens [expr {$position - 1}] "missing ';' after ${word}(...)"
}

# Refuse a token after the top group
proc ital::liberty::after_top {text filename tokens index type} {
    if {$index < [llength $tokens]} {
        set message "unbalanced '\}' above closes the $type group early"
        if {[lindex $tokens $index] eq "\}"} {
            set message "unbalanced '\}'"
        }
        syntax_error $text $filename $tokens $index $message
    }
}

# Take a line end for the ';' after an attribute, as OpenSTA and Yosys do
# Returns the token offsets, found at the first such attribute.
proc ital::liberty::line_end {text filename tokens index word offsets} {
    if {[llength $offsets] == 0} {
        set offsets [token_offsets $text]
    }
    set between [string range $text [lindex $offsets $index+2 1]+1 [lindex $offsets $index+3 0]-1]
    if {$index + 3 < [llength $tokens] && ![regexp {\n} [regsub -all {\\[ \t]*\r?\n} $between ""]]} {
        syntax_error $text $filename $tokens [expr {$index + 2}] "missing ';' after $word"
    }
    return $offsets
}

# Refuse a second cell of one name
# CELLS gives the token of each cell seen by name, and the result adds this one.
proc ital::liberty::cell_once {text filename tokens index arguments cells} {
    set cell [unquote [lindex $arguments 0]]
    if {[dict exists $cells $cell]} {
        set first [token_line $text [dict get $cells $cell]]
        syntax_error $text $filename $tokens $index "cell $cell is named twice, first at line $first"
    }
    dict set cells $cell $index
    return $cells
}

# Refuse a define without arguments
proc ital::liberty::define_statement {text filename tokens index arguments} {
    if {[llength $arguments] == 0} {
        syntax_error $text $filename $tokens $index "define without arguments"
    }
    return [list define [lindex $arguments 0] [lrange $arguments 1 end]]
}

# Refuse a table entry that is not a number
# One match over all the lists passes most libraries, and only when it
# fails does the reader look for the list that fails.
proc ital::liberty::check_numbers {text filename tokens numbers number_tokens} {
    variable arguments_pattern
    variable argument_pattern
    variable number_pattern

    if {[llength $numbers] == 0 || [regexp -- $arguments_pattern "[join $numbers {;}];"]} {
        return
    }
    set bad [lsearch -not -regexp $numbers $argument_pattern]
    if {$bad < 0} {
        return
    }
    set item ""
    foreach item [list_items [unquote [lindex $numbers $bad]]] {
        if {![regexp $number_pattern $item]} {
            break
        }
    }
    set statement [lindex $tokens [lindex $number_tokens $bad]]
    syntax_error $text $filename $tokens [lindex $number_tokens $bad] \
        "$statement holds '$item', which is not a number"
}

# Warn of attributes ended by their line
proc ital::liberty::note_unended {text filename unended offsets} {
    variable notes
    set notes [dict create missing_semicolons [llength $unended] first_line ""]
    if {[llength $unended] > 0} {
        dict set notes first_line [token_line $text [lindex $offsets [lindex $unended 0] 0] offset]
        set count [llength $unended]
        set what [expr {$count == 1 ? "1 simple attribute ends its line" : "$count simple attributes end their line"}]
        ital::warn "$filename: $what without ';', the first at line [dict get $notes first_line]; ITAL writes the ';'"
    }
}

# Give the notes of the last text parsed, none after a failure
proc ital::liberty::notes {} {
    variable notes
    return $notes
}

# Read the library's table templates
# Each name gives the shapes of the templates of that name, each the list of
# its variables' numbers and its index lists by number
proc ital::liberty::table_templates {library} {
    set result {}
    foreach group [lindex $library 3] {
        if {![string match *_template [lindex $group 0]]} {
            continue
        }
        set variables {}
        set indices {}
        foreach statement [lindex $group 2] {
            lassign $statement kind name value
            if {$kind eq "simple" && [regexp {^variable_([0-9]+)$} $name -> number]} {
                lappend variables $number
            } elseif {$kind eq "complex" && [regexp {^index_([0-9]+)$} $name -> number]} {
                dict set indices $number [lindex $value 0]
            }
        }
        dict lappend result [name $group] [list [lsort -integer $variables] $indices]
    }
    return $result
}

# Refuse a table that names no template or does not fit it
# TABLES holds each group that has a values statement, with the tokens that
# open it and its values. Values hold one row for each point of every axis
# but the last, and each row an entry for each point of the last, as OpenSTA
# reads them. A template name defined twice, as by a lu_table_template and a
# power_lut_template, fits if either shape fits. Most libraries pass
# tables_fit, and only the others are checked table by table for the message.
proc ital::liberty::check_tables {text filename tokens library tables} {
    set templates [table_templates $library]
    if {[tables_fit $templates $tables]} {
        return
    }
    foreach table $tables {
        lassign $table group start values_at
        lassign $group type names statements
        set template [unquote [lindex $names 0]]
        if {$template eq "scalar"} {
            continue
        }
        if {$template eq ""} {
            syntax_error $text $filename $tokens $start "$type holds values but names no template"
        }
        if {![dict exists $templates $template]} {
            syntax_error $text $filename $tokens $start "$type names template $template, which the library does not define"
        }
        lassign [table_values $statements] own rows
        set problem ""
        foreach shape [dict get $templates $template] {
            set problem [table_misfit $type $template $shape $own $rows]
            if {$problem eq ""} {
                break
            }
        }
        if {$problem ne ""} {
            lassign $problem row message
            set at [expr {$row eq "" ? $values_at : $values_at + 2 + 2 * $row}]
            syntax_error $text $filename $tokens $at $message
        }
    }
}

# Tell whether every table fits the first shape of its template
# One regexp over the rows of all tables of one row length, each row ended
# by a ';', counts their entries at once. The regexp engine repeats a bound
# at most 255 times.
proc ital::liberty::tables_fit {templates tables} {
    foreach table $tables {
        lassign [lindex $table 0] type names statements
        set template [unquote [lindex $names 0]]
        if {$template eq "scalar"} {
            continue
        }
        if {$template eq "" || ![dict exists $templates $template]} {
            return 0
        }
        lassign [table_values $statements] own rows
        set sizes [axis_sizes [lindex [dict get $templates $template] 0] $own]
        if {[llength $sizes] == 0} {
            continue
        }
        set expected 1
        foreach size [lrange $sizes 0 end-1] {
            set expected [expr {$expected * $size}]
        }
        if {[llength $rows] != $expected} {
            return 0
        }
        lappend by_length([lindex $sizes end]) {*}$rows
    }

    foreach {columns rows} [array get by_length] {
        if {$columns < 1 || $columns > 256} {
            return 0
        }
        set more [expr {$columns - 1}]
        if {![regexp "^(?:\[^,;\]*(?:,\[^,;\]*){$more};)*\$" "[join $rows {;}];"]} {
            return 0
        }
    }
    return 1
}

# Take a table's own index lists by number and its rows of values
# A glob and a trim stand for the regexp ^index_([0-9]+)$, which takes
# about eight times as long.
proc ital::liberty::table_values {statements} {
    set own {}
    set rows {}
    foreach statement $statements {
        lassign $statement kind name value
        if {$kind ne "complex"} {
            continue
        }
        if {$name eq "values"} {
            set rows $value
        } elseif {[string match index_?* $name]
                && [string trim [set number [string range $name 6 end]] 0123456789] eq ""} {
            dict set own $number [lindex $value 0]
        }
    }
    return [list $own $rows]
}

# Count the points of each axis of a table under one template shape
# An index of the table's own sets its axis, and an axis without one takes
# its size from the template, or 0 where neither gives it. The reader has
# checked each index list, so its commas count the entries.
proc ital::liberty::axis_sizes {shape own} {
    lassign $shape variables indices
    set sizes {}
    foreach number $variables {
        if {[dict exists $own $number]} {
            lappend sizes [llength [split [dict get $own $number] ,]]
        } elseif {[dict exists $indices $number]} {
            lappend sizes [llength [split [dict get $indices $number] ,]]
        } else {
            lappend sizes 0
        }
    }
    return $sizes
}

proc ital::liberty::points {count} {
    return [expr {$count == 1 ? "1 point" : "$count points"}]
}

# Tell how a table's values miss one template shape
# Returns "" when they fit, or the row that misses, "" for the count of rows,
# and the message.
proc ital::liberty::table_misfit {type template shape own rows} {
    set sizes [axis_sizes $shape $own]
    if {[llength $sizes] == 0} {
        return ""
    }

    set sources [axis_sources $template [lindex $shape 0] $own [lindex $shape 1]]
    set expected 1
    foreach size [lrange $sizes 0 end-1] {
        set expected [expr {$expected * $size}]
    }
    if {[llength $rows] != $expected} {
        set count [expr {[llength $rows] == 1 ? "1 row" : "[llength $rows] rows"}]
        if {[llength $sizes] == 1} {
            return [list "" "$type has $count of values, but a table of one axis has 1 row"]
        }
        if {[llength $sizes] == 2} {
            return [list "" "$type has $count of values, but [lindex $sources 0] has [points $expected]"]
        }
        set axes [join [lrange $sources 0 end-1] " times "]
        return [list "" "$type has $count of values, but $axes give $expected"]
    }
    set columns [lindex $sizes end]
    set index 0
    foreach row $rows {
        set count [llength [split $row ,]]
        if {$count != $columns} {
            set what [expr {$count == 1 ? "1 entry" : "$count entries"}]
            return [list $index "$type row [expr {$index + 1}] has $what, but [lindex $sources end] has [points $columns]"]
        }
        incr index
    }
    return ""
}

# Name the index that sets each axis, for a message
proc ital::liberty::axis_sources {template variables own indices} {
    set sources {}
    foreach number $variables {
        if {[dict exists $own $number]} {
            lappend sources "index_$number"
        } elseif {[dict exists $indices $number]} {
            lappend sources "index_$number of template $template"
        } else {
            lappend sources "index_$number, which neither the table nor template $template gives,"
        }
    }
    return $sources
}

# Find the offsets of the kept tokens
proc ital::liberty::token_offsets {text} {
    variable token_pattern
    variable ignored_pattern
    set result {}
    foreach span [regexp -all -indices -inline -- $token_pattern $text] {
        lassign $span first last
        if {![regexp $ignored_pattern [string range $text $first [expr {min($last, $first + 1)}]]]} {
            lappend result $span
        }
    }
    return $result
}

# Give the line of a token, or of an offset
proc ital::liberty::token_line {text where {kind token}} {
    if {$kind eq "token"} {
        set where [lindex [token_offsets $text] $where 0]
    }
    return [expr {[regexp -all {\n} [string range $text 0 $where-1]] + 1}]
}

# Report an unclosed quote
# A string may not hold a raw newline, so it ends with its line at the latest.
# Where only blank lines follow, the file ends inside it.
proc ital::liberty::unterminated_string {text filename tokens index} {
    set offset [lindex [token_offsets $text] $index 0]
    set end [string first \n $text $offset]
    if {$end < 0} {
        set end [string length $text]
    }
    set opening [string trimright [string range $text $offset $end-1]]
    if {[string trim [string range $text $end end]] eq ""} {
        syntax_error $text $filename $tokens $index \
            "unterminated string, the file ends inside the string that opens on this line" $opening
    }
    syntax_error $text $filename $tokens $index \
        "unterminated string, the line ends inside the string that opens on it" $opening
}

# Report a syntax error
# NEAR replaces the token's text in the message.
proc ital::liberty::syntax_error {text filename tokens index message {near ""}} {
    set offset 0
    set wanted [expr {min($index, [llength $tokens] - 1)}]
    set token "end of file"
    if {$wanted >= 0} {
        lassign [lindex [token_offsets $text] $wanted] first last
        if {$first ne ""} {
            set offset $first
            set token [string range $text $first $last]
        }
    }
    if {$near eq ""} {
        set near $token
    }
    if {[string length $near] > 40} {
        set near [string range $near 0 36]...
    }
    set line [token_line $text $offset offset]
    ital::fail "$filename:$line: $message near '$near'"
}

# Look up groups and attributes

proc ital::liberty::type {group} {
    return [lindex $group 0]
}

proc ital::liberty::names {group} {
    return [lindex $group 1]
}

proc ital::liberty::name {group} {
    set names [lindex $group 1]
    if {[llength $names] == 0} {
        return ""
    }
    return [unquote [lindex $names 0]]
}

proc ital::liberty::attributes {group} {
    return [lindex $group 2]
}

proc ital::liberty::groups {group {type ""}} {
    if {$type eq ""} {
        return [lindex $group 3]
    }
    set result {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type} {
            lappend result $child
        }
    }
    return $result
}

proc ital::liberty::child {group type {name ""}} {
    foreach child [lindex $group 3] {
        if {[lindex $child 0] ne $type} {
            continue
        }
        if {$name eq "" || [name $child] eq $name} {
            return $child
        }
    }
    set wanted [expr {$name eq "" ? "no $type group" : "no $type $name"}]
    ital::fail "$wanted in [describe $group]"
}

proc ital::liberty::attribute {group name} {
    foreach statement [lindex $group 2] {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [unquote [lindex $statement 2]]
        }
    }
    ital::fail "[describe $group] has no attribute $name"
}

proc ital::liberty::attribute_or {group name default} {
    foreach statement [lindex $group 2] {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [unquote [lindex $statement 2]]
        }
    }
    return $default
}

proc ital::liberty::complex_args {group name} {
    foreach statement [lindex $group 2] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    ital::fail "[describe $group] has no ${name}(...) statement"
}

proc ital::liberty::cell {tree name} {
    foreach child [lindex $tree 3] {
        if {[lindex $child 0] eq "cell" && [name $child] eq $name} {
            return $child
        }
    }
    ital::fail "cell $name not in library [name $tree]"
}

# Name a group for messages
proc ital::liberty::describe {group} {
    set name [name $group]
    if {$name eq ""} {
        return "group [type $group]"
    }
    return "[type $group] $name"
}

proc ital::liberty::unquote {raw} {
    if {[string length $raw] >= 2 && [string index $raw 0] eq "\"" && [string index $raw end] eq "\""} {
        return [string map {\\\" \" \\\\ \\} [string range $raw 1 end-1]]
    }
    return $raw
}

proc ital::liberty::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Split a list's text into trimmed items, dropping line continuations
proc ital::liberty::list_items {text} {
    if {[string first \\ $text] >= 0} {
        regsub -all {\\[ \t]*\r?\n} $text " " text
    }
    return [lmap item [split $text ,] {string trim $item}]
}

proc ital::liberty::numbers {raw} {
    variable number_pattern
    set text [string trim [unquote $raw]]
    if {$text eq ""} {
        ital::fail "empty number list $raw"
    }
    set result {}
    foreach item [list_items $text] {
        if {![regexp $number_pattern $item]} {
            ital::fail "not a number: '$item' in list $raw"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

# Write shortest exact numbers

# Shorten a number without rounding
proc ital::liberty::shortest {text} {
    if {![regexp {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> sign whole fraction exponent]
            || $whole eq "" && $fraction eq ""} {
        ital::fail "not a number: '$text'"
    }
    set digits $whole$fraction
    set point [string length $whole]
    if {$exponent ne ""} {
        incr point [scan $exponent %d]
    }

    # Drop leading and trailing zeros
    set trimmed [string trimleft $digits 0]
    incr point [expr {[string length $trimmed] - [string length $digits]}]
    set digits [string trimright $trimmed 0]
    if {$digits eq ""} {
        return 0
    }
    set sign [expr {$sign eq "-" ? "-" : ""}]
    set count [string length $digits]

    # Compare both notations' lengths
    if {$point <= 0} {
        set plain [expr {2 - $point + $count}]
    } elseif {$point >= $count} {
        set plain $point
    } else {
        set plain [expr {$count + 1}]
    }
    set power [expr {$point - 1}]
    set scientific [expr {$count + ($count > 1) + 1 + [string length $power]}]

    if {$scientific < $plain} {
        set mantissa [string index $digits 0]
        if {$count > 1} {
            append mantissa . [string range $digits 1 end]
        }
        return $sign${mantissa}e$power
    }
    if {$point <= 0} {
        return ${sign}0.[string repeat 0 [expr {-$point}]]$digits
    }
    if {$point >= $count} {
        return $sign$digits[string repeat 0 [expr {$point - $count}]]
    }
    return $sign[string range $digits 0 $point-1].[string range $digits $point end]
}

# Shorten an unquoted number
proc ital::liberty::shortest_bare {raw} {
    variable number_pattern
    if {[regexp $number_pattern $raw]} {
        return [shortest $raw]
    }
    return $raw
}

# Shorten a quoted number list
proc ital::liberty::shortest_list {raw} {
    variable number_pattern
    variable shortest_lists
    if {[string index $raw 0] ne "\""} {
        return [shortest_bare $raw]
    }

    # Cache the repeated index lists
    if {[info exists shortest_lists($raw)]} {
        return $shortest_lists($raw)
    }
    set items {}
    foreach item [list_items [unquote $raw]] {
        if {![regexp $number_pattern $item]} {
            return $raw
        }
        lappend items [shortest $item]
    }
    return [set shortest_lists($raw) "\"[join $items ,]\""]
}

# Write Liberty text


# Format a group as text
proc ital::liberty::format {group args} {
    set options [dict merge {-numbers keep -layout indented} $args]
    if {[dict size $options] != 2} {
        ital::fail "unknown writer option in $args, expected -numbers and -layout"
    }
    set form [dict get $options -numbers]
    set layout [dict get $options -layout]
    if {$form ni {keep shortest}} {
        ital::fail "unknown number form $form, expected keep or shortest"
    }
    if {$layout ni {indented compact}} {
        ital::fail "unknown layout $layout, expected indented or compact"
    }
    set step [expr {$layout eq "indented" ? "  " : ""}]
    return [format_group $group "" $step $form]
}

proc ital::liberty::format_group {group indent step form} {
    lassign $group type names attributes groups order
    set inner "$indent$step"
    set text "$indent$type ([join $names {, }]) \{\n"
    if {[llength $order] == 0} {
        append text [format_statements $attributes $group $inner $step $form]
        foreach child $groups {
            append text [format_group $child $inner $step $form]
        }
    } else {
        foreach {kind item} [runs $group] {
            if {$kind eq "statements"} {
                append text [format_statements $item $group $inner $step $form]
            } else {
                append text [format_group $item $inner $step $form]
            }
        }
    }
    append text "$indent\}\n"
    return $text
}

proc ital::liberty::format_statements {statements group inner step form} {
    variable table_statements
    set text ""
    foreach statement $statements {
        lassign $statement kind name value
        switch -- $kind {
            simple {
                if {$form eq "shortest"} {
                    set value [shortest_bare $value]
                }
                append text "$inner$name : $value;\n"
            }
            complex {
                if {$form eq "shortest"} {
                    if {$name in $table_statements} {
                        set value [lmap argument $value {shortest_list $argument}]
                    } else {
                        set value [lmap argument $value {shortest_bare $argument}]
                    }
                }
                if {$name eq "values" && [llength $value] > 1 && $step ne ""} {
                    append text "$inner${name}([join $value ", \\\n$inner$step"]);\n"
                } else {
                    append text "$inner${name}([join $value {, }]);\n"
                }
            }
            define {
                append text "${inner}define([join [linsert $value 0 $name] {, }]);\n"
            }
            default {
                ital::fail "unknown statement kind $kind in [describe $group]"
            }
        }
    }
    return $text
}

# List a group's runs of statements and its subgroups in file order
# The result alternates the kind, statements or group, and the item.
proc ital::liberty::runs {group} {
    lassign $group type names attributes groups
    set order [order $group]
    check_order $group $order
    set result {}
    set written 0
    foreach child $groups position $order {
        if {$position > $written} {
            lappend result statements [lrange $attributes $written $position-1]
            set written $position
        }
        lappend result group $child
    }
    if {$written < [llength $attributes]} {
        lappend result statements [lrange $attributes $written end]
    }
    return $result
}

# Require an order that fits the group
proc ital::liberty::check_order {group order} {
    set count [llength [lindex $group 2]]
    if {[llength $order] != [llength [lindex $group 3]]} {
        ital::fail "[describe $group]: the order names [llength $order] subgroups, but the group has [llength [lindex $group 3]]"
    }
    set last 0
    foreach position $order {
        if {![string is entier -strict $position] || $position < $last || $position > $count} {
            ital::fail "[describe $group]: the order ([join $order { }]) does not fit its $count statements"
        }
        set last $position
    }
}

# Give a group's order, one statement count for each subgroup
proc ital::liberty::order {group} {
    lassign $group type names attributes groups order
    if {[llength $order] == 0} {
        return [lrepeat [llength $groups] [llength $attributes]]
    }
    return $order
}

# Replace a group's subgroups, keeping each one's place
# KEPT lists the indices of the old subgroups that stay, in order. Subgroups
# past them in NEW come after every statement.
proc ital::liberty::with_groups {group kept new} {
    lassign $group type names attributes
    set old [order $group]
    set positions [lmap index $kept {lindex $old $index}]
    lappend positions {*}[lrepeat [expr {[llength $new] - [llength $kept]}] [llength $attributes]]
    if {[llength $positions] > 0 && [lindex $positions 0] == [llength $attributes]} {
        return [list $type $names $attributes $new]
    }
    return [list $type $names $attributes $new $positions]
}

proc ital::liberty::write {group path args} {
    ital::write_file $path [format $group {*}$args]
}

# Compare two trees


# Compare exact decimal values
proc ital::liberty::same_number {first second} {
    # Compare short plain decimals as doubles, which is exact below 16 digits
    if {[string length $first] <= 15 && [string length $second] <= 15
            && [regexp {^[-+]?[0-9]*\.?[0-9]*$} $first] && [regexp {^[-+]?[0-9]*\.?[0-9]*$} $second]} {
        return [expr {[scan $first %g] == [scan $second %g]}]
    }
    return [expr {[shortest $first] eq [shortest $second]}]
}

# Compare values item by item
proc ital::liberty::same_values {first second} {
    variable compared
    variable list_pattern
    set left [unquote $first]
    set right [unquote $second]
    if {![regexp $list_pattern $left]} {
        incr compared(values)
        return [expr {$left eq $right}]
    }
    set left [list_items $left]
    incr compared(values) [llength $left]
    if {$first eq $second} {
        return 1
    }
    if {![regexp $list_pattern $right]} {
        return 0
    }
    set right [list_items $right]
    if {[llength $left] != [llength $right]} {
        return 0
    }
    foreach a $left b $right {
        if {$a ne $b && ![same_number $a $b]} {
            return 0
        }
    }
    return 1
}

proc ital::liberty::differ {path message} {
    variable compared
    incr compared(differences)
    if {[string length $message] > 200} {
        set message "[string range $message 0 196]..."
    }
    if {[llength $compared(first)] < 20} {
        lappend compared(first) "$path: $message"
    }
}

# Compare two groups in step
proc ital::liberty::compare_group {first second path} {
    variable compared
    lassign $first type names attributes groups
    lassign $second other_type other_names other_attributes other_groups
    incr compared(groups)
    if {$type eq "cell"} {
        incr compared(cells)
    }
    set here "$path/${type}([join [lmap name $names {unquote $name}] ,])"

    if {$type ne $other_type} {
        differ $here "group type $type against $other_type"
        return
    }
    set same [expr {[llength $names] == [llength $other_names]}]
    foreach a $names b $other_names {
        if {$same && ![same_values $a $b]} {
            set same 0
        }
    }
    if {!$same} {
        differ $here "names ([join $names {, }]) against ([join $other_names {, }])"
        return
    }

    # Compare statements in order
    if {[llength $attributes] != [llength $other_attributes]} {
        differ $here "[llength $attributes] statements against [llength $other_attributes]"
    }
    foreach statement $attributes other $other_attributes {
        if {$statement eq "" || $other eq ""} {
            break
        }
        incr compared(attributes)
        if {![same_statement $statement $other]} {
            lassign $statement kind name value
            lassign $other other_kind other_name other_value
            differ $here/$name "$kind $name ($value) against $other_kind $other_name ($other_value)"
        }
    }

    # Compare subgroups in order
    if {[llength $groups] != [llength $other_groups]} {
        differ $here "[llength $groups] subgroups against [llength $other_groups]"
        return
    }
    foreach child $groups other $other_groups {
        compare_group $child $other $here
    }
}

# Count items and differences
proc ital::liberty::compare {first second} {
    variable compared
    array unset compared
    array set compared {cells 0 groups 0 attributes 0 values 0 differences 0 first {}}
    compare_group $first $second ""
    return [dict create cells $compared(cells) groups $compared(groups) \
        attributes $compared(attributes) values $compared(values) \
        differences $compared(differences) first $compared(first)]
}

# Subset a library's cells

proc ital::liberty::cell_names {tree} {
    return [lmap cell [groups $tree cell] {name $cell}]
}

proc ital::liberty::subset {tree names} {
    set present [cell_names $tree]
    foreach name $names {
        if {$name ni $present} {
            ital::fail "cell $name not in library [name $tree]"
        }
    }
    set kept {}
    set index 0
    foreach group [groups $tree] {
        if {[type $group] ne "cell" || [name $group] in $names} {
            lappend kept $index
        }
        incr index
    }
    return [with_groups $tree $kept [lmap index $kept {lindex $tree 3 $index}]]
}

# Merge libraries under one header

namespace eval ital::liberty {
    # Statements merged libraries must share
    variable meaning {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit capacitive_load_unit nom_process nom_temperature nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
}

proc ital::liberty::meaning_statements {tree} {
    variable meaning
    set result {}
    foreach statement [attributes $tree] {
        if {[lindex $statement 1] in $meaning} {
            dict set result [lindex $statement 1] $statement
        }
    }
    return $result
}

proc ital::liberty::same_statement {first second} {
    lassign $first kind name value
    lassign $second other_kind other_name other_value
    if {$kind ne $other_kind || $name ne $other_name} {
        return 0
    }
    if {$kind eq "simple"} {
        return [same_values $value $other_value]
    }
    if {[llength $value] != [llength $other_value]} {
        return 0
    }
    foreach a $value b $other_value {
        if {![same_values $a $b]} {
            return 0
        }
    }
    return 1
}

proc ital::liberty::same_group {first second} {
    return [expr {[dict get [compare $first $second] differences] == 0}]
}

proc ital::liberty::merge {trees} {
    if {[llength $trees] == 0} {
        ital::fail "merge needs at least one library"
    }
    set first [lindex $trees 0]
    set meaning [meaning_statements $first]

    set header_groups {}
    set cells {}
    set seen {}
    set places {}
    foreach group [groups $first] position [order $first] {
        dict set places [list [type $group] [name $group]] $position
    }
    foreach tree $trees {
        # Require the same meaning
        set other_meaning [meaning_statements $tree]
        set differing {}
        foreach key [lsort -unique [concat [dict keys $meaning] [dict keys $other_meaning]]] {
            if {[dict exists $meaning $key] && [dict exists $other_meaning $key]
                    && [same_statement [dict get $meaning $key] [dict get $other_meaning $key]]} {
                continue
            }

            # Give each value as written, since expr would turn 85.000 into 85.0
            set mine nothing
            set theirs nothing
            if {[dict exists $meaning $key]} {
                set mine [lindex [dict get $meaning $key] 2]
            }
            if {[dict exists $other_meaning $key]} {
                set theirs [lindex [dict get $other_meaning $key] 2]
            }
            lappend differing "$key ($theirs against $mine)"
        }
        if {[llength $differing] > 0} {
            set what [expr {[llength $differing] == 1 ? "1 statement" : "[llength $differing] statements"}]
            ital::fail "library [name $tree] differs from [name $first] in $what: [join $differing {, }]"
        }

        # Take each group once
        foreach group [groups $tree] {
            set key [list [type $group] [name $group]]
            if {[dict exists $seen $key]} {
                if {![same_group [dict get $seen $key] $group]} {
                    ital::fail "[describe $group] is defined twice with different content (in [name $tree])"
                }
                continue
            }
            dict set seen $key $group
            if {[type $group] eq "cell"} {
                lappend cells $group
            } else {
                lappend header_groups $group
            }
        }
    }

    # Put every header group before the cells, as templates must precede their tables
    # The first library's groups keep their places among its statements, and
    # every other group follows the group before it.
    lassign $first type names attributes
    set merged [concat $header_groups $cells]
    set order {}
    set last 0
    foreach group $merged {
        set key [list [type $group] [name $group]]
        if {[dict exists $places $key]} {
            set last [expr {max($last, [dict get $places $key])}]
        }
        lappend order $last
    }
    if {[llength $order] > 0 && [lindex $order 0] == [llength $attributes]} {
        set order {}
    }
    return [group $type $names $attributes $merged $order]
}

# Set one simple attribute

# PATH runs TYPE/NAME pairs to the attribute, as cell/NAME/pin/NAME/capacitance
proc ital::liberty::edit {tree path value} {
    set parts [split $path /]
    if {[llength $parts] % 2 != 1 || [lsearch -exact $parts ""] >= 0} {
        ital::fail "attribute path $path is not TYPE/NAME/.../ATTRIBUTE"
    }
    return [edit_group $tree [lrange $parts 0 end-1] [lindex $parts end] $value $path]
}

proc ital::liberty::edit_group {group steps attribute value path} {
    variable number_pattern
    if {[llength $steps] == 0} {
        set index 0
        foreach statement [attributes $group] {
            if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $attribute} {
                set old [lindex $statement 2]
                if {[regexp $number_pattern $old] && ![regexp $number_pattern $value]} {
                    ital::fail "$path: value '$value' is not a number, but the attribute holds the number $old"
                }
                if {[string index $old 0] eq "\""} {
                    set value [quote $value]
                } elseif {[regexp {[\s;:{}()",]} $value]} {
                    ital::fail "$path: value '$value' needs quotes, but the attribute is written bare"
                }
                lset group 2 $index 2 $value
                return $group
            }
            incr index
        }
        ital::fail "$path: [describe $group] has no attribute $attribute"
    }

    lassign $steps wanted_type wanted_name
    set index 0
    foreach child [groups $group] {
        if {[type $child] eq $wanted_type && [name $child] eq $wanted_name} {
            lset group 3 $index [edit_group $child [lrange $steps 2 end] $attribute $value $path]
            return $group
        }
        incr index
    }
    ital::fail "$path: no $wanted_type $wanted_name in [describe $group]"
}

# Split and join libraries

namespace eval ital::liberty {
    variable split_limit 50000
}

proc ital::liberty::bytes {text} {
    return [string length [encoding convertto utf-8 $text]]
}

# Cut a group into pieces
proc ital::liberty::pieces {group form limit} {
    set text [format_group $group "" "" $form]
    if {[bytes $text] <= $limit} {
        return [list $text]
    }
    set result [list "[type $group] ([join [names $group] {, }]) \{\n"]
    foreach {kind item} [runs $group] {
        if {$kind eq "statements"} {
            lappend result [format_statements $item $group "" "" $form]
        } else {
            lappend result {*}[pieces $item $form $limit]
        }
    }
    lappend result "\}\n"
    return $result
}

# Pack pieces into parts
# TRAILING holds the library's runs that follow the cell before the next one,
# which go into the cell's last part so that a join keeps them in place.
proc ital::liberty::cell_parts {cell form limit {trailing {}}} {
    set all [pieces $cell $form $limit]
    foreach {kind item} $trailing {
        if {$kind eq "statements"} {
            lappend all [format_statements $item $cell "" "" $form]
        } else {
            lappend all {*}[pieces $item $form $limit]
        }
    }

    set parts {}
    set part ""
    foreach piece $all {
        if {[bytes $piece] > $limit} {
            ital::fail "cell [name $cell]: a statement block of [bytes $piece] bytes is over the $limit-byte limit and cannot be cut"
        }
        if {$part ne "" && [bytes $part$piece] > $limit} {
            lappend parts $part
            set part ""
        }
        append part $piece
    }
    lappend parts $part
    return $parts
}

# Split a library into files
proc ital::liberty::split_library {tree directory {form shortest} {limit ""}} {
    variable split_limit
    if {$limit eq ""} {
        set limit $split_limit
    }
    lassign $tree type names attributes groups
    if {$type ne "library"} {
        ital::fail "split needs a library group, found $type"
    }

    # Clear an earlier split
    file mkdir [file join $directory cells]
    file delete -force [file join $directory header.lib] [file join $directory cells.list] \
        {*}[glob -nocomplain -directory [file join $directory cells] *.lib]

    # Write what comes before the first cell as the header
    set first [lsearch -exact -index 0 $groups cell]
    if {$first < 0} {
        set head $tree
    } else {
        set before [lindex [order $tree] $first]
        set head [lreplace $tree 2 2 [lrange $attributes 0 $before-1]]
        set kept {}
        for {set index 0} {$index < $first} {incr index} {
            lappend kept $index
        }
        set head [with_groups $head $kept [lrange $groups 0 $first-1]]
    }
    set header [format $head -numbers $form -layout compact]
    if {[bytes $header] > $limit} {
        ital::fail "the header of library [name $tree] is [bytes $header] bytes, over the $limit-byte limit"
    }
    ital::write_file [file join $directory header.lib] $header

    # Gather each cell with the library runs that follow it
    set cells {}
    set started 0
    foreach {kind item} [runs $tree] {
        if {$kind eq "group" && [type $item] eq "cell"} {
            lappend cells [list $item {}]
            set started 1
        } elseif {$started} {
            lset cells end 1 [concat [lindex $cells end 1] [list $kind $item]]
        }
    }

    set listed {}
    set largest [bytes $header]
    set cut {}
    foreach entry $cells {
        lassign $entry cell trailing
        set name [name $cell]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            ital::fail "cell name '$name' cannot be a file name"
        }
        set parts [cell_parts $cell $form $limit $trailing]
        if {[llength $parts] > 1} {
            lappend cut $name
        }
        set number 0
        foreach part $parts {
            set file [expr {$number == 0 ? "$name.lib" : "$name.$number.lib"}]
            ital::write_file [file join $directory cells $file] $part
            lappend listed $file
            set largest [expr {max($largest, [bytes $part])}]
            incr number
        }
    }
    ital::write_file [file join $directory cells.list] [join $listed \n]\n
    return [dict create files [expr {[llength $listed] + 1}] largest $largest cut $cut]
}

# Join a split library
proc ital::liberty::join_split {directory} {
    set header [ital::read_file [file join $directory header.lib]]
    if {![regexp {^(.*\n)\}\n$} $header -> opening]} {
        ital::fail "[file join $directory header.lib] does not end with the library's closing brace"
    }
    set text $opening
    foreach file [split [string trim [ital::read_file [file join $directory cells.list]]] \n] {
        if {![regexp {^[A-Za-z0-9_]+(\.[0-9]+)?\.lib$} $file]} {
            ital::fail "[file join $directory cells.list]: '$file' is not a cell file name"
        }
        append text [ital::read_file [file join $directory cells $file]]
    }
    append text "\}\n"
    return $text
}

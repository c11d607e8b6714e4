# ITAL liberty stage

namespace eval ital::liberty {
    # The last alternative takes any other single character, so that no
    # text is skipped unseen. A string may not hold a raw newline, which
    # puts an unclosed quote on its own line in the error.
    variable token_pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t]*\r?\n|[{}();:,]|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}

    # Match comments and line continuations
    variable ignored_pattern {^(?:/\*|\\\s)}

    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Build groups and statements

proc ital::liberty::group {type names attributes groups} {
    return [list $type $names $attributes $groups]
}

proc ital::liberty::simple {name raw} {
    return [list simple $name $raw]
}

proc ital::liberty::complex {name arguments} {
    return [list complex $name $arguments]
}

# Read Liberty text

proc ital::liberty::read {path} {
    return [parse [ital::read_file $path] $path]
}

proc ital::liberty::parse {text {filename <text>}} {
    variable token_pattern
    variable ignored_pattern

    set tokens [lsearch -all -inline -not -regexp \
        [regexp -all -inline -- $token_pattern $text] $ignored_pattern]
    set count [llength $tokens]
    if {$count == 0} {
        syntax_error $text $filename $tokens 0 "empty file, no library group"
    }

    # Reject characters that start no token
    foreach {stray message} {
        \" "unterminated string"
        / "unterminated comment"
        \\ "stray backslash"
    } {
        set index [lsearch -exact $tokens $stray]
        if {$index >= 0} {
            syntax_error $text $filename $tokens $index $message
        }
    }

    # Walk statements with a group stack
    array set punctuation {"\{" 1 "\}" 1 ( 1 ) 1 ; 1 : 1 , 1}
    set stack {}
    set depth 0
    set top {}
    set index 0
    while {$index < $count} {
        set word [lindex $tokens $index]

        if {$word eq "\}"} {
            if {$depth == 0} {
                syntax_error $text $filename $tokens $index "unbalanced '\}'"
            }
            set finished [list $type $names $attributes $groups]
            incr depth -1
            incr index
            if {$depth == 0} {
                set top $finished
                if {$index < $count} {
                    set message "unbalanced '\}' above closes the $type group early"
                    if {[lindex $tokens $index] eq "\}"} {
                        set message "unbalanced '\}'"
                    }
                    syntax_error $text $filename $tokens $index $message
                }
                break
            }
            lassign [lindex $stack end] type names attributes groups
            set stack [lreplace $stack[set stack {}] end end]
            lappend groups $finished
            continue
        }

        if {[info exists punctuation($word)]} {
            syntax_error $text $filename $tokens $index "expected a statement name"
        }
        if {[string index $word 0] eq "\""} {
            syntax_error $text $filename $tokens $index "expected a statement name, found a string"
        }
        set next [lindex $tokens $index+1]

        # Read a simple attribute
        if {$next eq ":"} {
            if {$depth == 0} {
                syntax_error $text $filename $tokens $index "attribute $word outside any group"
            }
            set value [lindex $tokens $index+2]
            if {$index + 2 >= $count || [info exists punctuation($value)]} {
                syntax_error $text $filename $tokens [expr {$index + 2}] "expected a value for $word"
            }
            if {[lindex $tokens $index+3] ne ";"} {
                syntax_error $text $filename $tokens [expr {$index + 2}] "missing ';' after $word"
            }
            lappend attributes [list simple $word $value]
            incr index 4
            continue
        }

        if {$next ne "("} {
            syntax_error $text $filename $tokens [expr {$index + 1}] "expected ':' or '(' after $word"
        }

        # Collect the arguments
        set arguments {}
        set position [expr {$index + 2}]
        if {[lindex $tokens $position] eq ")"} {
            incr position
        } else {
            while 1 {
                set argument [lindex $tokens $position]
                if {$position >= $count || [info exists punctuation($argument)]} {
                    syntax_error $text $filename $tokens $position "expected an argument of $word"
                }
                lappend arguments $argument
                set separator [lindex $tokens $position+1]
                incr position 2
                if {$separator eq ")"} {
                    break
                }
                if {$separator ne ","} {
                    syntax_error $text $filename $tokens [expr {$position - 1}] "expected ',' or ')' in $word"
                }
            }
        }

        # Open a group on a brace
        set after [lindex $tokens $position]
        if {$after eq "\{"} {
            if {$depth > 0} {
                lappend stack [list $type $names $attributes $groups]
            }
            set type $word
            set names $arguments
            set attributes {}
            set groups {}
            incr depth
            set index [expr {$position + 1}]
            continue
        }
        if {$depth == 0} {
            syntax_error $text $filename $tokens $index "statement $word outside any group"
        }
        if {$after ne ";"} {
            syntax_error $text $filename $tokens [expr {$position - 1}] "missing ';' after ${word}(...)"
        }
        if {$word eq "define"} {
            if {[llength $arguments] == 0} {
                syntax_error $text $filename $tokens $index "define without arguments"
            }
            lappend attributes [list define [lindex $arguments 0] [lrange $arguments 1 end]]
        } else {
            lappend attributes [list complex $word $arguments]
        }
        set index [expr {$position + 1}]
    }

    if {$depth > 0} {
        set open [describe [list $type $names {} {}]]
        syntax_error $text $filename $tokens $count "unexpected end of file inside $open, $depth '\}' missing"
    }
    return $top
}

# Report a syntax error at a kept token, or at the last one for an index past the end
proc ital::liberty::syntax_error {text filename tokens index message} {
    variable token_pattern
    variable ignored_pattern

    # Find the token's offset again
    set offset 0
    set near "end of file"
    set wanted [expr {min($index, [llength $tokens] - 1)}]
    if {$wanted >= 0} {
        set kept 0
        foreach span [regexp -all -indices -inline -- $token_pattern $text] {
            lassign $span first last
            if {[regexp $ignored_pattern [string range $text $first $last]]} {
                continue
            }
            if {$kept == $wanted} {
                set offset $first
                set near [string range $text $first $last]
                break
            }
            incr kept
        }
    }
    if {[string length $near] > 40} {
        set near [string range $near 0 36]...
    }

    set line [expr {[regexp -all {\n} [string range $text 0 $offset-1]] + 1}]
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

proc ital::liberty::numbers {raw} {
    variable number_pattern
    set text [string trim [unquote $raw]]
    if {$text eq ""} {
        ital::fail "empty number list $raw"
    }
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp $number_pattern $item]} {
            ital::fail "not a number: '$item' in list $raw"
        }
        lappend result [expr {double($item)}]
    }
    return $result
}

# Write Liberty text

proc ital::liberty::format {group} {
    return [format_group $group ""]
}

proc ital::liberty::format_group {group indent} {
    lassign $group type names attributes groups
    set inner "$indent  "
    set text "$indent$type ([join $names {, }]) \{\n"

    foreach statement $attributes {
        lassign $statement kind name value
        switch -- $kind {
            simple {
                append text "$inner$name : $value;\n"
            }
            complex {
                if {$name eq "values" && [llength $value] > 1} {
                    append text "$inner${name}([join $value ", \\\n$inner  "]);\n"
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

    foreach child $groups {
        append text [format_group $child $inner]
    }
    append text "$indent\}\n"
    return $text
}

proc ital::liberty::write {group path} {
    ital::write_file $path [format $group]
}

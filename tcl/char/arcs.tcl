# ITAL arcs stage

namespace eval ital::arcs {}

# An expression tree is one of these lists:
#   {pin NAME}  {const 0}  {const 1}  {not TREE}
#   {and LEFT RIGHT}  {or LEFT RIGHT}  {xor LEFT RIGHT}
# NOT binds tightest, then XOR, then AND, then OR. XOR sits above AND
# because OpenSTA and Yosys both read "A ^ B & C" as "(A ^ B) & C".

proc ital::arcs::parse {text} {
    set tokens [tokens $text]
    if {[llength $tokens] == 0} {
        garbled $text "it is empty"
    }
    set position 0
    set tree [parse_or $text $tokens position]

    # Reject leftovers
    if {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind value column
        if {$kind eq ")"} {
            garbled $text "unbalanced parenthesis at character $column"
        }
        garbled $text "unexpected '$value' at character $column"
    }
    return $tree
}

proc ital::arcs::garbled {text reason} {
    ital::fail "cannot read function \"$text\": $reason"
}

# Tokenise as {KIND VALUE COLUMN}
proc ital::arcs::tokens {text} {
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set character [string index $text $index]
        set column [expr {$index + 1}]
        if {[string is space $character]} {
            incr index
            continue
        }
        if {[regexp -start $index {\A[A-Za-z_][A-Za-z0-9_]*} $text name]} {
            lappend tokens [list name $name $column]
            incr index [string length $name]
            continue
        }
        if {[regexp -start $index {\A[0-9]+} $text digits]} {
            if {$digits ni {0 1}} {
                garbled $text "constant $digits at character $column is neither 0 nor 1"
            }
            lappend tokens [list const $digits $column]
            incr index [string length $digits]
            continue
        }
        switch -- $character {
            ! - ' - ( - ) - ^ {
                lappend tokens [list $character $character $column]
            }
            & - * {
                lappend tokens [list and $character $column]
            }
            | - + {
                lappend tokens [list or $character $column]
            }
            default {
                garbled $text "unknown character '$character' at character $column"
            }
        }
        incr index
    }
    return $tokens
}

proc ital::arcs::parse_or {text tokens position_variable} {
    upvar 1 $position_variable position
    set tree [parse_and $text $tokens position]
    while {[lindex $tokens $position 0] eq "or"} {
        incr position
        set tree [list or $tree [parse_and $text $tokens position]]
    }
    return $tree
}

# Read juxtaposed operands as AND, as the Liberty syntax allows
proc ital::arcs::parse_and {text tokens position_variable} {
    upvar 1 $position_variable position
    set tree [parse_xor $text $tokens position]
    while {1} {
        set kind [lindex $tokens $position 0]
        if {$kind eq "and"} {
            incr position
        } elseif {$kind ni {name const ( !}} {
            break
        }
        set tree [list and $tree [parse_xor $text $tokens position]]
    }
    return $tree
}

proc ital::arcs::parse_xor {text tokens position_variable} {
    upvar 1 $position_variable position
    set tree [parse_not $text $tokens position]
    while {[lindex $tokens $position 0] eq "^"} {
        incr position
        set tree [list xor $tree [parse_not $text $tokens position]]
    }
    return $tree
}

proc ital::arcs::parse_not {text tokens position_variable} {
    upvar 1 $position_variable position
    if {[lindex $tokens $position 0] eq "!"} {
        incr position
        return [list not [parse_not $text $tokens position]]
    }
    set tree [parse_operand $text $tokens position]
    while {[lindex $tokens $position 0] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc ital::arcs::parse_operand {text tokens position_variable} {
    upvar 1 $position_variable position
    if {$position >= [llength $tokens]} {
        if {$position == 0} {
            garbled $text "it is empty"
        }
        lassign [lindex $tokens end] kind value column
        if {$kind eq "("} {
            garbled $text "unbalanced parenthesis at character $column"
        }
        garbled $text "operator '$value' at character $column has no right operand"
    }
    lassign [lindex $tokens $position] kind value column
    incr position
    switch -- $kind {
        name {
            return [list pin $value]
        }
        const {
            return [list const $value]
        }
        ( {
            set tree [parse_or $text $tokens position]
            if {[lindex $tokens $position 0] ne ")"} {
                garbled $text "unbalanced parenthesis at character $column"
            }
            incr position
            return $tree
        }
        default {
            garbled $text "expected a pin, 0, 1, ! or ( at character $column, found '$value'"
        }
    }
}

proc ital::arcs::evaluate {tree values} {
    set operands [lassign $tree kind]
    switch -- $kind {
        pin {
            set name [lindex $operands 0]
            if {![dict exists $values $name]} {
                ital::fail "no level given for pin $name"
            }
            set level [dict get $values $name]
            if {$level ni {0 1}} {
                ital::fail "level of pin $name is \"$level\", not 0 or 1"
            }
            return $level
        }
        const {
            return [lindex $operands 0]
        }
        not {
            return [expr {1 - [evaluate [lindex $operands 0] $values]}]
        }
        and {
            lassign $operands left right
            return [expr {[evaluate $left $values] & [evaluate $right $values]}]
        }
        or {
            lassign $operands left right
            return [expr {[evaluate $left $values] | [evaluate $right $values]}]
        }
        xor {
            lassign $operands left right
            return [expr {[evaluate $left $values] ^ [evaluate $right $values]}]
        }
        default {
            ital::fail "not an expression tree: $tree"
        }
    }
}

proc ital::arcs::variables {tree} {
    set names {}
    collect $tree names
    return $names
}

proc ital::arcs::collect {tree names_variable} {
    upvar 1 $names_variable names
    set operands [lassign $tree kind]
    switch -- $kind {
        pin {
            set name [lindex $operands 0]
            if {$name ni $names} {
                lappend names $name
            }
        }
        const {}
        not - and - or - xor {
            foreach operand $operands {
                collect $operand names
            }
        }
        default {
            ital::fail "not an expression tree: $tree"
        }
    }
}

# Find the side states of INPUT
# Each entry is {STATE LOW HIGH}, with the output levels
proc ital::arcs::side_states {tree inputs input} {
    set used [variables $tree]
    set others {}
    foreach pin $inputs {
        if {$pin ne $input && $pin in $used} {
            lappend others $pin
        }
    }

    # Count up, first input as MSB
    set count [llength $others]
    set result {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set state {}
        foreach pin $inputs {
            if {$pin eq $input} {
                continue
            }
            set bit [lsearch -exact $others $pin]
            if {$bit < 0} {
                dict set state $pin 0
            } else {
                dict set state $pin [expr {($number >> ($count - 1 - $bit)) & 1}]
            }
        }
        set low [evaluate $tree [dict replace $state $input 0]]
        set high [evaluate $tree [dict replace $state $input 1]]
        if {$low != $high} {
            lappend result [list $state $low $high]
        }
    }
    return $result
}

proc ital::arcs::unate {tree input} {
    set used [variables $tree]
    if {$input ni $used} {
        return none
    }
    set senses {}
    foreach entry [side_states $tree $used $input] {
        lappend senses [expr {[lindex $entry 2] ? "positive" : "negative"}]
    }
    set senses [lsort -unique $senses]
    switch -- $senses {
        positive {return positive_unate}
        negative {return negative_unate}
        {negative positive} {return non_unate}
        default {return none}
    }
}

proc ital::arcs::find {inputs functions} {
    if {[llength $inputs] == 0} {
        ital::fail "cell has no input pins"
    }
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        ital::fail "input pin list repeats a pin: $inputs"
    }
    if {[catch {dict size $functions} size] || $size == 0} {
        ital::fail "output functions must be a dict of output pin and function text, got \"$functions\""
    }

    set arcs {}
    dict for {output text} $functions {
        set tree [parse $text]
        set used [variables $tree]
        foreach pin $used {
            if {$pin ni $inputs} {
                ital::fail "function of $output \"$text\" uses $pin, which is not an input of the cell ($inputs)"
            }
        }

        foreach input $inputs {
            if {$input ni $used} {
                continue
            }

            # Split side states by sense
            set positive {}
            set negative {}
            foreach entry [side_states $tree $inputs $input] {
                lassign $entry state low high
                if {$high} {
                    lappend positive $state
                } else {
                    lappend negative $state
                }
            }

            # Add one arc per sense
            if {[llength $positive] > 0} {
                lappend arcs [dict create output $output input $input sense positive_unate \
                    states $positive initial [lrepeat [llength $positive] 0]]
            }
            if {[llength $negative] > 0} {
                lappend arcs [dict create output $output input $input sense negative_unate \
                    states $negative initial [lrepeat [llength $negative] 1]]
            }
        }
    }
    return $arcs
}

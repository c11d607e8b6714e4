# ITAL arcs stage

namespace eval ital::arcs {}

# An expression tree is one of these lists:
#   {pin NAME}  {const 0}  {const 1}  {not TREE}
#   {and LEFT RIGHT}  {or LEFT RIGHT}  {xor LEFT RIGHT}
# NOT binds tightest, then XOR, then AND, then OR. XOR sits above AND
# because OpenSTA and Yosys both read "A ^ B & C" as "(A ^ B) & C".

proc ital::arcs::parse {text} {
    set tokens [Tokens $text]
    if {[llength $tokens] == 0} {
        Garbled $text "it is empty"
    }
    set position 0
    set tree [ParseOr $text $tokens position]

    # Reject leftovers
    if {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind value column
        if {$kind eq ")"} {
            Garbled $text "unbalanced parenthesis at character $column"
        }
        Garbled $text "unexpected '$value' at character $column"
    }
    return $tree
}

proc ital::arcs::Garbled {text reason} {
    ital::fail "cannot read function \"$text\": $reason"
}

# Split into {KIND VALUE COLUMN} triples, columns counted from 1
proc ital::arcs::Tokens {text} {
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
                Garbled $text "constant $digits at character $column is neither 0 nor 1"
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
                Garbled $text "unknown character '$character' at character $column"
            }
        }
        incr index
    }
    return $tokens
}

proc ital::arcs::ParseOr {text tokens positionName} {
    upvar 1 $positionName position
    set tree [ParseAnd $text $tokens position]
    while {[lindex $tokens $position 0] eq "or"} {
        incr position
        set tree [list or $tree [ParseAnd $text $tokens position]]
    }
    return $tree
}

# Read juxtaposed operands as AND, as the Liberty syntax allows
proc ital::arcs::ParseAnd {text tokens positionName} {
    upvar 1 $positionName position
    set tree [ParseXor $text $tokens position]
    while {1} {
        set kind [lindex $tokens $position 0]
        if {$kind eq "and"} {
            incr position
        } elseif {$kind ni {name const ( !}} {
            break
        }
        set tree [list and $tree [ParseXor $text $tokens position]]
    }
    return $tree
}

proc ital::arcs::ParseXor {text tokens positionName} {
    upvar 1 $positionName position
    set tree [ParseNot $text $tokens position]
    while {[lindex $tokens $position 0] eq "^"} {
        incr position
        set tree [list xor $tree [ParseNot $text $tokens position]]
    }
    return $tree
}

proc ital::arcs::ParseNot {text tokens positionName} {
    upvar 1 $positionName position
    if {[lindex $tokens $position 0] eq "!"} {
        incr position
        return [list not [ParseNot $text $tokens position]]
    }
    set tree [ParseOperand $text $tokens position]
    while {[lindex $tokens $position 0] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc ital::arcs::ParseOperand {text tokens positionName} {
    upvar 1 $positionName position
    if {$position >= [llength $tokens]} {
        if {$position == 0} {
            Garbled $text "it is empty"
        }
        lassign [lindex $tokens end] kind value column
        if {$kind eq "("} {
            Garbled $text "unbalanced parenthesis at character $column"
        }
        Garbled $text "operator '$value' at character $column has no right operand"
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
            set tree [ParseOr $text $tokens position]
            if {[lindex $tokens $position 0] ne ")"} {
                Garbled $text "unbalanced parenthesis at character $column"
            }
            incr position
            return $tree
        }
        default {
            Garbled $text "expected a pin, 0, 1, ! or ( at character $column, found '$value'"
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
    Collect $tree names
    return $names
}

proc ital::arcs::Collect {tree namesName} {
    upvar 1 $namesName names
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
                Collect $operand names
            }
        }
        default {
            ital::fail "not an expression tree: $tree"
        }
    }
}

# Side states of INPUT on one output, each tagged with its output levels
proc ital::arcs::SideStates {tree inputs input} {
    set used [variables $tree]
    set others {}
    foreach pin $inputs {
        if {$pin ne $input && $pin in $used} {
            lappend others $pin
        }
    }

    # Count up with the first input as most significant bit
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
    foreach entry [SideStates $tree $used $input] {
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
            foreach entry [SideStates $tree $inputs $input] {
                lassign $entry state low high
                if {$high} {
                    lappend positive $state
                } else {
                    lappend negative $state
                }
            }

            # List positive before negative, one arc per sense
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

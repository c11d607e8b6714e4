# Arcs and side states

source [file join [file dirname [info script]] common.tcl]

# Evaluate two functions over every assignment of PINS
proc same_function {first second pins} {
    set left [ital::arcs::parse $first]
    set right [ital::arcs::parse $second]
    set count [llength $pins]
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set values {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set values $pin [expr {($number >> $bit) & 1}]
            incr bit -1
        }
        if {[ital::arcs::evaluate $left $values] != [ital::arcs::evaluate $right $values]} {
            return "differ at $values"
        }
    }
    return same
}

# Reduce arcs to output, input, sense and state count
proc arc_summary {arcs} {
    set result {}
    foreach arc $arcs {
        lappend result [list [dict get $arc output] [dict get $arc input] \
            [dict get $arc sense] [llength [dict get $arc states]]]
    }
    return $result
}

proc arc_of {arcs output input sense} {
    foreach arc $arcs {
        if {[dict get $arc output] eq $output && [dict get $arc input] eq $input
                && [dict get $arc sense] eq $sense} {
            return $arc
        }
    }
    return -code error "no arc $input to $output $sense"
}

puts "arcs: parsing and evaluation"

test parse-pin {a single pin, as the kit writes buf_8} {
    ital::arcs::parse "(A)"
} {pin A}

test parse-tree {operators give the documented tree} {
    ital::arcs::parse "!A1_N | B1 & 0 ^ C'"
} {or {not {pin A1_N}} {and {pin B1} {xor {const 0} {not {pin C}}}}}

test precedence-and-over-or {"A | B & C" is "A | (B & C)"} {
    list [ital::arcs::parse "A | B & C"] [same_function "A | B & C" "A | (B & C)" {A B C}] \
        [same_function "A | B & C" "(A | B) & C" {A B C}]
} {{or {pin A} {and {pin B} {pin C}}} same {differ at A 1 B 0 C 0}}

# OpenSTA's report_lib_cell prints "A ^ B & C" as (A^B)*C, and Yosys's
# read_liberty builds the same netlist
test precedence-xor-over-and {"A ^ B & C" is "(A ^ B) & C"} {
    list [same_function "A ^ B & C" "(A ^ B) & C" {A B C}] \
        [same_function "A ^ B & C" "A ^ (B & C)" {A B C}]
} {same {differ at A 1 B 0 C 0}}

test precedence-or-below-xor {"A | B ^ C" is "A | (B ^ C)"} {
    same_function "A | B ^ C" "A | (B ^ C)" {A B C}
} same

test precedence-not {"!A & B" negates A alone} {
    same_function "!A & B" "(!A) & B" {A B}
} same

test not-postfix {"A'" and "!A" agree} {
    list [same_function "A'" "!A" {A}] [ital::arcs::parse "A'"] [ital::arcs::parse "A''"]
} {same {not {pin A}} {not {not {pin A}}}}

test not-postfix-binds-operand {"A B'" is "A & !B"} {
    same_function "A B'" "A & !B" {A B}
} same

test juxtaposition {"A B" is an AND} {
    list [ital::arcs::parse "A B"] [same_function "A B" "A & B" {A B}] \
        [same_function "A (B | C)" "A & (B | C)" {A B C}]
} {{and {pin A} {pin B}} same same}

test star-plus {"A*B+C" is "(A & B) | C"} {
    same_function "A*B+C" "(A & B) | C" {A B C}
} same

test constants {0 and 1 are constants} {
    list [ital::arcs::evaluate [ital::arcs::parse "A | 1"] {A 0}] \
        [ital::arcs::evaluate [ital::arcs::parse "A & 0"] {A 1}] \
        [ital::arcs::evaluate [ital::arcs::parse "A & 1"] {A 1}]
} {1 0 1}

test evaluate-xor {XOR is one for unequal inputs only} {
    set tree [ital::arcs::parse "A ^ B"]
    lmap values {{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} {ital::arcs::evaluate $tree $values}
} {0 1 1 0}

test evaluate-missing-pin {a pin without a level fails} -body {
    ital::arcs::evaluate [ital::arcs::parse "A & B"] {A 1}
} -returnCodes error -errorCode ITAL -result {no level given for pin B}

test evaluate-bad-level {a level other than 0 or 1 fails} -body {
    ital::arcs::evaluate [ital::arcs::parse "A"] {A 2}
} -returnCodes error -errorCode ITAL -result {level of pin A is "2", not 0 or 1}

test variables-order {pins in order of first appearance, once each} {
    ital::arcs::variables [ital::arcs::parse "(A2_N&!B1) | (A1_N&!B2) | (A2_N&!B2) | 1"]
} {A2_N B1 A1_N B2}

puts "arcs: garbled functions"

foreach {name text reason} {
    empty "" "it is empty"
    blank "   " "it is empty"
    open-parenthesis "(A&B" "unbalanced parenthesis at character 1"
    close-parenthesis "A&B)" "unbalanced parenthesis at character 4"
    lone-parenthesis "(" "unbalanced parenthesis at character 1"
    empty-parentheses "()" "expected a pin, 0, 1, ! or ( at character 2, found ')'"
    trailing-and "A&" "operator '&' at character 2 has no right operand"
    trailing-or "A |" "operator '|' at character 3 has no right operand"
    trailing-not "A & !" "operator '!' at character 5 has no right operand"
    leading-and "& A" "expected a pin, 0, 1, ! or ( at character 1, found '&'"
    double-and "A && B" "expected a pin, 0, 1, ! or ( at character 4, found '&'"
    leading-postfix "'A" "expected a pin, 0, 1, ! or ( at character 1, found '''"
    unknown-character "A # B" "unknown character '#' at character 3"
    bus-bracket "A\[0\]" "unknown character '\[' at character 2"
    constant-two "A & 2" "constant 2 at character 5 is neither 0 nor 1"
} {
    test garbled-$name "\"$text\" fails naming the text" -body {
        ital::arcs::parse $text
    } -returnCodes error -errorCode ITAL -result "cannot read function \"$text\": $reason"
}

puts "arcs: kit cells"

test a2bb2oi-arcs {a2bb2oi_1 gives four arcs of three states each} {
    arc_summary [ital::arcs::find {A1_N A2_N B1 B2} \
        {Y "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"}]
} {{Y A1_N positive_unate 3} {Y A2_N positive_unate 3} {Y B1 negative_unate 3} {Y B2 negative_unate 3}}

# Y is (A1_N | A2_N) & !(B1 & B2): an A input needs the other A low and
# the B pair not both high, a B input needs the other B high and an A high
set a2bb2oi [ital::arcs::find {A1_N A2_N B1 B2} \
    {Y "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"}]

test a2bb2oi-A1_N-states {A1_N side states} {
    set arc [arc_of $a2bb2oi Y A1_N positive_unate]
    list [dict get $arc states] [dict get $arc initial]
} {{{A2_N 0 B1 0 B2 0} {A2_N 0 B1 0 B2 1} {A2_N 0 B1 1 B2 0}} {0 0 0}}

test a2bb2oi-A2_N-states {A2_N side states} {
    set arc [arc_of $a2bb2oi Y A2_N positive_unate]
    list [dict get $arc states] [dict get $arc initial]
} {{{A1_N 0 B1 0 B2 0} {A1_N 0 B1 0 B2 1} {A1_N 0 B1 1 B2 0}} {0 0 0}}

test a2bb2oi-B1-states {B1 side states} {
    set arc [arc_of $a2bb2oi Y B1 negative_unate]
    list [dict get $arc states] [dict get $arc initial]
} {{{A1_N 0 A2_N 1 B2 1} {A1_N 1 A2_N 0 B2 1} {A1_N 1 A2_N 1 B2 1}} {1 1 1}}

test a2bb2oi-B2-states {B2 side states} {
    set arc [arc_of $a2bb2oi Y B2 negative_unate]
    list [dict get $arc states] [dict get $arc initial]
} {{{A1_N 0 A2_N 1 B1 1} {A1_N 1 A2_N 0 B1 1} {A1_N 1 A2_N 1 B1 1}} {1 1 1}}

test buf8-arc {buf_8 gives one positive arc with one empty state} {
    ital::arcs::find {A} {X "(A)"}
} {{output X input A sense positive_unate states {{}} initial 0}}

test inv1-arc {inv_1 gives one negative arc} {
    ital::arcs::find {A} {Y "(!A)"}
} {{output Y input A sense negative_unate states {{}} initial 1}}

test nand2-arcs {nand2_1 needs the other input high} {
    ital::arcs::find {A B} {Y "(!A) | (!B)"}
} {{output Y input A sense negative_unate states {{B 1}} initial 1} {output Y input B sense negative_unate states {{A 1}} initial 1}}

test nor4b-arcs {nor4b_4 has one state for each input} {
    set arcs [ital::arcs::find {A B C D_N} {Y "(!A&!B&!C&D_N)"}]
    list [arc_summary $arcs] [dict get [arc_of $arcs Y D_N positive_unate] states]
} {{{Y A negative_unate 1} {Y B negative_unate 1} {Y C negative_unate 1} {Y D_N positive_unate 1}} {{A 0 B 0 C 0}}}

# S selects A1 when high, so Y follows S upward only when A0 is high and A1 low
test mux2i-select {mux2i_2 S gives a positive and a negative arc} {
    set arcs [ital::arcs::find {A0 A1 S} {Y "(!A0&!S) | (!A1&S)"}]
    list [arc_summary $arcs] \
        [dict get [arc_of $arcs Y S positive_unate] states] \
        [dict get [arc_of $arcs Y S negative_unate] states]
} {{{Y A0 negative_unate 2} {Y A1 negative_unate 2} {Y S positive_unate 1} {Y S negative_unate 1}} {{A0 1 A1 0}} {{A0 0 A1 1}}}

# The first state in binary order is negative, yet positive is listed first
test xnor3-arcs {xnor3 gives two arcs for each input, positive first} {
    set arcs [ital::arcs::find {A B C} {X "(!A&!B&!C) | (!A&B&C) | (A&!B&C) | (A&B&!C)"}]
    list [arc_summary $arcs] \
        [dict get [arc_of $arcs X A positive_unate] states] \
        [dict get [arc_of $arcs X A negative_unate] states] \
        [dict get [arc_of $arcs X A negative_unate] initial]
} {{{X A positive_unate 2} {X A negative_unate 2} {X B positive_unate 2} {X B negative_unate 2} {X C positive_unate 2} {X C negative_unate 2}} {{B 0 C 1} {B 1 C 0}} {{B 0 C 0} {B 1 C 1}} {1 1}}

set full_adder [ital::arcs::find {A B CIN} {
    COUT "(A&B) | (A&CIN) | (B&CIN)"
    SUM "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)"
}]

test fa-arcs {the full adder gives arcs for both outputs, output by output} {
    arc_summary $full_adder
} {{COUT A positive_unate 2} {COUT B positive_unate 2} {COUT CIN positive_unate 2} {SUM A positive_unate 2} {SUM A negative_unate 2} {SUM B positive_unate 2} {SUM B negative_unate 2} {SUM CIN positive_unate 2} {SUM CIN negative_unate 2}}

test fa-carry-states {COUT follows A when B and CIN differ} {
    dict get [arc_of $full_adder COUT A positive_unate] states
} {{B 0 CIN 1} {B 1 CIN 0}}

test fa-sum-states {SUM follows A upward when B and CIN agree} {
    list [dict get [arc_of $full_adder SUM CIN positive_unate] states] \
        [dict get [arc_of $full_adder SUM CIN negative_unate] states]
} {{{A 0 B 0} {A 1 B 1}} {{A 0 B 1} {A 1 B 0}}}

puts "arcs: absent inputs and bad cells"

test absent-input {an input absent from the function gets no arc and is held low} {
    ital::arcs::find {A B C} {Y "A & C"}
} {{output Y input A sense positive_unate states {{B 0 C 1}} initial 0} {output Y input C sense positive_unate states {{A 1 B 0}} initial 0}}

test absent-per-output {an input absent from one output still drives the other} {
    arc_summary [ital::arcs::find {A B} {X "A" Y "B"}]
} {{X A positive_unate 1} {Y B positive_unate 1}}

test redundant-input {an input that cannot change the output gets no arc} {
    arc_summary [ital::arcs::find {A B} {Y "A | (A & B)"}]
} {{Y A positive_unate 2}}

test constant-output {a constant output gets no arc} {
    ital::arcs::find {A} {Y "1"}
} {}

test unknown-pin {a function pin that is no input fails} -body {
    ital::arcs::find {A B} {Y "A & C"}
} -returnCodes error -errorCode ITAL -result {function of Y "A & C" uses C, which is not an input of the cell (A B)}

test garbled-in-find {a garbled function fails inside find} -body {
    ital::arcs::find {A B} {Y "A &"}
} -returnCodes error -errorCode ITAL -result {cannot read function "A &": operator '&' at character 3 has no right operand}

test no-inputs {a cell without inputs fails} -body {
    ital::arcs::find {} {Y "1"}
} -returnCodes error -errorCode ITAL -result {cell has no input pins}

test repeated-input {a repeated input pin fails} -body {
    ital::arcs::find {A B A} {Y "A & B"}
} -returnCodes error -errorCode ITAL -result {input pin list repeats a pin: A B A}

test functions-not-dict {an odd function list fails} -body {
    ital::arcs::find {A} {Y}
} -returnCodes error -errorCode ITAL -result {output functions must be a dict of output pin and function text, got "Y"}

test functions-empty {an empty function list fails} -body {
    ital::arcs::find {A} {}
} -returnCodes error -errorCode ITAL -result {output functions must be a dict of output pin and function text, got ""}

puts "arcs: unate helper"

test unate-senses {unate names the sense of each input} {
    list [ital::arcs::unate [ital::arcs::parse "A & !B"] A] \
        [ital::arcs::unate [ital::arcs::parse "A & !B"] B] \
        [ital::arcs::unate [ital::arcs::parse "A ^ B"] A] \
        [ital::arcs::unate [ital::arcs::parse "A | (A & B)"] B] \
        [ital::arcs::unate [ital::arcs::parse "A"] B]
} {positive_unate negative_unate non_unate none none}

cleanupTests

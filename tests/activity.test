# The VCD reader and the activity measures against the stretches of each dump

source [file join [file dirname [info script]] common.tcl]

set folder [scratch activity_cases]

proc read_case {name} {
    return [ital::activity::read_vcd [case_path activity/$name]]
}

# Write a changed copy of a case file to the scratch folder
proc changed {name map} {
    set path [file join $::folder $name]
    ital::write_file $path [string map $map [ital::read_file [case_path activity/$name]]]
    return $path
}

# Give a variable's time units at 0, 1 and x or z
proc spent {result name} {
    set entry [dict get $result variables $name]
    return [list [dict get $entry low] [dict get $entry high] [dict get $entry unknown]]
}

# Give a variable's seconds at 0, 1 and x or z to six digits
proc spent_seconds {result name} {
    return [lmap level {low high unknown} {format %.6g [dict get $result variables $name seconds $level]}]
}

set scopes [read_case two_scopes.vcd]
set line [read_case one_line.vcd]

puts "activity: times at each level against the stretches of each dump"

# two_scopes.vcd spans #0 to #80 at 1 ns. Each variable's stretches and
# their sums:
#   top.a, code !    0 for 0-10, 1 for 10-40, 0 for 40-50, 1 for 50-70,
#                    0 for 70-80: 30 low, 50 high
#   top.b, code "    x for 0-10, 0 for 10-30, z for 30-40, 1 for 40-60,
#                    0 for 60-80, 1 at 80 for no time: 40 low, 20 high,
#                    20 at x or z
#   top.u1.A         the alias of top.a, the same
#   top.u1.Y, $      1 for 0-20, 0 for 20-40, x for 40-60, 1 for 60-80:
#                    20 low, 40 high, 20 at x
#   top.u1.q[3], %   z for 0-30, 1 for 30-50, 0 for 50-80: 30 low,
#                    20 high, 30 at z
test scopes-times {each 1-bit variable's time units at 0, 1 and x or z} -body {
    lmap name {top.a top.b top.u1.A top.u1.Y {top.u1.q[3]}} {spent $scopes $name}
} -result {{30 50 0} {40 20 20} {30 50 0} {20 40 20} {30 20 30}}

test scopes-span {the span, its timescale and its seconds} -body {
    list [dict get $scopes timescale] [dict get $scopes start] [dict get $scopes end] [dict get $scopes span] \
        [format %.6g [dict get $scopes seconds]] [spent_seconds $scopes top.b]
} -result {{1 ns} 0 80 80 8e-08 {4e-08 2e-08 2e-08}}

test scopes-names {hierarchical names, the alias's code and the vector apart} -body {
    list [dict keys [dict get $scopes variables]] [dict get $scopes variables top.u1.A code] [dict get $scopes others]
} -result {{top.a top.b top.u1.A top.u1.Y {top.u1.q[3]}} ! {{top.bus[3:0]} {wire 4}}}

# Low fractions of two_scopes.vcd: top.a 30/80, top.b 40/80 and 20/80 at x
# or z, top.u1.q[3] 30/80 and 30/80
test scopes-low {low and x-or-z fractions} -body {
    lmap name {top.a top.b {top.u1.q[3]}} {ital::activity::low_fraction $scopes $name}
} -result {{low 0.375 unknown 0.0} {low 0.5 unknown 0.25} {low 0.375 unknown 0.375}}

# one_line.vcd declares everything on two lines and spans #100 to #180 at
# 10 ps. en is 1 from the $dumpall before the first time, and $dumpoff takes
# it to x although the block lists clk alone. The stretches and their sums:
#   chip.clk   0 for 100-110, 1 for 110-120, 0 for 120-130, x for 130-150,
#              1 for 150-160, 0 for 160-180: 40 low, 20 high, 20 at x
#   chip.en    1 for 100-120, 0 for 120-130, x for 130-150, 0 for 150-170,
#              z for 170-180: 30 low, 20 high, 30 at x or z
test line-times {sections on one line, uppercase changes, $dumpoff and a level set before the first time} -body {
    list [spent $line chip.clk] [spent $line chip.en] [dict get $line timescale] [dict get $line span] \
        [format %.6g [dict get $line seconds]] [spent_seconds $line chip.clk]
} -result {{40 20 20} {30 20 30} {10 ps} 80 8e-10 {4e-10 2e-10 2e-10}}

test line-real {the real variable is kept apart and has no level} -body {
    list [dict get $line others] [catch {ital::activity::low_fraction $line chip.level} message] $message
} -result {{chip.level {real 64}} 1 {tests/cases/activity/one_line.vcd: chip.level is a real of width 64, and only 1-bit variables have levels}}

test base-times {the smallest case} -body {
    set base [read_case base.vcd]
    list [spent $base top.a] [dict get $base others]
} -result {{10 10 0} {{top.pair[1:0]} {wire 2}}}

puts "activity: combination shares against the stretches of each dump"

# top.a and top.b of two_scopes.vcd, a first, over each stretch:
#   0-10 0x, 10-30 10, 30-40 1z, 40-50 01, 50-60 11, 60-70 10, 70-80 00
# 10 units at 00, 10 at 01, 30 at 10, 10 at 11 and 20 with x or z
test shares-two {the span shared out among the levels of two variables} -body {
    set shares [ital::activity::combination_shares $scopes {top.a top.b}]
    list [dict get $shares ticks] [dict get $shares unknown_ticks] [dict get $shares shares] [dict get $shares unknown]
} -result {{00 10 01 10 10 30 11 10} 20 {00 0.125 01 0.125 10 0.375 11 0.125} 0.25}

test shares-order {the other order swaps 01 and 10} -body {
    dict get [ital::activity::combination_shares $scopes {top.b top.a}] ticks
} -result {00 10 01 30 10 10 11 10}

test shares-alias {a variable and its alias never differ} -body {
    dict get [ital::activity::combination_shares $scopes {top.a top.u1.A}] ticks
} -result {00 30 01 0 10 0 11 50}

# clk and en of one_line.vcd:
#   100-110 01, 110-120 11, 120-130 00, 130-150 xx, 150-160 10, 160-170 00,
#   170-180 0z
# 20 units at 00, 10 at 01, 10 at 10, 10 at 11 and 30 with x or z
test shares-line {shares where both variables change at one time} -body {
    set shares [ital::activity::combination_shares $line {chip.clk chip.en}]
    list [dict get $shares ticks] [dict get $shares unknown_ticks]
} -result {{00 20 01 10 10 10 11 10} 30}

# nine.vcd holds in1 to in9, all 0 from #0, and in1 at 1 from #4 to #8
test shares-most {eight variables are shared out} -body {
    set nine [read_case nine.vcd]
    set shares [ital::activity::combination_shares $nine {top.in1 top.in2 top.in3 top.in4 top.in5 top.in6 top.in7 top.in8}]
    list [dict size [dict get $shares ticks]] [dict get $shares ticks 00000000] [dict get $shares ticks 10000000] \
        [dict get $shares unknown_ticks]
} -result {256 4 4 0}

test shares-too-many {nine variables, one past the limit, fail} -body {
    ital::activity::combination_shares [read_case nine.vcd] {top.in1 top.in2 top.in3 top.in4 top.in5 top.in6 top.in7 top.in8 top.in9}
} -returnCodes error -result {tests/cases/activity/nine.vcd: 9 variables, more than the 8 whose combinations are shared out}

test shares-none {no variable fails} -body {
    ital::activity::combination_shares $scopes {}
} -returnCodes error -result {tests/cases/activity/two_scopes.vcd: no variable to share the span among}

test shares-twice {a variable named twice fails} -body {
    ital::activity::combination_shares $scopes {top.a top.b top.a}
} -returnCodes error -result {tests/cases/activity/two_scopes.vcd: a variable is named twice among top.a, top.b, top.a}

test shares-unknown {an unknown variable fails} -body {
    ital::activity::combination_shares $scopes {top.a top.c}
} -returnCodes error -result {tests/cases/activity/two_scopes.vcd has no variable top.c}

puts "activity: names that low_fraction refuses"

test low-unknown-name {an unknown name fails with the file and the name} -body {
    ital::activity::low_fraction $scopes top.u1.B
} -returnCodes error -result {tests/cases/activity/two_scopes.vcd has no variable top.u1.B}

test low-vector {a vector fails, as it has no level} -body {
    ital::activity::low_fraction $scopes {top.bus[3:0]}
} -returnCodes error -result {tests/cases/activity/two_scopes.vcd: top.bus[3:0] is a wire of width 4, and only 1-bit variables have levels}

puts "activity: files that must fail"

test missing-file {a missing file fails} -body {
    ital::activity::read_vcd [case_path activity/none.vcd]
} -returnCodes error -result {no VCD file at tests/cases/activity/none.vcd}

test empty-file {an empty file fails} -body {
    read_case empty.vcd
} -returnCodes error -result {tests/cases/activity/empty.vcd:1: empty file}

test no-timescale {a file with no $timescale fails at its $enddefinitions} -body {
    read_case no_timescale.vcd
} -returnCodes error -result {tests/cases/activity/no_timescale.vcd:4: $enddefinitions with no $timescale before it}

test garbled-timescale {a timescale of 3 ns fails where its section opens} -body {
    read_case garbled_timescale.vcd
} -returnCodes error -result {tests/cases/activity/garbled_timescale.vcd:1: garbled $timescale '3 ns', where 1, 10 or 100 and a unit of s, ms, us, ns, ps, fs belong}

test timescale-limit {100 ns is read and 1000 ns, one step past it, fails} -body {
    list [dict get [ital::activity::read_vcd [changed garbled_timescale.vcd {{3 ns} {100 ns}}]] tick] \
        [catch {ital::activity::read_vcd [changed garbled_timescale.vcd {{3 ns} {1000 ns}}]} message] $message
} -match glob -result {1e-7 1 {*garbled_timescale.vcd:1: garbled $timescale '1000 ns', *}}

test timescale-glued {a glued timescale reads as its spaced form, and a split number fails} -body {
    list [dict get [ital::activity::read_vcd [changed garbled_timescale.vcd {{3 ns} 100fs}]] timescale] \
        [catch {ital::activity::read_vcd [changed garbled_timescale.vcd {{3 ns} {1 0ns}}]} message] $message
} -match glob -result {{100 fs} 1 {*garbled_timescale.vcd:1: garbled $timescale '1 0ns', *}}

test no-enddefinitions {value changes with no $enddefinitions fail at the first time} -body {
    read_case no_enddefinitions.vcd
} -returnCodes error -result {tests/cases/activity/no_enddefinitions.vcd:5: time #0 with no $enddefinitions before it}

test header-only {a file that ends in its definitions fails at its last line} -body {
    read_case header_only.vcd
} -returnCodes error -result {tests/cases/activity/header_only.vcd:4: the file ends with no $enddefinitions}

test var-form {a $var over two lines with no reference fails where it opens} -body {
    read_case var_form.vcd
} -returnCodes error -result {tests/cases/activity/var_form.vcd:3: $var of a bad form, 'wire 1 !' where a type, a size, a code, a reference and a bit select if any belong}

test undeclared {a change for an undeclared code fails} -body {
    read_case undeclared.vcd
} -returnCodes error -result {tests/cases/activity/undeclared.vcd:8: a value change for the undeclared code #}

test time-back {a time one unit before the last one fails} -body {
    read_case time_back.vcd
} -returnCodes error -result {tests/cases/activity/time_back.vcd:10: time #9 goes back from #10 of line 8}

# With #10 twice, a goes 1 and then 0 at 10, and the later change stands
test time-same {the same time twice is read} -body {
    spent [ital::activity::read_vcd [changed time_back.vcd {#9 #10}]] top.a
} -result {20 0 0}

test garbled {a line that is no value change fails} -body {
    read_case garbled.vcd
} -returnCodes error -result {tests/cases/activity/garbled.vcd:9: garbled line, 'q!' is no time, value change or keyword}

test truncated {a file that ends inside its $dumpvars fails where the block opens} -body {
    read_case truncated.vcd
} -returnCodes error -result {tests/cases/activity/truncated.vcd:7: the file ends inside this $dumpvars, before its $end}

test truncated-var {a file that ends inside a $var fails where the section opens} -body {
    read_case truncated_var.vcd
} -returnCodes error -result {tests/cases/activity/truncated_var.vcd:3: the file ends inside this $var, before its $end}

test no-time {a file with no time after its definitions fails} -body {
    read_case no_time.vcd
} -returnCodes error -result {tests/cases/activity/no_time.vcd:5: the file ends with no time after this $enddefinitions}

puts "activity: changed copies of base.vcd that must fail or just pass"

# base.vcd: line 1 $timescale, 2 $scope, 3 $var a (!), 4 $var pair (", 2
# bits), 5 $upscope, 6 $enddefinitions, 7 #0, 8 0!, 9 b00 ", 10 #10, 11 1!,
# 12 b1x ", 13 #20
proc base_fails {map} {
    ital::activity::read_vcd [changed base.vcd $map]
}
set base_file [ital::histograms::shown [file join $folder base.vcd]]

test span-none {a dump of one time fails} -body {
    base_fails [list "#10\n1!\nb1x \"\n#20\n" ""]
} -returnCodes error -result [string cat $base_file {:7: the dump spans no time, its only time being #0}]

test span-one {a span of one unit is read} -body {
    set base [base_fails [list "#10\n1!\nb1x \"\n#20\n" "#1\n"]]
    list [dict get $base span] [spent $base top.a]
} -result {1 {1 0 0}}

test vector-wide {a vector change of 3 bits for 2 fails} -body {
    base_fails [list {b1x "} {b01x "}]
} -returnCodes error -result [string cat $base_file {:12: a vector value of 3 bits for the code " of a 2-bit variable}]

test vector-code {a vector change with its code on the next line fails} -body {
    base_fails [list {b1x "} "b1x\n\""]
} -returnCodes error -result [string cat $base_file {:12: the vector change 'b1x' has no code after it on its line}]

test vector-garbled {a vector change with a bit that is no 0, 1, x or z fails} -body {
    base_fails [list {b1x "} {b12 "}]
} -returnCodes error -result [string cat $base_file {:12: garbled line, 'b12' is no time, value change or keyword}]

test scalar-wide {a scalar change for a 2-bit variable fails} -body {
    base_fails [list {b1x "} {1"}]
} -returnCodes error -result [string cat $base_file {:12: a scalar value for the code " of a 2-bit variable}]

test scalar-no-code {a scalar change with no code fails} -body {
    base_fails [list 1! {1 !}]
} -returnCodes error -result [string cat $base_file {:11: the scalar change '1' has no code}]

test real-logic {a real change for a logic variable fails} -body {
    base_fails [list 1! {r1.5 !}]
} -returnCodes error -result [string cat $base_file {:11: a real value for the code ! of a 1-bit variable}]

test vector-one-bit {a vector change of one bit is read for a 1-bit variable} -body {
    spent [base_fails [list 1! {b1 !}]] top.a
} -result {10 10 0}

# With line 8 gone, a has no value until #10, so it is x for 0-10
test no-value-yet {a variable with no value yet counts as x} -body {
    spent [base_fails [list "0!\n" ""]] top.a
} -result {0 10 10}

test code-long {codes of two characters, one of them a dollar sign} -body {
    set base [base_fails [list ! {!$} {"} {"~}]]
    list [spent $base top.a] [dict get $base variables top.a code]
} -result {{10 10 0} {!$}}

test time-garbled {a time that is no whole number fails} -body {
    base_fails [list #10 #1a]
} -returnCodes error -result [string cat $base_file {:10: garbled time '#1a'}]

test time-leading-zeros {a time with leading zeros reads as decimal} -body {
    dict get [base_fails [list #10 #010 #20 #0020]] end
} -result 20

test time-in-block {a time inside a $dumpvars fails} -body {
    base_fails [list "#0\n" "#0\n\$dumpvars\n" "#10\n" "#10\n\$end\n"]
} -returnCodes error -result [string cat $base_file {:11: a time inside the $dumpvars of line 8}]

test end-alone {an $end with no section open fails} -body {
    base_fails [list "#20" "\$end\n#20"]
} -returnCodes error -result [string cat $base_file {:13: garbled line, $end with no section open}]

test var-late {a $var after the definitions fails} -body {
    base_fails [list "#20" "\$var wire 1 # b \$end\n#20"]
} -returnCodes error -result [string cat $base_file {:13: garbled line, '$var' where a time, a value change or a dump block belongs}]

test header-stray {a word outside any section of the definitions fails} -body {
    base_fails [list "\$upscope" "wire\n\$upscope"]
} -returnCodes error -result [string cat $base_file {:5: garbled line, 'wire' where a section of the definitions belongs}]

test timescale-twice {a second $timescale fails} -body {
    base_fails [list "\$upscope" "\$timescale 1 ps \$end\n\$upscope"]
} -returnCodes error -result [string cat $base_file {:5: a second $timescale}]

test scope-type {a scope of a type outside IEEE 1364 fails} -body {
    base_fails [list {module top} {struct top}]
} -returnCodes error -result [string cat $base_file {:2: garbled $scope 'struct top', where a type of begin, fork, function, module, task and a name belong}]

test scope-open {a scope still open at $enddefinitions fails} -body {
    base_fails [list "\$upscope \$end\n" ""]
} -returnCodes error -result [string cat $base_file {:5: $enddefinitions with the scope top of line 2 still open}]

test upscope-none {an $upscope with no scope open fails} -body {
    base_fails [list "\$upscope \$end\n" "\$upscope \$end\n\$upscope \$end\n"]
} -returnCodes error -result [string cat $base_file {:6: $upscope with no scope open}]

test var-type {a $var of a type outside IEEE 1364 fails} -body {
    base_fails [list {wire 1 !} {logic 1 !}]
} -returnCodes error -result [string cat $base_file {:3: $var of a bad form, unknown type logic}]

test var-size {a $var of size 0 fails} -body {
    base_fails [list {wire 1 !} {wire 0 !}]
} -returnCodes error -result [string cat $base_file {:3: $var of a bad form, size 0 is no whole number above 0}]

test var-select {a $var with a garbled bit select fails} -body {
    base_fails [list {[1:0]} {[1-0]}]
} -returnCodes error -result [string cat $base_file {:4: $var of a bad form, bit select [1-0] where [N] or [M:N] belongs}]

test var-twice {a name declared twice fails} -body {
    base_fails [list {2 " pair [1:0]} {1 # a}]
} -returnCodes error -result [string cat $base_file {:4: top.a is declared twice}]

test alias-width {an alias of another width fails} -body {
    base_fails [list {2 " pair} {2 ! pair}]
} -returnCodes error -result [string cat $base_file {:4: top.pair[1:0] shares the code ! with a variable of another width or type}]

test select-spaced {a bit select joins its reference with no space, written with one or without} -body {
    list [dict keys [dict get [base_fails [list {a $end} {a [0] $end}]] variables]] \
        [dict keys [dict get [base_fails [list {a $end} {a[0] $end}]] variables]]
} -result {{{top.a[0]}} {{top.a[0]}}}

cleanupTests

# The characterisation report: the step times of make test against their ceilings

source [file join [file dirname [info script]] common.tcl]

puts "report: budgets of make test"

set budgets {
    unit-tests {minutes 6 steps {{unit tests}}}
    mapping-and-adder {minutes 5 steps {mapping adder histograms}}
}

# Judge step times against the budgets above with the pending rows given
proc judged {phases {rows {}}} {
    return [ital::report::budgets $phases $::budgets $rows]
}

test budget-at-ceiling {a budget of exactly its ceiling is within it, and needs no row} -body {
    judged {{unit tests} 360 mapping 100 adder 150 histograms 50}
} -result {{{unit-tests {unit tests} 6 360 6.0 yes} {mapping-and-adder {mapping, adder, histograms} 5 300 5.0 yes}} {}}

test budget-over {a second over the ceiling without its row is a problem naming the row to add} -body {
    lindex [judged {{unit tests} 361 mapping 100 adder 150 histograms 50}] 1
} -result {{unit-tests took 361 s, over its ceiling of 360 s; add the row unbuilt:budget:unit-tests giving 361 s}}

test budget-over-summed {a budget sums its steps, each under the ceiling alone} -body {
    lindex [judged {{unit tests} 10 mapping 100 adder 150 histograms 51}] 1
} -result {{mapping-and-adder took 301 s, over its ceiling of 300 s; add the row unbuilt:budget:mapping-and-adder giving 301 s}}

test budget-over-listed {a budget over its ceiling with its row giving the time passes} -body {
    lindex [judged {{unit tests} 361 mapping 1 adder 1 histograms 1} {{unbuilt:budget:unit-tests {took 361 s on two cores}}}] 1
} -result {}

test budget-listed-other-time {a row that gives another time than the one measured is a problem} -body {
    lindex [judged {{unit tests} 361 mapping 1 adder 1 histograms 1} {{unbuilt:budget:unit-tests {took 1361 s on two cores}}}] 1
} -result {{unit-tests took 361 s, over its ceiling of 360 s, and its row unbuilt:budget:unit-tests does not give 361 s}}

test budget-listed-within {a row whose budget is within its ceiling must leave the list} -body {
    lindex [judged {{unit tests} 300 mapping 1 adder 1 histograms 1} {{unbuilt:budget:unit-tests {took 400 s}}}] 1
} -result {{unit-tests took 300 s, within its ceiling of 360 s, so its row unbuilt:budget:unit-tests leaves signoff/pending}}

test budget-step-unknown {a step of no budget is a problem} -body {
    lindex [judged {{unit tests} 1 mapping 1 adder 1 histograms 1 {new step} 5}] 1
} -result {{the step new step of make test belongs to no budget}}

test budget-step-missing {a budget none of whose steps ran is a problem} -body {
    lindex [judged {mapping 1 adder 1 histograms 1}] 1
} -result {{no step of the budget unit-tests (unit tests) ran}}

test budget-setting {every step of make test belongs to one budget of the setting} -body {
    set steps {}
    foreach line [split [ital::read_file [file join $::test_root Makefile]] \n] {
        if {[regexp {^\s*phase "([^"]+)"} $line -> step]} {
            lappend steps $step 1
        }
    }
    lindex [ital::report::budgets $steps [ital::setting budgets] {}] 1
} -result {}

puts "report: core use of a timed run"

test core-use {the processor seconds over wall seconds times processors} -body {
    ital::report::core_use {seconds 1000 cpu_seconds 3000 processors 8}
} -result { Its processes took 3000 processor seconds, 50.0 processor minutes, which kept 38% of its 8 processors busy.}

test core-use-none {a record without processor seconds says nothing of them} -body {
    ital::report::core_use {seconds 1000 processors 8}
} -result {}

test core-use-garbled {a record with a garbled or zero figure fails} -body {
    list [catch {ital::report::core_use {seconds 0 cpu_seconds 3000 processors 8}} first] $first \
        [catch {ital::report::core_use {seconds 10 cpu_seconds x processors 8}} second] $second
} -result {1 {the timing record's seconds is '0', not a positive number} 1 {the timing record's cpu_seconds is 'x', not a positive number}}

cleanupTests

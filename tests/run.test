# Deck runs: failures name the deck and cache nothing

source [file join [file dirname [info script]] common.tcl]

# Run a case deck in a fresh build folder
proc run_case {name} {
    set ::env(ITAL_BUILD) [scratch run-$name]
    set deck [ital::build decks $name.sp]
    file mkdir [file dirname $deck]
    file copy [case_path run/$name.sp] $deck
    set status [catch {ital::run::deck $deck} message]
    set cached [llength [glob -nocomplain -directory [ital::build points] *.txt]]
    list $status $cached $message $deck
}

puts "a passing deck"

test run-good {a clean deck caches both points} {
    lassign [run_case good] status cached
    list $status $cached
} {0 2}

test run-good-result {a cached result reads back with every figure} {
    run_case good
    set values [ital::run::result [string repeat b 64]]
    list [dict get $values tries] [expr {[dict get $values cell_rise] > 0}]
} {2 1}

puts "failing decks"

foreach {name words} {
    measure_fails {failed}
    ngspice_error {Error}
    exit_status {exited with an error}
    missing_point {has no result}
} {
    test run-$name "a deck with $name fails, names the deck and caches nothing" {
        lassign [run_case $name] status cached message deck
        list $status $cached [string match "*$deck*" $message] [string match "*$words*" $message]
    } {1 0 1 1}
}

test run-no-points {a deck without point markers fails} -body {
    set ::env(ITAL_BUILD) [scratch run-empty]
    set deck [ital::build decks empty.sp]
    ital::write_file $deck "* empty\n.end\n"
    ital::run::deck $deck
} -returnCodes error -match glob -result {*holds no point*}

puts "parsing"

set hash [string repeat c 64]
set line "ital: point $hash cell_rise=1e-10 cell_fall=2e-10 rise_transition=3e-11 fall_transition=4e-11 charge_rise=-4e-15 charge_fall=4e-15 window=1e-9 tries=1"

test parse-good {a full result line with the end marker parses} {
    dict get [ital::run::parse "$line\nital: deck end\n" [list $hash]] $hash cell_fall
} 2e-10

test parse-garbled-number {a figure that is not a number fails} -body {
    ital::run::parse "[string map {cell_fall=2e-10 cell_fall=2e-1x} $line]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*unreadable figure*}

test parse-nan {a figure that is nan fails} -body {
    ital::run::parse "[string map {cell_fall=2e-10 cell_fall=nan} $line]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*unreadable figure 'cell_fall=nan'*}

test parse-inf {a figure that is inf fails} -body {
    ital::run::parse "[string map {cell_rise=1e-10 cell_rise=-inf} $line]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*unreadable figure 'cell_rise=-inf'*}

test parse-missing-field {a result without its slew fails} -body {
    ital::run::parse "[string map {{ fall_transition=4e-11} {}} $line]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has no fall_transition*}

test parse-no-end {a log that stops before the deck's end fails} -body {
    ital::run::parse "$line\n" [list $hash]
} -returnCodes error -match glob -result {*did not reach its end*}

test parse-unsettled {an unsettled point fails} -body {
    ital::run::parse "ital: unsettled $hash after 4 windows\n$line\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*unsettled*}

test result-garbled {a cached result with a garbled line fails} -body {
    set ::env(ITAL_BUILD) [scratch run-garbled]
    ital::write_file [ital::build points $hash.txt] "cell_rise 1e-10\ncell_fall\n"
    ital::run::result $hash
} -returnCodes error -match glob -result {*unreadable line*}

test result-missing {a point without a result fails} -body {
    set ::env(ITAL_BUILD) [scratch run-missing]
    ital::run::result $hash
} -returnCodes error -match glob -result {*has no result*}

cleanupTests

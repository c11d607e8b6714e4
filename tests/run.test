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

test run-environment {a run sets OMP_NUM_THREADS for ngspice only, not for the process} {
    set before [array get ::env OMP_NUM_THREADS]
    run_case good
    expr {[array get ::env OMP_NUM_THREADS] eq $before}
} 1

test run-good-result {a cached result reads back with every figure} {
    run_case good
    set values [ital::run::result [string repeat b 64]]
    list [dict get $values tries] [expr {[dict get $values cell_rise] > 0}]
} {2 1}

puts "transient counts"

# Read a count from a run's ngspice log, apart from the run's own reader
proc log_count {name label} {
    set log [ital::read_file [ital::build run $name ngspice.log]]
    if {![regexp -line "^$label = (\\d+)\\s*\$" $log -> value]} {
        error "the log of $name has no line '$label = N'"
    }
    return $value
}

test run-good-counts {the run record holds the counts that the log prints, and they are not zero} {
    run_case good
    set record [ital::run::record [ital::build run good]]
    set logged [list [log_count good {Transient iterations}] [log_count good {Transient timepoints}] \
        [log_count good {Rejected timepoints}]]
    list [expr {[list [dict get $record iterations] [dict get $record timepoints] [dict get $record rejected]] eq $logged}] \
        [expr {[lindex $logged 0] > 0 && [lindex $logged 1] > 0}]
} {1 1}

test run-twice-counts {a deck that runs the same transient twice counts twice the time points} {
    run_case good
    set once [ital::run::record [ital::build run good]]
    lassign [run_case twice] status
    set twice [ital::run::record [ital::build run twice]]
    list $status [expr {[dict get $twice timepoints] == 2 * [dict get $once timepoints]}] \
        [expr {[dict get $twice iterations] == 2 * [dict get $once iterations]}]
} {0 1 1}

test run-no-counts {a deck that prints no counts fails, names the deck and the line, and caches nothing} {
    lassign [run_case no_counts] status cached message deck
    list $status $cached [string match "run of deck $deck failed:\nthe log has no line 'Transient iterations = N'*" $message] \
        [file exists [ital::build run no_counts done]]
} {1 0 1 0}

set counts_log "Transient iterations = 1020\n\nTransient timepoints = 511\n\nAccepted timepoints = 511\n\nRejected timepoints = 3\n"

test counts-read {the three counts read as numbers} {
    ital::run::counts $counts_log
} {iterations 1020 timepoints 511 rejected 3}

foreach label {{Transient iterations} {Transient timepoints} {Rejected timepoints}} {
    test counts-missing-[string map {{ } -} [string tolower $label]] "a log without '$label' fails naming it" -body {
        ital::run::counts [regsub -line "^$label = .*\$" $counts_log ""]
    } -returnCodes error -result "the log has no line '$label = N'"
}

foreach {name count} {letter 10x0 decimal 1020.5 negative -1020 empty {} exponent 1.02e3} {
    test counts-garbled-$name "a count of '$count' fails" -body {
        ital::run::counts [string map [list {iterations = 1020} "iterations = $count"] $counts_log]
    } -returnCodes error -result {the log has no line 'Transient iterations = N'}
}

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

# A point of one output edge, the falling input's
set one "ital: point $hash cell_fall=2e-10 fall_transition=4e-11 charge_fall=4e-15 window=1e-9 tries=1"

test parse-one-edge {a point of one edge with its delay, slew and charge parses} {
    lsort [dict keys [dict get [ital::run::parse "$one\nital: deck end\n" [list $hash]] $hash]]
} {cell_fall charge_fall fall_transition tries window}

test parse-one-edge-no-slew {a point of one edge without its slew fails} -body {
    ital::run::parse "[string map {{ fall_transition=4e-11} {}} $one]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has no fall_transition*}

test parse-one-edge-no-delay {a point of one edge without its delay fails} -body {
    ital::run::parse "[string map {{ cell_fall=2e-10} {}} $one]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has no cell_fall*}

test parse-one-edge-no-charge {a point of one edge without its charge fails} -body {
    ital::run::parse "[string map {{ charge_fall=4e-15} {}} $one]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has 0 input charges for 1 output edges*}

test parse-two-edges-one-charge {a point of both edges with one charge fails} -body {
    ital::run::parse "[string map {{ charge_rise=-4e-15} {}} $line]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has 1 input charges for 2 output edges*}

test parse-no-edge {a point with no delay at all fails} -body {
    ital::run::parse "ital: point $hash window=1e-9 tries=1\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has no delay*}

test parse-no-window {a point without its window fails} -body {
    ital::run::parse "[string map {{ window=1e-9} {}} $one]\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*has no window*}

test parse-no-end {a log that stops before the deck's end fails} -body {
    ital::run::parse "$line\n" [list $hash]
} -returnCodes error -match glob -result {*did not reach its end*}

test parse-unsettled {an unsettled point fails} -body {
    ital::run::parse "ital: unsettled $hash after 4 windows\n$line\nital: deck end\n" [list $hash]
} -returnCodes error -match glob -result {*unsettled*}

test run-nan {a deck that echoes a figure of nan fails, names the deck and caches nothing} {
    lassign [run_case nan] status cached message deck
    list $status $cached [string match "run of deck $deck failed:*unreadable figure 'cell_fall=nan'*" $message]
} {1 0 1}

test run-inf {a deck that echoes a figure of inf fails, names the deck and caches nothing} {
    lassign [run_case inf] status cached message deck
    list $status $cached [string match "run of deck $deck failed:*unreadable figure 'rise_transition=inf'*" $message]
} {1 0 1}

test result-nan {a cached result that holds nan fails} -body {
    set ::env(ITAL_BUILD) [scratch run-result-nan]
    ital::write_file [ital::build points $hash.txt] "cell_rise 1e-10\ncell_fall nan\n"
    ital::run::result $hash
} -returnCodes error -match glob -result {*unreadable line: cell_fall nan}

puts "run records"

# Write one run record with its points
proc record_case {name hashes text} {
    set folder [ital::build run $name]
    ital::write_file [file join $folder points] "[join $hashes \n]\n"
    ital::write_file [file join $folder done] $text
}

set ::env(ITAL_BUILD) [scratch run-records]
set first [string repeat a 64]
set second [string repeat b 64]
set third [string repeat c 64]
record_case one [list $first $second] "points 2\ntransients 5\niterations 1020\ntimepoints 511\nrejected 0\nload_seconds 4.5\ntransient_seconds 1.25\n"
record_case two [list $third] "points 1\ntransients 2\niterations 340\ntimepoints 170\nrejected 4\nload_seconds 5.0\ntransient_seconds 0.5\n"

test records-sum {the records of the decks behind the points add up, each deck once} -body {
    ital::run::records [list $first $third $second]
} -result {decks 2 points 3 transients 7 iterations 1360 timepoints 681 rejected 4 load_seconds 9.5 transient_seconds 1.75}

test records-sum-order {the sums are the same whichever deck's point comes first} -body {
    expr {[ital::run::records [list $third $first]] eq [ital::run::records [list $second $third]]}
} -result 1

test records-one-deck {points of one deck count that deck once} -body {
    dict get [ital::run::records [list $second $first]] decks
} -result 1

test records-missing {a point without a run record fails} -body {
    ital::run::records [list $first [string repeat d 64]]
} -returnCodes error -match glob -result {point dddd* has no run record*}

test records-garbled {a record with a garbled line fails} -body {
    record_case three [list [string repeat e 64]] "points 1\ntransients two\niterations 10\ntimepoints 5\nrejected 0\nload_seconds 4\ntransient_seconds 1\n"
    ital::run::records [list [string repeat e 64]]
} -returnCodes error -match glob -result {*unreadable line: transients two}

test records-garbled-count {a record with a garbled iteration count fails} -body {
    record_case five [list [string repeat 5 64]] "points 1\ntransients 2\niterations 1O20\ntimepoints 5\nrejected 0\nload_seconds 4\ntransient_seconds 1\n"
    ital::run::records [list [string repeat 5 64]]
} -returnCodes error -match glob -result {*unreadable line: iterations 1O20}

test records-short {a record without its transient time fails} -body {
    record_case four [list [string repeat f 64]] "points 1\ntransients 2\niterations 10\ntimepoints 5\nrejected 0\nload_seconds 4\n"
    ital::run::records [list [string repeat f 64]]
} -returnCodes error -match glob -result {*has no transient_seconds}

foreach {name digit} {iterations 7 timepoints 8 rejected 9} {
    test records-no-$name "a record without its $name fails" -body {
        set hash [string repeat $digit 64]
        set lines [lsearch -all -inline -not -glob {{points 1} {transients 2} {iterations 10} {timepoints 5} {rejected 0}
            {load_seconds 4} {transient_seconds 1}} "$name *"]
        record_case no_$name [list $hash] "[join $lines \n]\n"
        ital::run::records [list $hash]
    } -returnCodes error -match glob -result "*/no_$name/done has no $name"
}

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

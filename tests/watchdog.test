# Watchdogs of the ngspice and Magic runs

source [file join [file dirname [info script]] common.tcl]

set ::env(ITAL_BUILD) [scratch watchdog]
set hash 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef

# Shorten every watchdog to a few seconds
set ital::run::watchdog_seconds 3
set ital::run::watchdog_seconds_per_point 0
set ital::shift::watchdog_seconds 3
set ital::shift::watchdog_seconds_per_sweep 0
set ital::extract::watchdog_seconds 3

puts "watchdog: a deck that never ends"

test watchdog-deck {a deck that never ends is killed and fails, naming its deck} -body {
    set deck [file join [scratch watchdog-deck] endless.sp]
    file copy [case_path watchdog/endless.sp] $deck
    set status [catch {ital::run::deck $deck} message]
    list $status [string match "run of deck $deck failed:\nngspice ran past the watchdog of 3 s*" $message]
} -result {1 1}

test watchdog-deck-nothing-cached {the killed deck caches nothing and leaves no run record} -body {
    list [file exists [ital::build points $hash.txt]] [file exists [ital::build run endless done]]
} -result {0 0}

test watchdog-deck-in-time {a deck that ends inside its watchdog passes} -body {
    set deck [file join [scratch watchdog-in-time] quick.sp]
    file copy [case_path watchdog/quick.sp] $deck
    ital::run::deck $deck
} -result 1

puts "watchdog: sized from a deck's settings"

# Limits at the settings the allowance is sized for, 2 s a point with the
# base restored
proc limit_of {text points} {
    set saved [list $ital::run::watchdog_seconds $ital::run::watchdog_seconds_per_point]
    lassign {120 2} ital::run::watchdog_seconds ital::run::watchdog_seconds_per_point
    try {
        return [ital::run::watchdog_limit $text $points]
    } finally {
        lassign $saved ital::run::watchdog_seconds ital::run::watchdog_seconds_per_point
    }
}

test watchdog-chosen {a deck of the settings the allowance is sized for gets 2 s a point} {
    limit_of ".option method=trap trtol=0.12 reltol=0.0001 chgtol=1e-16\n* step cap 3 x the longer of the ramp\n" 100
} 320

# trtol 0.01 and reltol 1e-5 give a tolerance product 120 times smaller,
# whose cube root is 4.932, and a cap of 0.25 against 3 gives the square
# root of 12, 3.464, so 17.09 times 2 s a point
test watchdog-converged {a converged deck gets the allowance of its tighter tolerances and cap} {
    limit_of ".option method=trap trtol=0.01 reltol=1e-5\n* step cap 0.25 x the longer of the ramp\n" 100
} [expr {int(ceil(120 + 2 * pow(120, 1.0 / 3) * sqrt(12) * 100))}]

test watchdog-looser {looser settings, or none at all, never shorten the allowance} {
    list [limit_of ".option trtol=0.5 reltol=1e-3\n* step cap 30 x\n" 10] [limit_of "* no options\n" 10] \
        [limit_of ".option reltol=1e-4 trtol=0.12\n* step cap none\n" 10]
} {140 140 140}

test watchdog-garbled-tolerance {a tolerance that is not a positive number fails} -body {
    limit_of ".option trtol=abc reltol=1e-4\n" 10
} -returnCodes error -result {the deck sets trtol to 'abc', not a positive number}

test watchdog-garbled-cap {a step cap that is not a positive number fails} -body {
    limit_of ".option trtol=0.1 reltol=1e-4\n* step cap -3 x\n" 10
} -returnCodes error -result {the deck gives a step cap of '-3', not a positive number or none}

puts "watchdog: a calibration session that never answers"

test watchdog-session {a shift session that never answers is killed and fails} -body {
    set folder [scratch watchdog-session]
    catch {ital::shift::open_session [case_path watchdog/endless.sp] [file join $folder session.log] 0} message
    ital::shift::close_session
    set message
} -result {the calibration session ran past its watchdog of 3 s and was killed}

puts "watchdog: a Magic run that never ends"

test watchdog-magic {a Magic run that never ends is killed and fails, naming the cell} -body {
    set folder [scratch watchdog-magic]
    catch {ital::extract::run_magic [case_path watchdog/endless.tcl] sky130_fd_sc_hd__inv_1 [file join $folder work]} message
    string match "Magic ran past its watchdog of 3 s on sky130_fd_sc_hd__inv_1 and was killed*" $message
} -result 1

cleanupTests

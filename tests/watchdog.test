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

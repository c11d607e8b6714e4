# The trapping-detrapping NBTI model and mission scenarios against independent evaluations

source [file join [file dirname [info script]] common.tcl]

set coefficients [ital::nbti::coefficients [case_path nbti/coefficients.tcl]]
set folder [scratch nbti]

# Write a mission or coefficient file of the given lines into the scratch folder
proc written {name text} {
    set path [file join $::folder $name]
    ital::write_file $path $text
    return $path
}

# Evaluate phi separately from the model, in kelvins and eV
proc phi_by_hand {temperature probability {activation 0.1}} {
    set kt [expr {8.617333262e-5 * ($temperature + 273.15)}]
    set fermi [expr {$probability * 0.1 + (1 - $probability) * -0.1}]
    expr {exp(-$activation / 8.617333262e-5 * (1.0 / ($temperature + 273.15) - 1.0 / 298.15)) / (1 + exp((0.0 - $fermi) / $kt))}
}

# Compare two numbers to 1e-9 relative, printing the line the fault log10_model names
proc agrees {model expected what} {
    set relative [expr {abs($model - $expected) / abs($expected)}]
    if {$relative > 1e-9} {
        puts "nbti: the model disagrees with the independent evaluation of $what: $model against $expected"
        return 0
    }
    return 1
}

puts "nbti: the model against a closed form at constant temperature"

# At constant phi the equivalent time only adds, so from zero charge, where
# ln t = -A/B, n = phi (A + B ln(exp(-A/B) + t)) after t seconds of stress
test closed-form {three years at 85 C in segments agree with the closed form to 1e-9, each year} {
    set result [ital::nbti::run [ital::nbti::mission [case_path nbti/constant.tcl]] $coefficients]
    set phi [phi_by_hand 85 0.7]
    set agreed {}
    foreach row [dict get $result years] {
        set seconds [expr {[dict get $row year] * 8760 * 3600.0}]
        set n [expr {$phi * (1.0 + 0.1 * log(exp(-1.0 / 0.1) + $seconds))}]
        lappend agreed [agrees [dict get $row shift] [expr {2.0 * $n}] "year [dict get $row year] at 85 C"]
    }
    set agreed
} {1 1 1}

test closed-form-phi {phi agrees with an evaluation written apart, at 25 C and at 125 C} {
    list [agrees [ital::nbti::phi $coefficients 25 0.5] [phi_by_hand 25 0.5] "phi at 25 C"] \
        [agrees [ital::nbti::phi $coefficients 125 1.0] [phi_by_hand 125 1.0] "phi at 125 C"]
} {1 1}

puts "nbti: hand calculations across a change of phi"

# After 8000 h at 25 C, where phi is the occupancy at the Fermi level 0,
# 1/2, the charge is phi (1 + 0.1 ln(exp(-10) + 28.8e6 s)). The 760 h off then
# divide it by 1 + 0.5 (2.736e6 s / t_stress)^0.5, t_stress being the
# equivalent time exp(-10) + 28.8e6 s.
test switch-on-off {a year with an on-to-off switch against a hand calculation} {
    set result [ital::nbti::run [ital::nbti::mission [case_path nbti/switch.tcl]] $coefficients]
    set stress [expr {exp(-10.0) + 8000 * 3600.0}]
    set on [expr {0.5 * (1.0 + 0.1 * log($stress))}]
    set off [expr {$on / (1.0 + 0.5 * sqrt(760 * 3600.0 / $stress))}]
    list [agrees [dict get [lindex [dict get $result trace] 0] charge] $on "the charge at the switch"] \
        [agrees [dict get $result charge] $off "the charge after the off hours"]
} {1 1}

# phi falls by about 10^8 from 125 C to -40 C with E_a 1 eV, so the
# equivalent time of the charge reached at 125 C is exp(some 2e8) s at
# -40 C, far past what exp can hold. 4000 h more add nothing to it, and the
# charge stays where it was.
test step-hot-cold {a step from 125 C to -40 C keeps a finite charge, that of the hot segment} {
    set steep [ital::nbti::coefficients [written steep.tcl [string map {{E_a 0.1} {E_a 1.0}} [ital::read_file [case_path nbti/coefficients.tcl]]]]]
    set result [ital::nbti::run [ital::nbti::mission [case_path nbti/step.tcl]] $steep]
    set phi [expr {exp(-1.0 / 8.617333262e-5 * (1.0 / 398.15 - 1.0 / 298.15)) / (1 + exp(-0.1 / (8.617333262e-5 * 398.15)))}]
    set hot [expr {$phi * (1.0 + 0.1 * log(exp(-10.0) + 4000 * 3600.0))}]
    lassign [lmap row [dict get $result trace] {dict get $row charge}] first second
    list [agrees $first $hot "the charge after 125 C"] [agrees $second $hot "the charge after -40 C"] [ital::finite $second]
} {1 1 1}

test advance-large {the log of the equivalent time advances without forming its exponential} {
    list [ital::nbti::advance 1296.0 3600.0] [format %.9f [ital::nbti::advance [expr {log(3600.0)}] 3600.0]]
} [list 1296.0 [format %.9f [expr {log(7200.0)}]]]

puts "nbti: recovery in the off hours"

# One year of 2000 h at 85 C and the off hours given
proc recovering {off {years 1}} {
    ital::nbti::run [dict create years $years stress_probability 1.0 off_hours $off \
        segments {{hours 2000 temperature 85}}] $::coefficients
}

test recovery-falls {the charge falls in the off hours, and further in longer ones} {
    set on [dict get [lindex [dict get [recovering 0] trace] 0] charge]
    set short [dict get [recovering 1000] charge]
    set long [dict get [recovering 6000] charge]
    list [expr {$short < $on}] [expr {$long < $short}]
} {1 1}

# One off hour after 2000 h at 85 C divides the charge by
# 1 + 0.5 (3600 s / t_stress)^0.5, t_stress being exp(-10) + 7.2e6 s, while
# no off hour leaves the charge where the stress took it
test recovery-one-hour {a single off hour a year lowers the charge and the shift by the detrapping law} {
    set stress [expr {exp(-10.0) + 2000 * 3600.0}]
    set on [expr {[phi_by_hand 85 1.0] * (1.0 + 0.1 * log($stress))}]
    set off [expr {$on / (1.0 + 0.5 * sqrt(3600.0 / $stress))}]
    set none [recovering 0]
    set hour [recovering 1]
    list [agrees [dict get $none charge] $on "the charge after no off hour"] \
        [agrees [dict get $hour charge] $off "the charge after one off hour"] \
        [agrees [dict get $hour shift] [expr {2.0 * $off}] "the shift after one off hour"]
} {1 1 1}

test recovery-climbs {stress after recovery climbs back towards the stress-only curve} {
    set stressed [dict get [recovering 0 2] trace]
    set recovered [dict get [recovering 6000 2] trace]

    # The second year's stress against the first year's off hours
    set off [dict get [lindex $recovered 1] charge]
    set after [dict get [lindex $recovered 2] charge]
    set only [dict get [lindex $stressed 1] charge]
    list [expr {$after > $off}] [expr {$only - $after < $only - $off}] [expr {$after < $only}]
} {1 1 1}

puts "nbti: extrapolation and bad inputs"

proc extrapolated {temperature} {
    set mission [dict create years 1 stress_probability 0.5 off_hours 0 segments [list [dict create hours 100 temperature $temperature]]]
    dict get [ital::nbti::run $mission $::coefficients] extrapolated
}

test extrapolation-edges {125.1 C and -40.1 C are reported as extrapolations, 125 C and -40 C are not} {
    list [extrapolated 125.1] [extrapolated -40.1] [extrapolated 125] [extrapolated -40]
} {125.1 -40.1 {} {}}

test mission-negative-hours {a segment of negative hours fails} -body {
    ital::nbti::mission [written negative.tcl "years 1\nstress_probability 0.5\noff_hours 0\nsegments {{hours -5 temperature 25}}\n"]
} -returnCodes error -match glob -result {hours of segment 1 of *negative.tcl is -5, a negative time}

test mission-negative-off {negative off hours fail} -body {
    ital::nbti::mission [written off.tcl "years 1\nstress_probability 0.5\noff_hours -1\nsegments {{hours 5 temperature 25}}\n"]
} -returnCodes error -match glob -result {off_hours of *off.tcl is -1, a negative time}

test mission-unknown-key {a mission with an unknown key fails and names it} -body {
    ital::nbti::mission [written unknown.tcl "years 1\nstress_probability 0.5\noff_hours 0\nduty 0.5\nsegments {{hours 5 temperature 25}}\n"]
} -returnCodes error -match glob -result {the mission *unknown.tcl has an unknown key duty; *}

test mission-missing-key {a mission without its off hours fails and names the key} -body {
    ital::nbti::mission [written no_off.tcl "years 1\nstress_probability 0.5\nsegments {{hours 5 temperature 25}}\n"]
} -returnCodes error -match glob -result {the mission *no_off.tcl has no off_hours}

test segment-unknown-key {a segment with an unknown key fails and names it} -body {
    ital::nbti::mission [written segment_extra.tcl "years 1\nstress_probability 0.5\noff_hours 0\nsegments {{hours 5 temperature 25 humidity 40}}\n"]
} -returnCodes error -match glob -result {segment 1 of *segment_extra.tcl has an unknown key humidity; *}

test segment-missing-key {a segment without its temperature fails and names the key} -body {
    ital::nbti::mission [written segment_short.tcl "years 1\nstress_probability 0.5\noff_hours 0\nsegments {{hours 5 temperature 25} {hours 5}}\n"]
} -returnCodes error -match glob -result {segment 2 of *segment_short.tcl has no temperature}

test mission-empty-profile {a mission with an empty temperature profile fails} -body {
    ital::nbti::mission [written empty.tcl "years 1\nstress_probability 0.5\noff_hours 0\nsegments {}\n"]
} -returnCodes error -match glob -result {the mission *empty.tcl has an empty temperature profile}

test mission-year-too-long {segments and off hours of more than a year fail} -body {
    ital::nbti::mission [written long.tcl "years 1\nstress_probability 0.5\noff_hours 1000\nsegments {{hours 8000 temperature 25}}\n"]
} -returnCodes error -match glob -result {*make 9000 hours a year, more than 8760}

test mission-probability {a stress probability above 1 fails} -body {
    ital::nbti::mission [written probability.tcl "years 1\nstress_probability 1.5\noff_hours 0\nsegments {{hours 5 temperature 25}}\n"]
} -returnCodes error -match glob -result {stress_probability of *probability.tcl is 1.5, not from 0 to 1}

test mission-garbled {a file that holds no dict fails} -body {
    ital::nbti::mission [written garbled.tcl "years 1 stress_probability\n"]
} -returnCodes error -match glob -result {the mission *garbled.tcl holds no dict of keys and values}

test mission-missing {a missing mission file fails} -body {
    ital::nbti::mission [file join $folder none.tcl]
} -returnCodes error -match glob -result {cannot read the mission *none.tcl}

test coefficients-missing {a coefficient file without one coefficient fails and names it} -body {
    ital::nbti::coefficients [written short.tcl [string map {"E_T 0.0\n" ""} [ital::read_file [case_path nbti/coefficients.tcl]]]]
} -returnCodes error -match glob -result {the coefficient file *short.tcl has no E_T}

test coefficients-unknown {a coefficient file with an unknown key fails} -body {
    ital::nbti::coefficients [written extra.tcl "[ital::read_file [case_path nbti/coefficients.tcl]]gamma 1.0\n"]
} -returnCodes error -match glob -result {the coefficient file *extra.tcl has an unknown key gamma; *}

test coefficients-garbled {a coefficient that is not a number fails} -body {
    ital::nbti::coefficients [written word.tcl [string map {{K 2.0} {K two}} [ital::read_file [case_path nbti/coefficients.tcl]]]]
} -returnCodes error -match glob -result {K of *word.tcl is 'two', not a finite number}

test non-finite {a temperature factor that overflows fails and names its segment} -body {
    set frozen [ital::nbti::coefficients [written frozen.tcl [string map {{E_a 0.1} {E_a 1000.0}} [ital::read_file [case_path nbti/coefficients.tcl]]]]]
    ital::nbti::run [ital::nbti::mission [case_path nbti/step.tcl]] $frozen
} -returnCodes error -match glob -result {the temperature factor is 'Inf' in year 1, segment 1 at 125 C}

puts "nbti: the static worst case and the shipped files"

test worst-case {the static worst case runs the highest temperature all year at stress probability 1 with no off time} {
    set worst [ital::nbti::worst_case [ital::nbti::mission [file join $::test_root missions automotive.tcl]]]
    list [dict get $worst years] [dict get $worst stress_probability] [dict get $worst off_hours] [dict get $worst segments]
} {15 1.0 0 {{hours 8760 temperature 125}}}

test shipped {the shipped missions read and run with the shipped coefficients, each below its static worst case} {
    set shipped [ital::nbti::coefficients [file join $::test_root missions coefficients shipped.tcl]]
    lmap name {server automotive} {
        set mission [ital::nbti::mission [file join $::test_root missions $name.tcl]]
        expr {[dict get [ital::nbti::run $mission $shipped] shift] < [dict get [ital::nbti::run [ital::nbti::worst_case $mission] $shipped] shift]}
    }
} {1 1}

test shipped-list {the shipped missions are the mission files, not the coefficient files} {
    lmap path [ital::nbti::shipped] {file tail $path}
} {automotive.tcl server.tcl}

cleanupTests
